"""Envelope detector: sizing, netlists, burst bench, mismatch MC, noise, planted fault (runs ngspice)."""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from zest_sizer import pdk
from zest_sizer.benches import envdet as B
from zest_sizer.blocks import envdet as E
from zest_sizer.checker import check
from zest_sizer.errors import InfeasibleSpec
from zest_sizer.spec import load_spec

pytestmark = pytest.mark.sim

ROOT = Path(__file__).resolve().parents[1]
SMALL_INPUT = ROOT / "tests" / "cases" / "envdet_5mvpp.toml"
MODULES = [ROOT / "zest_sizer" / "blocks" / "envdet.py", E.SPEC_DEFAULT]


@pytest.fixture(scope="session")
def design() -> E.EnvDetDesign:
    """The sized design, cached in build/envdet (re-sized when missing or older than the sizer/spec)."""
    path = E.BUILD / "design.json"
    if path.is_file() and all(path.stat().st_mtime >= m.stat().st_mtime for m in MODULES):
        return E.EnvDetDesign.load(path)
    return E.size(log=lambda *a: None)


@pytest.fixture(scope="session")
def spec() -> E.EnvDetSpec:
    return E.EnvDetSpec.from_file()


@pytest.fixture(scope="session")
def ci_burst(design, spec):
    return B.burst(design, spec, B.ci_corners(), tag="_test")


# ----------------------------------------------------------------------------- netlists

def test_netlists_are_kit_legal(design, tmp_path):
    js, sp, cdl = E.write_netlists(design, tmp_path)
    assert E.EnvDetDesign.load(js) == design
    text = sp.read_text()
    assert re.search(r"^\.SUBCKT envdet INP INN OUTP OUTN VDD VSS$", text, re.M)
    body = [ln for ln in text.splitlines() if ln and not ln.startswith(("*", ".SUBCKT", ".ENDS"))]
    # no ideal element: every line is a kit x-instance (MOS, rppd, cmim)
    assert body and all(ln.startswith("x") for ln in body), [ln for ln in body if not ln.startswith("x")]
    assert all(re.search(r" (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim) ", ln) for ln in body)
    for name, kind, nodes, dev in design.elements():
        for v in (dev.w, dev.l):
            assert abs(v / pdk.GRID - round(v / pdk.GRID)) < 1e-6, (name, v)
        if kind == "mos":
            wf = dev.w / dev.ng
            assert wf >= pdk.W_FINGER_MIN - 1e-12 and abs(wf / pdk.GRID - round(wf / pdk.GRID)) < 1e-6, name
            assert dev.l >= pdk.L_MIN - 1e-12
    c = cdl.read_text()
    assert "ptap1" in c and "ntap1" in c
    assert re.search(r"^Mmsq1 s1 gp VSS VSS sg13_lv_nmos w=[\d.]+u l=0.2u ng=\d+ m=1$", c, re.M)
    assert re.search(r"^Rrf1 d1 ct VSS rppd w=1u l=[\d.]+u m=1$", c, re.M)


def test_rppd_fit_reproduces_ngspice():
    cal = E.calibrate_rppd()
    assert E.rppd_r(1e-6, 2e-6) == pytest.approx(cal["r_2u"], rel=1e-6)
    assert E.rppd_r(1e-6, 20e-6) == pytest.approx(cal["r_20u"], rel=1e-6)


# ----------------------------------------------------------------------------- burst bench

def test_ci_burst_meets_rows(design, ci_burst):
    rows = [r for r in load_spec(E.SPEC_DEFAULT).rows_for("envdet") if r.id != "envdet.offset_sigma"]
    rep = check(B.measurements(ci_burst), rows, corners=[c.name for c in B.ci_corners()])
    assert rep.ok, rep.table()
    for r in ci_burst:
        # the bench really puts the spec's amplitude on the detector pins (2 x a_side peak differential)
        assert r["vin_pp_meas"] == pytest.approx(4 * 5e-3, rel=0.03)
        assert r["vout"] >= 0.020 and r["rise"] <= 5e-9 and r["idd"] <= 1.5e-3
        assert abs(r["vdiff_static"]) < 1e-6          # no mismatch: symmetric


def test_signoff_ci_writes_json(design, tmp_path):
    rep = B.signoff_ci(design=design, out_dir=tmp_path, log=lambda *a: None)
    assert rep.ok, rep.table()
    data = (tmp_path / "signoff.json").read_text()
    assert '"block": "envdet"' in data and '"view": "schematic"' in data


def test_planted_fault_mis_sized_squarer_fails(design, spec):
    bad = E.mis_sized(design, 0.25)
    res = B.burst(bad, spec, [pdk.SLOW_HOT], tag="_fault")
    rep = check(B.measurements(res), load_spec(E.SPEC_DEFAULT).rows_for("envdet")[:3])
    assert not rep.ok
    assert not rep.result("envdet.vout").passed


