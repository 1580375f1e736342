"""LNA (issue 3): design snapping and netlists (fast), hand bounds, schematic benches against the spec
table, planted faults, and the sizing of a second spec (ngspice, marked sim)."""

from __future__ import annotations

import json
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from zest_sizer import gmid, pdk
from zest_sizer.benches import lna as B
from zest_sizer.blocks import lna as L
from zest_sizer.checker import check
from zest_sizer.errors import InfeasibleSpec, SizingNotFound, ZestError
from zest_sizer.sizing import lna as S
from zest_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEFAULT_KNOBS = CASES / "lna_default_knobs.json"
LOW_POWER = CASES / "lna_low_power.toml"
INFEASIBLE = CASES / "lna_infeasible.toml"


def _knobs(path: Path) -> L.Knobs:
    return L.Knobs(**json.loads(path.read_text())["knobs"])


@pytest.fixture(scope="session")
def tables():
    gmid.ensure_tables([pdk.TYPICAL])


@pytest.fixture(scope="session")
def spec() -> L.LnaSpec:
    return L.LnaSpec.from_file()


@pytest.fixture(scope="session")
def design(tmp_path_factory) -> L.LnaDesign:
    """The default design, rebuilt from the committed sizing result (the knobs `zest-sizer size lna`
    chose for specs/uwb_rx.toml) with the bias reference measured again."""
    k = _knobs(DEFAULT_KNOBS)
    return L.build(k, B.measure_bias_i0(k.kc, k.kv, build_dir=tmp_path_factory.mktemp("bias")))


# ----------------------------------------------------------------------------- fast: snapping, netlists

def _paper_design() -> L.LnaDesign:
    return L.build(_knobs(DEFAULT_KNOBS), 60e-6)


def test_devices_snap_to_kit_limits():
    d = _paper_design()
    devs = L.expand(L.devices(d))
    assert len(devs) > 60
    for name, kind, nodes, dev in devs:
        for v in (dev.w, dev.l):
            assert abs(v / pdk.GRID - round(v / pdk.GRID)) < 1e-6, (name, v)
        if kind == "mos":
            assert dev.l >= pdk.L_MIN - 1e-12 and dev.w / dev.ng >= pdk.W_FINGER_MIN - 1e-12, name
            assert dev.w / dev.ng <= 5e-6 + 1e-12, (name, dev.w / dev.ng)
        elif kind == "res":
            assert dev.w >= 0.5e-6 - 1e-12 and L.RPPD_L_MIN - 1e-12 <= dev.l <= L.RPPD_SEG_MAX + 1e-12, name
        else:
            assert L.CMIM_SIDE_MIN - 1e-12 <= dev.w <= L.CMIM_SIDE_MAX + 1e-12, name


def test_rppd_segments_add_up():
    r = L.Res.make(20e3, w=0.5e-6)
    assert r.segments > 1 and r.l_segment <= L.RPPD_SEG_MAX
    assert r.r == pytest.approx(20e3, rel=0.01)
    assert L.Res.make(500.0, w=2e-6).segments == 1


def test_both_netlists_come_from_one_design():
    d = _paper_design()
    sp, cdl = L.render(d, "spice"), L.render(d, "cdl")
    assert re.search(r"^\.subckt lna INP INN OUTP OUTN VDD VSS GLO$", sp, re.M)
    assert re.search(r"^\.SUBCKT lna INP INN OUTP OUTN VDD VSS GLO$", cdl, re.M)
    body = [ln for ln in sp.splitlines() if ln and not ln.startswith(("*", ".subckt", ".ends"))]
    # no ideal element in the block: every line is a kit x-instance
    assert body and all(ln.startswith("x") for ln in body)
    assert all(re.search(r" (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim) ", ln) for ln in body)
    cdl_dev = [ln for ln in cdl.splitlines() if ln[:1] in "MRC"]
    taps = [ln for ln in cdl_dev if "tap1" in ln]
    assert len(cdl_dev) - len(taps) == len(body)
    names_sp = sorted(ln.split()[0][1:] for ln in body)
    names_cdl = sorted(ln.split()[0][1:] for ln in cdl_dev if "tap1" not in ln)
    assert names_sp == names_cdl
    # low-gain switch gate on GLO, the input pair on the pins
    assert re.search(r"^Mmsw2 \S+ GLO ", cdl, re.M) and re.search(r"^Mmn1p o1p INP VSS sub! ", cdl, re.M)


