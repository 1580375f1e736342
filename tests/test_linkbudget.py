"""Link budget against the figures the paper prints, each within that figure's rounding."""

import dataclasses
import math

import pytest

from zest_sizer import linkbudget as lb

# (attribute, paper's printed figure, half of its last printed digit)
PAPER = [
    ("eirp_dbm", -8.3, 0.05),
    ("path_loss_db", 64.5, 0.05),
    ("sensitivity_dbm", -72.8, 0.05),
    ("ktb_dbm", -81.0, 0.5),
    ("nf_bound_db", 17.0, 0.5),
]


@pytest.mark.parametrize("attr, printed, rounding", PAPER)
def test_matches_paper(attr, printed, rounding):
    value = getattr(lb.compute(), attr)
    assert abs(value - printed) <= rounding, f"{attr} = {value:.3f}, paper prints {printed}"


def test_figures_follow_inputs_not_constants():
    base = lb.compute()
    far = lb.compute(dataclasses.replace(lb.LinkInputs(), distance=20.0))
    assert far.path_loss_db - base.path_loss_db == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert far.nf_bound_db == pytest.approx(base.nf_bound_db - 20 * math.log10(2), abs=1e-9)
    narrow = lb.compute(dataclasses.replace(lb.LinkInputs(), bandwidth=500e6))
    assert narrow.ktb_dbm == pytest.approx(base.ktb_dbm - 10 * math.log10(4), abs=1e-9)
    assert narrow.eirp_dbm == pytest.approx(base.eirp_dbm - 10 * math.log10(4), abs=1e-9)


def test_snr_note_is_consistent():
    # The paper's -9 dB must lie above the ideal non-coherent OOK in-band SNR (loss budget >= 0).
    b = lb.compute()
    assert b.processing_gain_db == pytest.approx(26.02, abs=0.01)
    assert b.snr_ideal_ook_db < lb.LinkInputs().snr_required_db


def test_table_prints_every_row():
    text = lb.format_table(lb.compute())
    for name, *_ in lb.compute().rows():
        assert name in text
