"""The list of rows not yet met (zest_sizer.unmet): a ratchet that fails on a new miss, a moved figure and a row
that is met again, on synthetic measurements; and the committed list is well formed."""

import re
from pathlib import Path

import pytest

from zest_sizer import pdk, unmet
from zest_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
ROWS = load_spec(ROOT / "specs" / "uwb_rx.toml", check_kit=False).rows_for("lna")
TT, SS = "tt_typ_1.20V_+27C", "ss_wcs_1.08V_+85C"


def _meas(gain_ss=15.98, nf_ss=5.5):
    good = {"lna.gain": 22.0, "lna.ripple": 2.0, "lna.s11": -12.0, "lna.nf": 5.0, "lna.lowgain_drop": 15.0,
            "lna.idd": 7e-3}
    return {"lna/extracted": {TT: dict(good), SS: dict(good, **{"lna.gain": gain_ss, "lna.nf": nf_ss})}}


LISTED = [unmet.Entry("lna.gain", "lna/extracted", SS, 15.98, "dB", "fT-limited at the slow-hot corner")]


def test_listed_miss_passes_and_is_printed():
    r = unmet.reconcile(LISTED, _meas(), ROWS)
    assert r.problems == []
    assert any("lna.gain | lna/extracted | " + SS in ln and "not met (listed)" in ln for ln in r.lines)


def test_new_miss_fails():
    r = unmet.reconcile(LISTED, _meas(nf_ss=6.3), ROWS)
    assert len(r.problems) == 1 and r.problems[0].startswith("lna.nf misses its limit on lna/extracted at " + SS)


def test_a_listed_figure_that_moves_fails_either_way():
    for g in (15.5, 16.5):
        r = unmet.reconcile(LISTED, _meas(gain_ss=g), ROWS)
        assert len(r.problems) == 1 and "the list records 15.98 dB" in r.problems[0], (g, r.problems)
    assert unmet.reconcile(LISTED, _meas(gain_ss=15.99), ROWS).problems == []      # within DB_TOL


def test_a_listed_row_met_again_fails_until_taken_off():
    r = unmet.reconcile(LISTED, _meas(gain_ss=20.5), ROWS)
    assert r.problems == [f"lna.gain on lna/extracted at {SS} meets its limit now: remove it from specs/unmet.json"]


def test_a_view_not_measured_is_shown_not_judged():
    r = unmet.reconcile(LISTED, {"lna/schematic": _meas()["lna/extracted"]}, ROWS)
    assert any("not measured by this run" in ln for ln in r.lines)
    assert [p for p in r.problems if "lna/extracted" in p] == []


def test_a_failed_measurement_is_a_miss():
    m = _meas()
    m["lna/extracted"][TT]["lna.s11"] = float("nan")
    r = unmet.reconcile(LISTED, m, ROWS)
    assert any(p.startswith("lna.s11 misses its limit") and "not a number" in p for p in r.problems)


def test_committed_list_is_well_formed():
    entries = unmet.load()
    rows = {r.id for r in load_spec(ROOT / "specs" / "uwb_rx.toml", check_kit=False).rows}
    for e in entries:
        assert e.row in rows and e.why.strip() and "/" in e.view, e


def test_bad_list_is_refused(tmp_path):
    p = tmp_path / "unmet.json"
    p.write_text('{"rows": [{"row": "lna.gain", "view": "lna/extracted", "corner": "x", "reached": 1, '
                 '"unit": "dB", "why": ""}]}')
    with pytest.raises(Exception, match="no reason given"):
        unmet.load(p)


# ------------------------------------------------------------------ the CI gate on garbled inputs

def _gate_case():
    import json
    import re

    from conftest import case_dir

    case = json.loads((case_dir("c-gate-input") / "case.json").read_text())
    m = re.search(r"gate\('(\w+)', '(\w+)'", case["input"])
    assert m, case["input"]
    return case, m.group(1), m.group(2)


def _gate_verdict(block, view, measurements, docs=()):
    from conftest import gate

    rows = load_spec(ROOT / "specs" / "uwb_rx.toml", check_kit=False).rows_for(block)
    try:
        gate(block, view, measurements, rows, docs=docs, record=False)
    except AssertionError as exc:
        return "fails", str(exc)
    return "passes", ""


def test_gate_verdicts_on_the_checker_case():
    """c-gate-input: the gate on the LNA schematic view's CI figures, whole, with a row or a corner removed, and
    with one figure just past its limit.  A row or corner not measured fails and is named in the message."""
    case, block, view = _gate_case()
    corners = {c.name for c in pdk.CI_CORNERS}
    row_ids = {r.id for r in ROWS}
    assert len(case["cases"]) >= 2
    for c in case["cases"]:
        docs = [ROOT / "docs" / "datasheet" / f"{block}.md", ROOT / "docs" / f"{block}.md"] \
            if c["id"] == "complete" else ()
        verdict, msg = _gate_verdict(block, view, c["measurements"], docs)
        want = c["expected"].split()[0]
        assert want in ("passes", "fails"), c["expected"]
        assert verdict == want, (c["id"], c["expected"], msg)
        # what the expected verdict names (a row, a corner) the gate's message names too
        for token in re.findall(r"[\w.+-]+", c["expected"]):
            if token in row_ids or token in corners:
                assert token in msg, (c["id"], token, msg)


@pytest.mark.parametrize("damage", ["row", "corner", "nan", "none", "extra_row_only"])
def test_gate_fails_on_a_view_that_lacks_a_figure(damage):
    """Our own garbling of a complete view: each removal fails, naming the row and the corner."""
    case, block, view = _gate_case()
    full = next(c for c in case["cases"] if c["id"] == "complete")["measurements"]
    meas = {k: dict(v) for k, v in full.items()}
    assert _gate_verdict(block, view, meas)[0] == "passes"
    if damage == "row":
        del meas[SS]["lna.idd"]
        named = ("lna.idd", SS)
    elif damage == "corner":
        del meas["ff_bcs_1.32V_-40C"]
        named = ("ff_bcs_1.32V_-40C",)
    elif damage == "nan":
        meas[TT]["lna.s11"] = float("nan")
        named = ("lna.s11", TT)
    elif damage == "none":          # a bench that wrote no figure
        meas[SS]["lna.nf"] = None
        named = ("lna.nf", SS)
    else:   # the block's rows all gone, something else measured in their place
        meas = {k: {"lna.other": 1.0} for k in meas}
        named = ("lna.gain", "lna.nf")
    verdict, msg = _gate_verdict(block, view, meas)
    assert verdict == "fails"
    for token in named:
        assert token in msg, (damage, token, msg)


def test_gate_excuses_a_row_only_with_a_reason():
    from conftest import gate

    case, block, view = _gate_case()
    full = next(c for c in case["cases"] if c["id"] == "complete")["measurements"]
    meas = {k: {r: v for r, v in vals.items() if r != "lna.nf"} for k, vals in full.items()}
    gate(block, view, meas, ROWS, not_measured={"lna.nf": "a test of the excuse"}, record=False)
    with pytest.raises(AssertionError, match="lna.nf is excused from lna/schematic without a reason"):
        gate(block, view, meas, ROWS, not_measured={"lna.nf": " "}, record=False)