def test_warm_start_is_scaled_to_a_new_current_limit():
    doc = json.loads(DEFAULT_KNOBS.read_text())
    k0 = L.Knobs(**doc["knobs"])
    same = S.start_from(doc, L.LnaSpec.from_file(), log=None)
    assert same == k0
    low = S.start_from(doc, L.LnaSpec.from_file(LOW_POWER), log=None)
    r = 0.95 * 7.0 / 9.0
    assert low.i1 == pytest.approx(k0.i1 * r) and low.wn1 == pytest.approx(k0.wn1 * r)
    assert low.rl2 == pytest.approx(k0.rl2 / r) and low.rf1 == k0.rf1
    with pytest.raises(ZestError):
        S.scaled_start(k0, 50.0)


def test_design_round_trips(tmp_path):
    d = _paper_design()
    assert L.LnaDesign.load(d.save(tmp_path / "d.json")) == d


def test_bad_design_file_is_a_clear_error(tmp_path):
    bad = tmp_path / "design.json"
    bad.write_text(json.dumps({"mn": []}))
    with pytest.raises(Exception) as exc:
        L.LnaDesign.load(bad)
    assert "re-run `zest-sizer size lna`" in str(exc.value)


def test_planted_faults_change_only_their_device():
    d = _paper_design()
    nominal = {n: dev for n, _, _, dev in L.devices(d)}
    for fault, name in (({"mn1_scale": 0.25}, "mn1p"), ({"rf_scale": 0.5}, "rf1p")):
        faulty = {n: dev for n, _, _, dev in L.devices(d, fault)}
        changed = {n for n in nominal if nominal[n] != faulty[n]}
        assert changed == {name, name[:-1] + "n"}


# ----------------------------------------------------------------------------- hand bounds

def test_infeasible_spec_is_refused_naming_the_row(tables):
    spec = L.LnaSpec.from_file(INFEASIBLE)
    assert spec.gain_min == 40.0 and spec.idd_max == pytest.approx(2e-3)
    with pytest.raises(InfeasibleSpec) as exc:
        S.hand_check(spec)
    msg = exc.value.message()
    assert "lna.gain" in msg and "lna.idd" in msg and str(INFEASIBLE) in msg


def test_default_spec_passes_the_hand_bounds(tables, spec):
    b = S.hand_check(spec)
    assert b["gain_ceiling_db"] > spec.gain_min and b["nf_floor_db"] < spec.nf_max


def test_search_that_ends_short_is_not_called_infeasible(tables, spec, monkeypatch, tmp_path):
    """A search that runs out of budget with its best point 0.4 dB short of lna.nf says so (budget, evaluations,
    every margin of the best point) and does not call the spec infeasible; no design.json is written.  The
    benches are stubbed: every point measures the same, NF 6.4 dB against the 6 dB row."""
    rows = {"lna.gain": 22.0, "lna.ripple": 1.0, "lna.s11": -12.0, "lna.nf": 6.4, "lna.lowgain_drop": 15.0,
            "lna.idd": 7e-3}
    monkeypatch.setattr(B, "measure_bias_i0", lambda *a, **k: 60e-6)
    monkeypatch.setattr(B, "run", lambda dut, sp, corners, **kw: [
        B.CornerResult(c, dict(rows), {"peaking_db": -2.0, "peaking_lo_db": -2.0}) for c in corners])
    with pytest.raises(SizingNotFound) as exc:
        S.size(spec, budget_s=1e-3, out_dir=tmp_path, build_dir=tmp_path, log=lambda s: None)
    msg = exc.value.message()
    assert not isinstance(exc.value, InfeasibleSpec)
    assert "was found within the budget" in msg and "its time budget (0 s)" in msg, msg
    assert "misses lna.nf by 0.4 dB" in msg and "nf=-0.40" in msg and "not a bound on the spec" in msg, msg
    assert not (tmp_path / "design.json").exists() and (tmp_path / "design_rejected.json").is_file()


