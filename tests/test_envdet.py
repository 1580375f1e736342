"""Envelope detector: sizing, netlists, burst bench, Monte Carlo, noise, layout sign-off and planted faults.

Marker `sim`: ngspice on the kit models (CI corners: typical and the two extremes).  Marker `layout`:
layout under `klayout -zz`, the kit's full DRC deck, LVS with our finger check, KLayout-PEX and the burst on
the extracted netlist, Magic LEF.  The 81-corner grid is for `zest-sizer signoff envdet` (make signoff).
Each check is also shown to fail on a planted fault.
"""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from zest_sizer import pdk
from zest_sizer.checker import check
from zest_sizer.errors import SizingNotFound
from zest_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SMALL_INPUT = ROOT / "tests" / "cases" / "envdet_5mvpp.toml"
SOURCES = [ROOT / "zest_sizer" / "blocks" / "envdet.py", ROOT / "zest_sizer" / "benches" / "envdet.py",
           ROOT / "specs" / "uwb_rx.toml"]


def _rows(*skip):
    return [r for r in load_spec(ROOT / "specs" / "uwb_rx.toml").rows_for("envdet") if r.id not in skip]


# ----------------------------------------------------------------------------- no tools

def test_spec_rows_and_input_amplitude():
    from zest_sizer.blocks import envdet as E

    s = E.EnvDetSpec.from_file()
    assert (s.vout_min, s.rise_max, s.idd_max, s.offset_max) == pytest.approx((20e-3, 5e-9, 1.5e-3, 3e-3))
    # "10 mVpp differential (5 mV peak differential: 2.5 mV peak per side, opposite phase)"
    assert s.vin_pp == pytest.approx(10e-3) and s.a_side == pytest.approx(2.5e-3)
    assert (s.f_carrier, s.t_burst) == pytest.approx((4e9, 2e-9))
    small = E.EnvDetSpec.from_file(SMALL_INPUT)
    assert small.vin_pp == pytest.approx(5e-3) and small.a_side == pytest.approx(1.25e-3)


def test_burst_measurement_on_a_known_waveform():
    from zest_sizer.benches import envdet as B

    t = np.linspace(0, 11e-9, 2201)
    tau = 1e-9
    v = np.where(t < B.T0, 0.0, 0.05 * (1 - np.exp(-(t - B.T0) / tau)))
    m = B.measure_burst(t, v + 0.3)
    assert m["vout"] == pytest.approx(0.05 * (1 - math.exp(-(11e-9 - B.T0) / tau)), rel=1e-3)
    assert m["rise"] == pytest.approx(tau * math.log(9), rel=0.02)      # 10-90 % of a single pole
    assert m["v0"] == pytest.approx(0.3)


# ----------------------------------------------------------------------------- sized design (sim)

def _fresh(path: Path) -> bool:
    return path.is_file() and all(path.stat().st_mtime >= s.stat().st_mtime for s in SOURCES)


@pytest.fixture(scope="session")
def design():
    """The sized design (`zest-sizer size envdet`), cached in build/envdet while its sources are unchanged."""
    from zest_sizer.blocks import envdet as E

    path = E.build_folder() / "design.json"
    if _fresh(path):
        return E.EnvDetDesign.load(path)
    return E.size(log=lambda *a: None)


@pytest.fixture(scope="session")
def spec():
    from zest_sizer.blocks import envdet as E

    return E.EnvDetSpec.from_file()


@pytest.fixture(scope="session")
def ci_burst(design, spec):
    from zest_sizer.benches import envdet as B

    return B.burst(design, spec, B.ci_corners(), tag="_test")