def test_small_input_spec_is_refused_clearly(tmp_path):
    spec = E.EnvDetSpec.from_file(SMALL_INPUT)
    assert spec.a_side == pytest.approx(2.5e-3)
    with pytest.raises(InfeasibleSpec) as exc:
        E.size(spec, out_dir=tmp_path, log=lambda *a: None)
    assert "envdet.vout" in str(exc.value) and "2.50 mV peak per side" in str(exc.value)
    assert not (tmp_path / "design.json").exists()


# ----------------------------------------------------------------------------- Monte Carlo

def test_mc_setup_on_two_identical_devices():
    w, l = 1e-6, 0.5e-6
    dv = B.mc_pair(w=w, l=l, runs=200, seed=3)
    assert len(dv) == 200
    expect = math.sqrt(2) * pdk.mos_mismatch(pdk.NMOS)["avt"] / math.sqrt(w * l)
    # 200 samples: the sample sigma is within +-10 % (1 sigma 5 %) of the true one; allow 20 %
    assert np.std(dv, ddof=1) == pytest.approx(expect, rel=0.2)
    assert abs(np.mean(dv)) < 3 * expect / math.sqrt(200)
    again = B.mc_pair(w=w, l=l, runs=200, seed=3)
    assert np.array_equal(dv, again)                       # same seed -> same numbers
    other = B.mc_pair(w=w, l=l, runs=200, seed=4)
    assert not np.allclose(dv, other)                      # another seed -> other samples


def test_mc_offset_meets_row_and_repeats(design):
    limit = load_spec(E.SPEC_DEFAULT).row("envdet.offset_sigma").limit
    mc = B.mc_all(design, tag="_test")
    assert set(mc) == {c.name for c in B.mc_corners()}
    for name, v in mc.items():
        assert len(v) == B.MC_RUNS
        assert np.std(v, ddof=1) <= limit, name
        assert np.std(v, ddof=1) > 1e-4                    # mismatch is really on
    a = B.mc_offset(design, pdk.TYPICAL, seed=B.MC_SEED, tag="_rep")
    assert np.array_equal(a, mc[pdk.TYPICAL.name])
    b = B.mc_offset(design, pdk.TYPICAL, seed=B.MC_SEED + 1, tag="_rep")
    assert not np.allclose(a, b)


# ----------------------------------------------------------------------------- noise

@pytest.fixture(scope="session")
def noise_typ(design):
    return B.noise(design)


def test_transient_noise_matches_noise_analysis(noise_typ):
    src = B.noise_source(noise_typ)
    tr = B.noise_tran(src, seed=1)
    db = 10 * math.log10(tr["var"] / noise_typ["var"])
    assert abs(db) <= 1.0, db
    # PSD in the low band (well below the RC corner) against the .noise peak PSD
    fc = 1 / (2 * math.pi * src["rc"])
    band = (tr["f"] > 0) & (tr["f"] < fc / 4)
    db_psd = 10 * math.log10(np.mean(tr["psd"][band]) / noise_typ["s_peak"])
    assert abs(db_psd) <= 1.0, db_psd
    again = B.noise_tran(src, seed=1)
    assert np.array_equal(tr["v"], again["v"])             # trrandom + .options seed repeats


@pytest.mark.xfail(strict=True, reason="known limit: at 5 mV peak per side the detector's own output noise "
                   "(tens of mV rms, 10-100 MHz) exceeds the burst envelope; a 6-sigma threshold is not crossed")
def test_burst_detected_over_6_sigma_in_every_seed(design, spec, noise_typ):
    src = B.noise_source(noise_typ)
    for corner in (pdk.TYPICAL, pdk.SLOW_HOT):
        det = B.detect_with_noise(design, spec, src, noise_typ["sigma"], corner, seeds=(1, 2, 3))
        assert det["all_detected"], det


@pytest.mark.xfail(strict=True, reason="known: the 81-point grid fails at hot + res_bcs (PTAT bias current): "
                   "idd 1.90 mA at ff_bcs_1.32V_+85C, vout 16.1 mV at tt_bcs_1.08V_+85C (see docs/envdet.md)")
def test_grid_hot_bcs_corners_meet_rows(design, spec):
    corners = [pdk.Corner("mos_tt", "res_bcs", 1.08, 85.0), pdk.Corner("mos_ff", "res_bcs", 1.32, 85.0)]
    rows = [r for r in load_spec(E.SPEC_DEFAULT).rows_for("envdet") if r.id != "envdet.offset_sigma"]
    rep = check(B.measurements(B.burst(design, spec, corners, tag="_hot")), rows)
    assert rep.ok, rep.table()