def test_infeasible_spec_from_the_command_line(tables, capsys):
    from zest_sizer.cli import main
    assert main(["size", "lna", "--spec", str(INFEASIBLE)]) == 2
    err = capsys.readouterr().err
    assert "lna.gain" in err and "Traceback" not in err


# ----------------------------------------------------------------------------- ngspice: the default design

@pytest.fixture(scope="session")
def ci_results(design, spec):
    """Typical and the two extreme corners (slow-hot-low, fast-cold-high): the CI gate's short form of the
    81-point sign-off, which `zest-sizer signoff lna` runs in full."""
    return B.run(design, spec, B.ci_corners(), tran=True, tag="_test")


@pytest.mark.sim
def test_default_design_meets_every_row(ci_results):
    """The CI gate on the schematic view: every row at the CI corners held against the spec table and the list
    of rows not yet met (none on this view), and the committed datasheet and report show these figures."""
    from conftest import gate

    table = load_spec(L.default_spec_path()).rows_for("lna")
    rep = check(B.measurements(ci_results), table, corners=[r.corner.name for r in ci_results])
    print(rep.table())
    assert rep.ok, rep.table()
    for res in rep.results:
        assert res.margin > 0, (res.id, res.margin)
    gate("lna", "schematic", B.measurements(ci_results), table,
         docs=[ROOT / "docs" / "datasheet" / "lna.md", ROOT / "docs" / "lna.md"])


@pytest.mark.sim
def test_default_design_is_stable(ci_results):
    st = B.stability(ci_results)
    assert st["ok"], st
    assert st["peaking_db_max"] < B.PEAKING_MAX and st["settle_ratio_max"] < B.SETTLE_MAX


@pytest.mark.sim
def test_planted_fault_quarter_input_width_fails_gain_and_nf(design, spec):
    corners = [pdk.TYPICAL, pdk.SLOW_HOT]
    res = B.run(design, spec, corners, fault={"in1_scale": 0.25}, tag="_fault_in1", lowgain=False)
    rep = check(B.measurements(res), load_spec(L.default_spec_path()).rows_for("lna"),
                corners=[c.name for c in corners])
    failed = {r.id for r in rep.failed}
    assert {"lna.gain", "lna.nf"} <= failed, rep.table()


@pytest.mark.sim
def test_rf1_half_case_fails_nf_not_s11(design, spec):
    """Checker case c-lna-rf-half (issue 1's planted fault 'halve Rf, which must fail S11'): Rf1 at half its
    resistance, through the spec check at the CI corners.  With this input stage the fault does NOT fail S11: the
    input resistance (Rf1 + ro1) / (1 + gm1 ro1) cannot fall far below 1/gm1, which sits inside the S11 window,
    so S11 gets better; the fault fails lna.nf instead (Rf1's own noise doubles), and LVS catches the halved
    resistor in the layout (tests/test_lna_layout.py).  The README says so, with these figures."""
    from conftest import case_dir

    case = json.loads((case_dir("c-lna-rf-half") / "case.json").read_text())
    assert "rf_scale=0.5" in case["input"] and "lna.s11" in case["check"]
    half = {n: dev for n, _, _, dev in L.devices(design, {"rf_scale": 0.5})}["rf1p"]
    assert half.r == pytest.approx(design.rf[0].r / 2, rel=0.01)
    res = B.run(design, spec, B.ci_corners(), fault={"rf_scale": 0.5}, tag="_rf_half", lowgain=False)
    rep = check(B.measurements(res), load_spec(L.default_spec_path()).rows_for("lna"),
                corners=[c.name for c in B.ci_corners()])
    print(rep.table())
    assert not rep.ok and "lna.nf" in {r.id for r in rep.failed}, rep.table()
    assert rep.result("lna.nf").worst > 7.0                               # 7.70 dB at ss_wcs_1.08V_+85C
    assert rep.result("lna.s11").passed and rep.result("lna.s11").worst < -15.0, rep.table()   # -17.38 dB