@pytest.mark.sim
def test_resistor_fit_reproduces_ngspice():
    from zest_sizer.blocks import envdet as E

    cal = E.calibrate()
    assert E.RES_TYPES == ("rppd",)
    assert E.res_value("rppd", cal["w"], cal["l1"]) == pytest.approx(cal["rppd"]["r1"], rel=1e-6)
    assert E.res_value("rppd", cal["w"], cal["l2"]) == pytest.approx(cal["rppd"]["r2"], rel=1e-6)
    assert 200 < cal["rppd"]["rsq"] < 320                                              # kit sheet value
    # a long resistor becomes an odd number of pieces of at most 12 um with the requested total value
    r = E.Res.of(80e3, 0.5e-6)
    assert r.segments % 2 == 1 and r.segments > 1 and r.l_segment <= E.RES_SEG_MAX
    assert r.r == pytest.approx(80e3, rel=2e-3)


@pytest.mark.sim
def test_netlists_are_kit_legal(design, tmp_path):
    from zest_sizer.blocks import envdet as E

    js, sp, cdl = E.write_netlists(design, tmp_path)
    assert E.EnvDetDesign.load(js) == design
    text = sp.read_text()
    assert "\n.SUBCKT envdet INP INN OUTP OUTN VDD VSS\n" in text
    body = [ln for ln in text.splitlines() if ln and not ln.startswith(("*", ".SUBCKT", ".ENDS"))]
    # no ideal element: every line is an x-instance of a kit device (lv MOS, rppd, cmim), nothing else
    assert body and all(ln.startswith("x") for ln in body), [ln for ln in body if not ln.startswith("x")]
    assert all(len([m for m in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim") if f" {m} " in ln]) == 1
               for ln in body), body
    assert "rhigh" not in text and "rhigh" not in cdl.read_text()
    for name, kind, nodes, dev in design.elements():
        for v in (dev.w, dev.l):
            assert abs(v / pdk.GRID - round(v / pdk.GRID)) < 1e-6, (name, v)
        if kind == "mos":
            assert dev.ng % 2 == 0, name                         # even fingers: sources at both ends
            assert dev.w / dev.ng >= pdk.W_FINGER_MIN - 1e-12 and dev.l >= pdk.L_MIN - 1e-12
        if kind == "res":
            assert dev.kind == "rppd" and dev.segments % 2 == 1 and dev.l_segment <= E.RES_SEG_MAX + 1e-12, name
            for v in (dev.l_segment,):
                assert abs(v / pdk.GRID - round(v / pdk.GRID)) < 1e-6, (name, v)
    c = cdl.read_text()
    n_rf = design.dev["rf"].segments
    assert "Mmsq1 s1 gp VSS VSS sg13_lv_nmos" in c and "Rrf1_s1 d1 rf1_m1 VSS rppd w=" in c
    assert f"Rrf1_s{n_rf} rf1_m{n_rf - 1} ct VSS rppd w=" in c   # the pieces in series from d1 to ct
    assert "Ccc1p a1p d1 cap_cmim" in c                          # gate side on the top plate (antenna)
    # input coupling: top plate on the pin (the LNA output), bottom plate (Metal5) on the squarer gate
    assert "Ccinp INP gp cap_cmim" in c and "Ccinn INN gn cap_cmim" in c


@pytest.fixture(scope="session")
def ci_mc(design):
    """The mismatch Monte Carlo at the CI corners (30 runs, fixed seed): {corner: static outputs}."""
    from zest_sizer.benches import envdet as B

    return B.mc_all(design, tag="_test")


@pytest.mark.sim
def test_schematic_view_gate(ci_burst, ci_mc):
    """The CI gate on the schematic view: burst, current and MC offset at the CI corners held against the spec
    table and the list of rows not yet met (none on this view); the committed datasheet and report show them."""
    from conftest import gate
    from zest_sizer.benches import envdet as B

    meas = B.measurements(ci_burst)
    for name, vals in ci_mc.items():
        meas[name]["envdet.offset_sigma"] = float(np.std(vals, ddof=1))
    gate("envdet", "schematic", meas, _rows(), docs=[ROOT / "docs" / "datasheet" / "envdet.md",
                                                     ROOT / "docs" / "envdet.md"])


@pytest.mark.sim
def test_ci_burst_meets_rows(design, spec, ci_burst):
    from zest_sizer.benches import envdet as B

    rep = check(B.measurements(ci_burst), _rows("envdet.offset_sigma"), corners=[c.name for c in B.ci_corners()])
    assert rep.ok, rep.table()
    for r in ci_burst:
        # the bench really puts the spec's burst on the pins: 10 mVpp differential
        assert r["vin_pp_meas"] == pytest.approx(spec.vin_pp, rel=0.03)
        assert r["vout"] >= spec.vout_min and r["rise"] <= spec.rise_max and r["idd"] <= spec.idd_max
        assert abs(r["vdiff_static"]) < 1e-6                     # no mismatch: symmetric


@pytest.mark.sim
def test_input_load_on_the_lna_within_budget(design, spec):
    """The detector's shunt capacitance per input pin at the carrier stays within the LNA's budget
    (E.C_IN_MAX) at the CI corners, and the measurement sees a change of the input devices: the squarer drawn
    at twice its width loads the pins more."""
    from zest_sizer.benches import envdet as B
    from zest_sizer.blocks import envdet as E

    z = B.input_admittance(design, spec, B.ci_corners(), tag="_test")
    assert len(z) == 3
    for r in z:
        assert 0 < r["c_in"] <= E.C_IN_MAX, r
        assert r["r_in"] > 0
    big = E.EnvDetDesign(design.knobs, dict(design.dev, msq=E.scaled(design.dev["msq"], 2.0)), "fault")
    zb = B.input_admittance(big, spec, [pdk.TYPICAL], tag="_testbig")[0]
    assert zb["c_in"] > z[0]["c_in"] * 1.05


@pytest.mark.sim
def test_fault_mis_sized_squarer_fails_spec_check(design, spec):
    """A key device mis-sized (the squarer at ten times its gate length, a decimal slip), simulated with its own
    (matching) schematic: the spec check catches it at the sizer's weakest corner."""
    from zest_sizer.benches import envdet as B
    from zest_sizer.blocks import envdet as E

    weak = E.sizing_corners()[-1]
    bad = B.burst(E.mis_sized(design), spec, [weak], tag="_fault")
    good = B.burst(design, spec, [weak], tag="_nofault")
    rows = _rows("envdet.offset_sigma")
    assert check(B.measurements(good), rows).ok
    rep = check(B.measurements(bad), rows)
    assert not rep.result("envdet.vout").passed, rep.table()


@pytest.mark.sim
def test_second_spec_changes_the_design_or_is_refused(design, tmp_path):
    """5 mVpp in, >= 20 mV out: the sizer must change the design and meet it, or refuse clearly."""
    from zest_sizer.benches import envdet as B
    from zest_sizer.blocks import envdet as E

    small = E.EnvDetSpec.from_file(SMALL_INPUT)
    try:
        d2 = E.size(small, out_dir=tmp_path, start=design.knobs, log=lambda *a: None)
    except SizingNotFound as exc:
        assert "envdet.vout" in str(exc) and "1.25 mV peak per side" in str(exc) and "range" in str(exc)
        assert not (tmp_path / "design.json").exists()
        return
    assert d2.to_dict() != design.to_dict()
    assert (tmp_path / "design.json").is_file() and (tmp_path / "envdet.cdl").is_file()
    res = B.burst(d2, small, B.ci_corners() + [E.sizing_corners()[-1]], tag="_small")
    rep = check(B.measurements(res), [r for r in load_spec(SMALL_INPUT).rows_for("envdet")
                                      if r.id != "envdet.offset_sigma"])
    assert rep.ok, rep.table()
    assert min(r["vout"] for r in res) >= small.vout_min


@pytest.mark.sim
def test_signoff_ci_writes_json(design, tmp_path):
    """The sign-off record (the MC runs in test_mc_offset_meets_row_and_repeats; here without it)."""
    from zest_sizer.benches import envdet as B

    rep = B.signoff("schematic", B.ci_corners(), design, out_dir=tmp_path, with_mc=False, log=lambda *a: None)
    data = json.loads((tmp_path / "signoff.json").read_text())
    assert data["block"] == "envdet" and data["view"] == "schematic" and data["corners"] == 3
    assert rep.ok, rep.table()
    rows = {r["id"]: r for r in data["rows"]}
    assert set(rows) == {"envdet.idd", "envdet.vout", "envdet.rise"}
    assert all(r["pass"] for r in rows.values())
    assert len(data["burst"]) == 3


# ----------------------------------------------------------------------------- Monte Carlo (sim)

@pytest.mark.sim
def test_mc_setup_on_two_identical_devices():
    from zest_sizer.benches import envdet as B

    w, l = 1e-6, 0.5e-6
    dv = B.mc_pair(w=w, l=l, runs=200, seed=3)
    assert len(dv) == 200
    expect = math.sqrt(2) * pdk.mos_mismatch(pdk.NMOS)["avt"] / math.sqrt(w * l)
    # 200 samples: the sample sigma is within +-10 % (1 sigma 5 %) of the true one; allow 20 %
    assert np.std(dv, ddof=1) == pytest.approx(expect, rel=0.2)
    assert abs(np.mean(dv)) < 3 * expect / math.sqrt(200)
    assert np.array_equal(dv, B.mc_pair(w=w, l=l, runs=200, seed=3))      # same seed -> same numbers
    assert not np.allclose(dv, B.mc_pair(w=w, l=l, runs=200, seed=4))     # another seed -> other samples


@pytest.mark.sim
def test_mc_offset_meets_row_and_repeats(design, ci_mc):
    from zest_sizer.benches import envdet as B

    limit = load_spec(ROOT / "specs" / "uwb_rx.toml").row("envdet.offset_sigma").limit
    mc = ci_mc
    assert set(mc) == {c.name for c in B.mc_corners()}
    for name, v in mc.items():
        assert len(v) == B.MC_RUNS
        assert np.std(v, ddof=1) <= limit, name
        assert np.std(v, ddof=1) > 1e-4                    # mismatch is really on
    a = B.mc_offset(design, pdk.TYPICAL, seed=B.MC_SEED, tag="_rep")
    assert np.array_equal(a, mc[pdk.TYPICAL.name])
    b = B.mc_offset(design, pdk.TYPICAL, seed=B.MC_SEED + 1, tag="_rep")
    assert not np.allclose(a, b)


@pytest.mark.sim
def test_mc_offset_check_fails_on_a_small_last_stage(design):
    """Planted fault for the offset row: the last-stage pair drawn at a sixteenth of its area."""
    from zest_sizer.benches import envdet as B
    from zest_sizer.blocks import envdet as E

    mb = design.dev["mb"]
    bad = E.EnvDetDesign(design.knobs, dict(design.dev, mb=E.Mos.of("pmos", mb.w / 4, mb.l / 4)), "fault")
    v = B.mc_offset(bad, pdk.TYPICAL, tag="_fault")
    assert np.std(v, ddof=1) > 3e-3


# ----------------------------------------------------------------------------- noise (sim)

@pytest.fixture(scope="session")
def noise_typ(design):
    from zest_sizer.benches import envdet as B

    return B.noise(design)


@pytest.mark.sim
def test_transient_noise_matches_noise_analysis(noise_typ):
    from zest_sizer.benches import envdet as B

    src = B.noise_source(noise_typ)
    tr = B.noise_tran(src, seed=1)
    chk = B.check_noise(noise_typ, tr, src)
    assert abs(chk["db_var"]) <= 1.0, chk
    assert abs(chk["db_psd_mean"]) <= 1.0, chk
    short = B.noise_tran(src, seed=1, t_stop=5e-6)
    assert np.array_equal(short["v"], B.noise_tran(src, seed=1, t_stop=5e-6)["v"])   # trrandom + seed repeats
    assert not np.allclose(short["v"], B.noise_tran(src, seed=2, t_stop=5e-6)["v"])
    # the check can fail: a source sized 2x too large is caught
    bad = dict(src, sigma=2 * src["sigma"])
    assert abs(B.check_noise(noise_typ, B.noise_tran(bad, seed=1), bad)["db_var"]) > 1.0


@pytest.mark.sim
def test_detection_bench_detects_and_has_no_false_alarm(design, spec, noise_typ):
    """The noisy-detection bench itself: with the injected noise (and the threshold with it) scaled to 1/200 the
    envelope sits far above 6 sigma and is detected in every seed with no false alarm; with the burst off
    (planted fault: source at 1e-6 of the spec) nothing is detected."""
    from zest_sizer.benches import envdet as B

    quiet = B.detect_with_noise(design, spec, pdk.TYPICAL, seeds=(1, 2, 3), nz=noise_typ, noise_scale=1 / 200,
                                tag="_quiet")
    assert quiet["all_detected"] and not quiet["any_false_alarm"], quiet
    off = B.detect_with_noise(design, spec, pdk.TYPICAL, seeds=(1, 2, 3), nz=noise_typ, noise_scale=1 / 200,
                              amplitude_scale=1e-6, tag="_off")
    assert not any(r["detected"] for r in off["runs"]), off


# ----------------------------------------------------------------------------- layout sign-off (layout)

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("envdet_layout")


def _layout(design, out, **kw):
    from zest_sizer.layout import envdet as L

    faults = kw.pop("faults", None)
    return L.signoff_layout(design, out, L.Faults(**faults) if faults else None, extract=kw.pop("extract", False),
                            png=False, log=lambda *a: None, **kw)


@pytest.fixture(scope="module")
def laid(design, work):
    """The sized design laid out under klayout -zz, with the planted faults, checked side by side:
    clean (DRC + LVS + LEF), tail opened (LVS), squarer at ten times its gate length (LVS), Metal1 spacing cut (DRC)."""
    from concurrent.futures import ThreadPoolExecutor

    from zest_sizer.blocks import envdet as E

    jobs = {"clean": dict(lef=True, extract=True),       # (KLayout-PEX only where DRC and LVS pass)
            "open_tail": dict(faults={"open_tail": True}, drc=False, lef=False),
            "mis_size": dict(faults={"mis_size": E.FAULT_FACTOR}, drc=False, lef=False),
            "spacing": dict(faults={"spacing_cut": True}, lvs=False, lef=False)}
    with ThreadPoolExecutor(2) as pool:
        futs = {k: pool.submit(_layout, design, work / k, **kw) for k, kw in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.layout
def test_layout_drc_clean_full_deck(laid):
    f = laid["clean"]
    assert f["generator"] == "klayout -zz"
    assert f["drc"]["violations"] == 0, f["drc"]["by_rule"]
    assert set(f["drc"]["decks_run"]) == {"main", "antenna", "sg13g2_maximal"}


@pytest.mark.layout
def test_layout_lvs_match_with_fingers(laid, design):
    lvs = laid["clean"]["lvs"]
    assert lvs["match"] and lvs["fingers_match"], lvs["problems"]
    mos = [n.upper() for n, k, _, _ in design.elements() if k == "mos"]
    assert set(lvs["fingers"]) == set(mos)
    for name, (sch, lay) in lvs["fingers"].items():
        assert sch == lay, name
    assert lvs["fingers"]["MSQ1"] == [design.dev["msq"].ng] * 2


@pytest.mark.layout
def test_layout_area(laid):
    area = load_spec(ROOT / "specs" / "uwb_rx.toml").row("frontend.area").limit   # LNA + detector
    assert 0 < laid["clean"]["area_mm2"] * 1e-6 < area / 2


@pytest.mark.layout
def test_lef_checked_and_checker_catches_a_missing_pin(laid, work):
    from zest_sizer.signoff.lef import check_lef

    lef = laid["clean"]["lef"]
    assert lef["ok"], lef["problems"]
    assert set(lef["pins"]) == {"INP", "INN", "OUTP", "OUTN", "VDD", "VSS"}
    text = Path(lef["path"]).read_text()
    start, end = text.index("  PIN OUTN"), text.index("END OUTN") + len("END OUTN\n")
    bad = work / "bad.lef"
    bad.write_text(text[:start] + text[end:])
    problems, _ = check_lef(bad, laid["clean"]["gds"], "envdet")
    assert any("OUTN missing" in p for p in problems), problems


@pytest.mark.layout
def test_fault_open_tail_caught_by_lvs(laid):
    f = laid["open_tail"]
    assert not f["lvs"]["match"]
    assert any("T1" in p for p in f["lvs"]["problems"]), f["lvs"]["problems"]


@pytest.mark.layout
def test_fault_mis_sized_caught_by_lvs_then_by_the_spec_check(laid, design, work):
    """The squarer drawn at ten times its gate length: LVS catches it against the nominal schematic.  Matching the
    schematic to the layout (E.mis_sized) makes LVS pass, and then the spec check catches it
    (test_fault_mis_sized_squarer_fails_spec_check simulates that very schematic)."""
    from zest_sizer.blocks import envdet as E
    from zest_sizer.layout import envdet as L
    from zest_sizer.signoff.lvs import run_lvs

    f = laid["mis_size"]
    assert not f["lvs"]["match"]
    assert any("MSQ1" in p.upper() and ": L layout" in p for p in f["lvs"]["problems"]), f["lvs"]["problems"]
    matched = work / "mis_size" / "matched.cdl"
    matched.write_text(L.cdl_for(E.mis_sized(design, E.FAULT_FACTOR)))
    r = run_lvs(f["gds"], matched, "envdet", work / "mis_size" / "lvs_matched")
    assert r.match and r.ng_match, r.summary()


@pytest.mark.layout
def test_fault_spacing_cut_caught_by_drc(laid):
    f = laid["spacing"]
    assert f["drc"]["violations"] >= 1
    assert f["drc"]["by_rule"].get("M1.b", 0) >= 1, f["drc"]["by_rule"]


@pytest.mark.layout
@pytest.mark.sim
def test_extracted_view_meets_rows_at_ci_corners(laid, spec):
    """The CI gate on the extracted view: burst, current and mismatch MC on this very layout's KLayout-PEX netlist
    at the CI corners, held against the spec table and the list of rows not yet met (specs/unmet.json, printed in
    the CI log); the committed datasheet and report show these figures, the area and the DRC/LVS verdicts."""
    from conftest import gate
    from zest_sizer.benches import envdet as B

    f = laid["clean"]
    assert f["pex"]["ok"], f["pex"]["problems"]
    xv = B.extracted_view(f["pex"]["netlist"])
    res = B.burst(xv, spec, B.ci_corners(), tag="_xtest")
    for r in res:
        assert r["vin_pp_meas"] == pytest.approx(spec.vin_pp, rel=0.03)    # the spec's burst at the pins
    meas = B.measurements(res)
    for name, vals in B.mc_all(xv, tag="_xtest").items():
        meas[name]["envdet.offset_sigma"] = float(np.std(vals, ddof=1))
    layout = {"drc": {"violations": f["drc"]["violations"], "deck": f["drc"]["deck"]},
              "lvs": {"match": f["lvs"]["match"], "fingers_match": f["lvs"]["fingers_match"]},
              "area_mm2": f["area_mm2"]}
    gate("envdet", "extracted", meas, _rows(), layout=layout,
         docs=[ROOT / "docs" / "datasheet" / "envdet.md", ROOT / "docs" / "envdet.md"])