@pytest.mark.sim
def test_planted_fault_rf1_doubled_fails_s11(design, spec):
    """The S11 row's own planted fault: Rf1 at twice its resistance raises the input resistance out of the
    window (S11 is sensitive to Rf1 in this direction)."""
    res = B.run(design, spec, [pdk.TYPICAL, pdk.SLOW_HOT], fault={"rf_scale": 2.0}, tag="_rf_double",
                lowgain=False)
    rep = check(B.measurements(res), load_spec(L.default_spec_path()).rows_for("lna"),
                corners=[pdk.TYPICAL.name, pdk.SLOW_HOT.name])
    assert not rep.result("lna.s11").passed and rep.result("lna.s11").worst > -9.5, rep.table()


@pytest.mark.sim
def test_planted_fault_too_much_cross_coupling_fails_stability(design, spec):
    # cross-coupling far too strong (x50): the negative capacitance latches stage 3; the step does not settle
    unstable = L.build(replace(design.knobs, cx3=design.knobs.cx3 * 50), design.bias_i0)
    res = B.run(unstable, spec, [pdk.FAST_COLD], tran=True, tag="_fault_cx3", lowgain=False)
    st = B.stability(res)
    assert not st["ok"] and st["settle_ratio_max"] > B.SETTLE_MAX, st


# ----------------------------------------------------------------------------- ngspice: the tool really sizes

@pytest.mark.sim
def test_second_spec_gives_a_different_design_that_meets_it(tables, tmp_path, design):
    spec2 = L.LnaSpec.from_file(LOW_POWER)
    # warm start: the default design scaled to the new current limit (as `size lna --start` does)
    start = S.start_from(json.loads(DEFAULT_KNOBS.read_text()), spec2)
    assert start.i1 < design.knobs.i1
    d2 = S.size(spec2, budget_s=180, start=start, out_dir=tmp_path / "lna", build_dir=tmp_path, log=print)
    assert (tmp_path / "lna" / "design.json").is_file() and (tmp_path / "lna" / "lna.cdl").is_file()
    # a different design: less current in every stage than the default one
    assert d2.knobs.i1 < design.knobs.i1 and d2.knobs.i1 + d2.knobs.i2 + d2.knobs.i3 < \
        design.knobs.i1 + design.knobs.i2 + design.knobs.i3
    res = B.run(d2, spec2, S.SIZING_CORNERS, tag="_lowpower", build_dir=tmp_path)
    rep = check(B.measurements(res), load_spec(LOW_POWER).rows_for("lna"), corners=[c.name for c in S.SIZING_CORNERS])
    assert rep.ok, rep.table()


@pytest.mark.sim
def test_zero_budget_reproduces_the_committed_sizing(tables, spec, design, tmp_path):
    """`make lna` (size --start tests/cases/lna_default_knobs.json --budget 0): no search, the committed sizing
    result checked at the 8 sizing corners and written as it is - the very design every test, the views and the
    datasheets describe (views/lna/design.json)."""
    d = S.size(spec, budget_s=0, start=_knobs(DEFAULT_KNOBS), out_dir=tmp_path / "lna", build_dir=tmp_path,
               log=lambda s: None)
    assert d.knobs == design.knobs and d.bias_i0 == pytest.approx(design.bias_i0, rel=1e-9)
    strip = lambda x: {k: v for k, v in x.items() if k != "note"}       # noqa: E731
    saved = json.loads((tmp_path / "lna" / "design.json").read_text())
    assert strip(saved) == strip(json.loads((ROOT / "views" / "lna" / "design.json").read_text()))
    assert d.note.startswith("the start point as given (budget 0: no search), checked by zest-sizer at the 8 ")


def test_back_annotation_splits_wiring_and_plates():
    """An extraction's net capacitance = wiring (kept) + the drawn caps' bottom plates (modelled per cap
    size): at the laid-out design the sizing model carries exactly the extracted total on every net."""
    d = _paper_design()
    plate = L.plate_parasitics(d)
    assert set(plate) >= {"gp1p", "gn2p", "gp2p", "gn3p", "gp3p", "swc2", "swd3"}
    extracted = {"o1p": 40e-15, "gp2p": plate["gp2p"] + 5e-15, "gn3p": 1e-15}
    ann = B.BackAnnotation.from_extraction(extracted, d, source="test")
    assert ann.plates and ann.caps["o1p"] == pytest.approx(40e-15 - plate.get("o1p", 0.0), rel=1e-9, abs=0)
    assert ann.caps["gp2p"] == pytest.approx(5e-15, rel=1e-9, abs=0) and ann.caps["gn3p"] == 0.0   # never negative
    text = ann.dut(d).text
    def c_on(net, prefix):
        return sum(float(ln.split()[3].rstrip("f")) * 1e-15 for ln in text.splitlines()
                   if ln.startswith(prefix) and ln.split()[1] == net)
    assert c_on("gp2p", "cpx_") + c_on("gp2p", "cpl_") == pytest.approx(extracted["gp2p"], rel=1e-3)
    # a smaller cap carries a smaller plate
    small = L.build(replace(d.knobs, ccp2=0.25e-12), d.bias_i0)
    assert L.plate_parasitics(small)["gp2p"] < 0.6 * plate["gp2p"]
    assert "cpl_" not in L.render(d, "spice") and "cpl_" not in L.render(d, "cdl")


def test_layout_closure_loop_keeps_failing_designs_out_of_design_json(tmp_path, monkeypatch):
    """close_on_layout's loop, with the sizing, layout and benches stubbed: it back-annotates each iteration,
    stops at the first design whose extracted view meets every row, and never writes design.json for one
    that does not (SizingNotFound names the binding row instead)."""
    from zest_sizer.layout import lna_flow

    monkeypatch.setenv("ZEST_BUILD", str(tmp_path))
    d0 = _paper_design()
    calls = {"size": [], "layout": 0}
    margins = iter([{"lna.gain": -2.0, "lna.idd": 1e-3}, {"lna.gain": 0.5, "lna.idd": 1e-3}])

    def fake_size(spec, *, start=None, annotation=None, out_dir=None, keep_failing=False, **kw):
        assert keep_failing
        calls["size"].append(annotation)
        return L.build(start or d0.knobs, d0.bias_i0)

    def fake_layout(design, out_dir, **kw):
        calls["layout"] += 1
        out_dir.mkdir(parents=True, exist_ok=True)
        par = out_dir / "parasitics.json"
        par.write_text(json.dumps({"net_capacitance_f": {"o1p": 30e-15}}))
        return {"ok": True, "netlist": str(out_dir / "x.spice"), "parasitics": str(par), "area_mm2": 0.05,
                "summary": "ok"}

    monkeypatch.setattr(S, "size", fake_size)
    monkeypatch.setattr(lna_flow, "layout_extract", fake_layout)
    monkeypatch.setattr(B, "measure_offsets", lambda *a, **k: {"tt_typ_1.20V_+27C": {"lna.gain": -1.0}})
    monkeypatch.setattr(B, "run", lambda *a, **k: [])
    monkeypatch.setattr(B.Dut, "extracted", classmethod(lambda cls, path: None))
    monkeypatch.setattr(S, "worst_margins", lambda spec, res: next(margins))
    monkeypatch.setattr(L, "write_netlists", lambda d, out: None)
    spec = L.LnaSpec.from_file()
    d = S.close_on_layout(spec, start=d0.knobs, iterations=3, log=lambda s: None)
    assert calls["layout"] == 2 and (tmp_path / "lna" / "design.json").is_file()
    # the second sizing ran against the first layout's back-annotation (its capacitances and offsets)
    ann = calls["size"][1]
    assert ann.plates and ann.offsets == {"tt_typ_1.20V_+27C": {"lna.gain": -1.0}} and "o1p" in ann.caps
    hist = json.loads((tmp_path / "lna" / "closure.json").read_text())
    assert [h["extracted_margins"]["lna.gain"] for h in hist] == [-2.0, 0.5]
    assert d.knobs == d0.knobs

    # never passing: SizingNotFound names the row, and no design.json is written
    (tmp_path / "lna" / "design.json").unlink()
    margins = iter([{"lna.gain": -2.0, "lna.idd": 1e-3}, {"lna.gain": -1.5, "lna.idd": -0.1e-3}])
    with pytest.raises(SizingNotFound, match="lna.gain"):
        S.close_on_layout(spec, start=d0.knobs, iterations=2, log=lambda s: None)
    assert not (tmp_path / "lna" / "design.json").exists()
