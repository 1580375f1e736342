"""Hand-over views (issue 7): xschem symbol/schematic against the CDL, the LNA's Verilog-A model against
the transistor benches, datasheets against their sign-off records.

The design every view test uses is the committed views/lna/design.json (the design the committed views
were generated from), so the tests need nothing from build/.
"""

from __future__ import annotations

import json
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from zest_sizer import pdk
from zest_sizer.blocks import lna as L
from zest_sizer.checker import check, write_signoff
from zest_sizer.spec import load_spec
from zest_sizer.views import VIEWS_DIR
from zest_sizer.views import datasheet as D
from zest_sizer.views import xschem as X

ROOT = Path(__file__).resolve().parents[1]
LNA_VIEWS = VIEWS_DIR / "lna"
DESIGN = LNA_VIEWS / "design.json"
TT, SS, FF = "tt_typ_1.20V_+27C", "ss_wcs_1.08V_+85C", "ff_bcs_1.32V_-40C"


@pytest.fixture(scope="module")
def design() -> L.LnaDesign:
    return L.LnaDesign.load(DESIGN)


@pytest.fixture(scope="module")
def cdl(design) -> X.Netlist:
    return X.parse_netlist(L.render(design, "cdl"), strip_type_letter=True)


# ----------------------------------------------------------------------------- xschem (text only)

def test_committed_views_are_generated_from_the_committed_design(design):
    """views/lna/lna.sch and .sym are exactly what the generator writes for views/lna/design.json."""
    info = X.block_info("lna")
    sch = X.schematic_text(info, X.lna_elements(design), "build/lna/design.json")
    assert (LNA_VIEWS / "lna.sch").read_text() == sch, "views/lna/lna.sch is stale: run `zest-sizer views lna`"
    assert (LNA_VIEWS / "lna.sym").read_text() == X.symbol_text(info)
    # every kit symbol the schematic uses is one of the four sg13g2_pr devices
    used = set(re.findall(r"^C \{(sg13g2_pr/[^}]+)\}", sch, re.M))
    assert used == {"sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_pmos.sym", "sg13g2_pr/rppd.sym",
                    "sg13g2_pr/cap_cmim.sym"}


def test_symbol_pins_are_in_block_order():
    sym = (LNA_VIEWS / "lna.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}", sym, re.M)
    assert [p for p, _ in pins] == list(L.PINS)
    assert [int(n) for _, n in pins] == list(range(1, len(L.PINS) + 1))


def test_compare_sees_taps_as_ties_only(cdl):
    """The CDL's bodies (sub!, n-well nets) reach VSS/VDD only through its taps; compare merges exactly those."""
    merged = X._merge_taps(cdl)
    assert merged["sub!"] == "VSS"
    wells = {n for d in cdl.devices.values() if d["model"] == "sg13_lv_pmos" for n in d["nodes"][3:]}
    assert wells and all(merged.get(w, w) == "VDD" for w in wells)


# ----------------------------------------------------------------------------- xschem (headless netlisting)

@pytest.mark.sim
def test_xschem_netlist_equals_the_cdl_device_by_device(tmp_path, cdl):
    diffs, ref, got = X.check_block("lna", sch=LNA_VIEWS / "lna.sch", cdl_text=None, work=tmp_path,
                                    design_path=DESIGN)
    assert diffs == []
    assert len(got.devices) == len(ref.devices) == len(cdl.devices) > 150
    assert got.pins == list(L.PINS)
    # the comparison looked at real values: the stage-1 NMOS as xschem wrote it
    mn1 = got.devices["mn1p"]
    assert mn1["nodes"] == ["o1p", "INP", "VSS", "VSS"] and mn1["model"] == "sg13_lv_nmos"
    assert X.si_value(mn1["params"]["w"]) == pytest.approx(L.LnaDesign.load(DESIGN).mn[0].w, rel=1e-9)


@pytest.mark.sim
def test_planted_faults_in_the_schematic_fail_the_comparison(tmp_path, design, cdl):
    info = X.block_info("lna")
    # 1: one device's width changed: the stage-1 NMOS of the p side drawn 10 % wider
    w = design.mn[0].w
    elems = [replace(e, params=dict(e.params, w=f"{w * 1.1e6:.7g}u")) if e.name == "mn1p" else e
             for e in X.lna_elements(design)]
    wide = tmp_path / "wide" / "lna.sch"
    wide.parent.mkdir()
    wide.write_text(X.schematic_text(info, elems))
    diffs, _, _ = X.check_block("lna", sch=wide, cdl_text=L.render(design, "cdl"), work=tmp_path / "wide")
    assert diffs == [f"mn1p: w={w * 1e6:.7g}u vs w={w * 1.1e6:.7g}u"]
    # 1b: the design-level fault (stage-1 NMOS 10 % wider, re-fingered) shows on both sides, W and ng
    wide.write_text(X.schematic_text(info, X.lna_elements(design, fault={"mn1_scale": 1.1})))
    diffs, _, _ = X.check_block("lna", sch=wide, cdl_text=L.render(design, "cdl"), work=tmp_path / "wide")
    assert {d.split(":")[0] for d in diffs} == {"mn1p", "mn1n"} and any(": ng=" in d for d in diffs)
    # 2: one wrong net: rf3p's gate end on the wrong side's gate
    elems = [replace(e, nodes=(e.nodes[0], "gn3n")) if e.name == "rf3p" else e for e in X.lna_elements(design)]
    net = tmp_path / "net" / "lna.sch"
    net.parent.mkdir()
    net.write_text(X.schematic_text(info, elems))
    diffs, _, _ = X.check_block("lna", sch=net, cdl_text=L.render(design, "cdl"), work=tmp_path / "net")
    assert diffs == ["rf3p: nets OUTP gn3p vs OUTP gn3n"]
    # 3: a device missing
    gone = tmp_path / "gone" / "lna.sch"
    gone.parent.mkdir()
    gone.write_text(X.schematic_text(info, [e for e in X.lna_elements(design) if e.name != "cx3a"]))
    diffs, _, _ = X.check_block("lna", sch=gone, cdl_text=L.render(design, "cdl"), work=tmp_path / "gone")
    assert diffs == ["cx3a: in the reference only"]


@pytest.mark.sim
def test_symbol_instance_netlists_its_nodes_in_pin_order(tmp_path):
    """A testbench instantiating views/lna/lna.sym, a label on each pin: the instance line lists the nets in
    block order (so the symbol drops into a user's schematic with the right connections)."""
    sym = (LNA_VIEWS / "lna.sym").read_text()
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", sym, re.M)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{(LNA_VIEWS / 'lna.sym').resolve()}}} 0 0 0 0 {{name=x1}}"]
    for i, (x1, y1, x2, y2, name) in enumerate(pins):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{i} lab=t_{name.lower()}}}")
    tb = tmp_path / "tb.sch"
    tb.write_text("\n".join(lines) + "\n")
    out = X.netlist(tb, tmp_path, lvs=False, name="tb.spice").read_text()
    inst = next(ln for ln in out.splitlines() if ln.lower().startswith("x1 "))
    assert inst.split()[1:-1] == [f"t_{p.lower()}" for p in L.PINS]
    assert inst.split()[-1] == "lna"


@pytest.mark.sim
def test_xschem_simulation_netlist_gives_the_same_figures(tmp_path, design):
    """The schematic's simulation netlist (kit X prefix) in the LNA benches at typical gives the rendered
    spice view's figures: the view is a working simulation netlist, not just an LVS list."""
    from zest_sizer.benches import lna as B

    sp = X.netlist(LNA_VIEWS / "lna.sch", tmp_path, lvs=False).read_text()
    body = "\n".join(ln for ln in sp.splitlines() if not ln.startswith("*") and ln.strip() != ".end")
    dut = B.Dut(body, "lna", L.PINS)
    spec = L.LnaSpec.from_file()
    a = B.run(dut, spec, [pdk.TYPICAL], build_dir=tmp_path, tag="_xs", lowgain=False, progress=None)[0]
    b = B.run(design, spec, [pdk.TYPICAL], build_dir=tmp_path, tag="_ref", lowgain=False, progress=None)[0]
    assert set(a.rows) == set(b.rows) == {"lna.gain", "lna.ripple", "lna.s11", "lna.nf", "lna.idd"}
    for k in a.rows:
        assert a.rows[k] == pytest.approx(b.rows[k], rel=1e-6, abs=1e-9), k
    assert 15 < a.rows["lna.gain"] < 40 and 1e-3 < a.rows["lna.idd"] < 20e-3


# ----------------------------------------------------------------------------- Verilog-A model

@pytest.fixture(scope="module")
def va_model(tmp_path_factory, design):
    from zest_sizer.views import vamodel as V

    spec = L.LnaSpec.from_file()
    d = tmp_path_factory.mktemp("va")
    built = V.build(design, spec, out_dir=d / "views", build_dir=d / "build")
    return built, spec, d


@pytest.mark.sim
def test_va_model_is_fitted_and_compiles(va_model):
    built, _, _ = va_model
    p = built["params"]
    assert built["osdi"].is_file() and built["osdi"].stat().st_size > 1000
    text = built["va"].read_text()
    assert "module lna_va(INP, INN, OUTP, OUTN, VDD, VSS, GLO);" in text
    # at least two poles in each gain mode, every pole in the left half plane
    import numpy as np
    for mode in ("hi", "lo"):
        assert p[mode]["np"] >= 2 and p[mode]["nz"] < p[mode]["np"]
        assert np.all(np.roots(p[mode]["den"][::-1]).real < 0)
    # every fitted number is in the .va as the parameter default (nothing typed in)
    for key in ("gin", "cin", "en_a", "en_b", "idd0", "kidd", "vicm", "vocm"):
        assert re.search(rf"parameter real {key} = {re.escape(f'{p[key]:.12g}')};", text), key
    assert p["idd0"] > 1e-3 and p["gin"] > 1 / 1000 and p["cin"] > 0


@pytest.mark.sim
def test_va_model_matches_the_transistor_benches(va_model, design):
    from zest_sizer.views import vamodel as V
    from zest_sizer.views.cli import GAIN_TOL_DB, NF_TOL_DB, S11_TOL_DB

    built, spec, d = va_model
    c = V.compare(design, spec, built["osdi"], build_dir=d / "check", tran=True)
    assert c["gain_err_db"] <= GAIN_TOL_DB          # 1 dB over 3.1-5.0 GHz
    assert c["s11_err_db"] <= S11_TOL_DB            # 2 dB over 3.1-5.0 GHz
    assert c["nf_err_db"] <= NF_TOL_DB              # 1 dB at 4 GHz
    assert c["lowgain_drop_err_db"] <= 1.0
    assert c["idd_err_rel"] <= 0.01
    # the model ran a transient too (the bench's step and kick) and settles
    assert math.isfinite(c["model_settle"]) and c["model_settle"] < 0.02
    png = V.plot_compare(c, d / "model_vs_transistor.png")
    assert png.stat().st_size > 10_000


@pytest.mark.sim
def test_planted_model_fault_fails_the_check(va_model, design):
    """A model whose gain is 20 % high (1.6 dB) must fail the 1 dB gain check."""
    from zest_sizer.views import vamodel as V
    from zest_sizer.views.cli import GAIN_TOL_DB, model_check_ok

    built, spec, d = va_model
    p = json.loads(json.dumps(built["params"]))
    p["hi"]["num"] = [x * 1.2 for x in p["hi"]["num"]]
    va = d / "bad" / "lna_model.va"
    va.parent.mkdir()
    va.write_text(V.render_va(p))
    c = V.compare(design, spec, V.compile_va(va), build_dir=d / "bad_check")
    assert c["gain_err_db"] > GAIN_TOL_DB and not model_check_ok(c)
    assert c["gain_err_db"] == pytest.approx(20 * math.log10(1.2), abs=0.05)


# ----------------------------------------------------------------------------- datasheet

def _num(cell: str) -> float:
    return float(cell.replace(">=", "").replace("<=", "").strip())


def _same(cell: str, value) -> bool:
    if value is None:
        return cell == "n/a"
    return math.isclose(_num(cell), value, rel_tol=5e-4, abs_tol=1e-12)


def datasheet_mismatches(md: str, recs: dict[str, dict]) -> list[str]:
    """Every number of the datasheet's status, spec, stability and layout tables against the records (read
    independently of the generator: min / max from the records' per-corner values)."""
    bad = []
    tables = D.parse_tables(md)
    status = next(t for t in tables if t and "failing rows" in t[0])
    spec_tables = [t for t in tables if t and "reviewed limit" in t[0]]
    if len(spec_tables) != len(recs):
        return [f"{len(spec_tables)} spec tables for {len(recs)} records"]
    for (view, rec), table, st in zip(recs.items(), spec_tables, status):
        failing = [r["id"] for r in rec["rows"] if not r["pass"]]
        if st["view"] != view or int(st["corners"]) != rec["corners"]:
            bad.append(f"status {view}: {st}")
        if st["verdict"] != ("PASS" if rec["ok"] else "**FAIL**") or st["failing rows"] != (", ".join(failing) or "-"):
            bad.append(f"status verdict {view}: {st['verdict']} {st['failing rows']}")
        if [c["row"] for c in table] != [r["id"] for r in rec["rows"]]:
            bad.append(f"rows of {view}")
            continue
        for cells, row in zip(table, rec["rows"]):
            scale = row["worst"] / row["worst_si"] if row.get("worst_si") else 1.0
            vals = {c: v[row["id"]] * scale for c, v in (rec.get("measurements") or {}).items()}
            typ = (rec.get("typical") or {}).get(row["id"])
            expect = {"brief": row["brief"], "reviewed limit": row["limit"], "typ": None if typ is None else typ * scale,
                      "margin": row["margin"]}
            if vals:
                expect.update({"min": min(vals.values()), "max": max(vals.values())})
                want_corner = {"min corner": min(vals, key=vals.get), "max corner": max(vals, key=vals.get)}
            else:
                end = "min" if row["sense"] == ">=" else "max"
                expect.update({end: row["worst"], ("max" if end == "min" else "min"): None})
                want_corner = {f"{end} corner": row["worst_corner"]}
            for k, v in expect.items():
                if not _same(cells[k], v):
                    bad.append(f"{view} {row['id']} {k}: {cells[k]} vs {v}")
            for k, v in want_corner.items():
                if cells[k] != v:
                    bad.append(f"{view} {row['id']} {k}: {cells[k]} vs {v}")
            if cells["worst corner"] != row["worst_corner"] or cells["unit"] != row["unit"]:
                bad.append(f"{view} {row['id']} worst corner / unit")
            if cells["verdict"] != ("PASS" if row["pass"] else "**FAIL**"):
                bad.append(f"{view} {row['id']} verdict {cells['verdict']}")
    stab = [t for t in tables if t and "stability figure" in t[0]]
    for t, rec in zip(stab, [r for r in recs.values() if r.get("stability")]):
        s = rec["stability"]
        if not (_same(t[0]["worst"], s["peaking_db_max"]) and _same(t[0]["limit"], s["peaking_limit_db"])
                and _same(t[1]["worst"], s["settle_ratio_max"]) and _same(t[1]["limit"], s["settle_limit"])):
            bad.append("stability table")
    if "extracted" in recs:
        lay = {c["item"]: c["value"] for c in next(t for t in tables if t and "item" in t[0])}
        ext = recs["extracted"]
        if not _same(lay["area (mm2)"], ext["area_mm2"]):
            bad.append(f"area {lay['area (mm2)']}")
        if int(lay["DRC violations"].split()[0]) != ext["drc"]["violations"]:
            bad.append("drc count")
        if lay["LVS"] != ("match" if ext["lvs"]["match"] else "**MISMATCH**"):
            bad.append("lvs")
    return bad


def _record(tmp_path, view, meas, corners, **kw) -> Path:
    rows = load_spec(ROOT / "specs" / "uwb_rx.toml").rows_for("lna")
    rep = check(meas, rows, corners=corners)
    path = tmp_path / f"signoff_{view}.json"
    write_signoff(rep, "lna", view, len(corners), path, **kw)
    return path


@pytest.fixture
def records(tmp_path):
    """A schematic record in the LNA's own format (typical + worst only) and an extracted record with
    per-corner values, a DRC/LVS verdict, an area, and two failing rows."""
    good = {TT: {"lna.gain": 26.4, "lna.ripple": 1.8, "lna.s11": -13.2, "lna.nf": 4.46, "lna.lowgain_drop": 18.4,
                 "lna.idd": 6.97e-3},
            SS: {"lna.gain": 22.1, "lna.ripple": 2.5, "lna.s11": -12.0, "lna.nf": 5.7, "lna.lowgain_drop": 17.2,
                 "lna.idd": 8.1e-3},
            FF: {"lna.gain": 28.3, "lna.ripple": 1.2, "lna.s11": -11.1, "lna.nf": 4.1, "lna.lowgain_drop": 19.0,
                 "lna.idd": 8.9e-3}}
    bad = json.loads(json.dumps(good))
    bad[SS]["lna.gain"], bad[SS]["lna.nf"] = 18.7, 6.6     # two FAILs
    bad[FF]["lna.s11"] = -10.4
    stab = {"peaking_db_max": -1.45, "peaking_limit_db": 1.0, "settle_ratio_max": 0.0011, "settle_limit": 0.02, "ok": True}
    sch = _record(tmp_path, "schematic", good, [TT, SS, FF], extra={"typical": good[TT], "stability": stab})
    ext = _record(tmp_path, "extracted", bad, [TT, SS, FF], drc={"violations": 0, "deck": "full"},
                  lvs={"match": True, "fingers_match": True}, area_mm2=0.1234,
                  extra={"typical": bad[TT], "measurements": bad, "stability": stab})
    return {"schematic": sch, "extracted": ext}


def test_datasheet_numbers_equal_the_records(records, tmp_path):
    recs = {v: (p, json.loads(p.read_text())) for v, p in records.items()}
    md = D.render("lna", recs, commit="abc", generated="now")
    plain = {v: r for v, (_, r) in recs.items()}
    assert datasheet_mismatches(md, plain) == []
    # the failing view is called out, at the top and per row
    assert "**FAIL: the extracted view does not meet the specification" in md
    status = D.parse_tables(md)[0]
    assert status[1]["verdict"] == "**FAIL**" and status[1]["failing rows"] == "lna.gain, lna.nf"
    assert status[0]["verdict"] == "PASS"
    # per-corner values give real min / max (extracted), the LNA's own record only its worst end
    ext_table = [t for t in D.parse_tables(md) if t and "reviewed limit" in t[0]][1]
    gain = next(c for c in ext_table if c["row"] == "lna.gain")
    assert (gain["min"], gain["min corner"], gain["max"], gain["max corner"]) == ("18.7", SS, "28.3", FF)


def test_datasheet_check_catches_a_changed_number(records):
    """The read-back is a real comparison: a record changed after the datasheet was written is caught."""
    recs = {v: (p, json.loads(p.read_text())) for v, p in records.items()}
    md = D.render("lna", recs, commit="abc", generated="now")
    plain = {v: json.loads(json.dumps(r)) for v, (_, r) in recs.items()}
    plain["schematic"]["rows"][3]["margin"] += 0.01
    plain["extracted"]["area_mm2"] = 0.2
    bad = datasheet_mismatches(md, plain)
    assert any("lna.nf margin" in b for b in bad) and any(b.startswith("area") for b in bad)


def test_datasheet_command_from_the_records(records, tmp_path, monkeypatch):
    """`zest-sizer --build B datasheet lna` writes B/datasheet/lna.md from B/lna's sign-off records, every number
    equal to the records (the committed datasheet is held against CI's own measurements by the CI gate)."""
    import shutil
    from zest_sizer.cli import main

    build = tmp_path / "b"
    for p in records.values():
        (build / "lna").mkdir(parents=True, exist_ok=True)
        shutil.copy(p, build / "lna" / p.name)
    monkeypatch.setenv("ZEST_BUILD", str(build))          # main() sets it; restored after the test
    assert main(["--build", str(build), "datasheet", "lna"]) == 0
    md = (build / "datasheet" / "lna.md").read_text()
    recs = {v: r for v, (_, r) in D.load_records("lna", build / "lna").items()}
    assert datasheet_mismatches(md, recs) == []
    assert D.ci_mismatches(md, {"extracted": recs["extracted"]}) == []


# ----------------------------------------------------------------------------- envelope detector

ENVDET_VIEWS = VIEWS_DIR / "envdet"


@pytest.fixture(scope="module")
def envdet_design():
    from zest_sizer.blocks import envdet as E
    return E.EnvDetDesign.load(ENVDET_VIEWS / "design.json")


@pytest.mark.sim
def test_envdet_xschem_netlist_equals_the_cdl(tmp_path, envdet_design):
    from zest_sizer.blocks import envdet as E

    info = X.block_info("envdet")
    sch = X.schematic_text(info, X.envdet_elements(envdet_design), "build/envdet/design.json")
    assert (ENVDET_VIEWS / "envdet.sch").read_text() == sch, "views/envdet is stale: run `zest-sizer views envdet`"
    diffs, ref, got = X.check_block("envdet", sch=ENVDET_VIEWS / "envdet.sch",
                                    cdl_text=envdet_design.subckt(cdl=True), work=tmp_path)
    assert diffs == [] and got.pins == list(E.PINS) and len(got.devices) == len(ref.devices) > 100
    # planted: one resistor piece 5 % longer
    name = next(e.name for e in X.envdet_elements(envdet_design) if e.kind == "res")
    elems = [replace(e, params=dict(e.params, l=f"{X.si_value(e.params['l']) * 1.05e6:.7g}u")) if e.name == name
             else e for e in X.envdet_elements(envdet_design)]
    bad = tmp_path / "bad" / "envdet.sch"
    bad.parent.mkdir()
    bad.write_text(X.schematic_text(info, elems))
    diffs, _, _ = X.check_block("envdet", sch=bad, cdl_text=envdet_design.subckt(cdl=True), work=tmp_path / "bad")
    assert len(diffs) == 1 and diffs[0].startswith(f"{name}: l=")


@pytest.mark.sim
def test_envdet_model_matches_the_burst_bench(tmp_path, envdet_design):
    """Fitted from the detector's benches, compiled by OpenVAF, run on the burst bench: envelope within 10 %,
    rise within 20 % of the transistor; a model with 25 % too much conversion gain fails."""
    from zest_sizer.blocks import envdet as E
    from zest_sizer.views import envdet_model as M
    from zest_sizer.views.cli import RISE_TOL, VOUT_TOL, envdet_check_ok
    from zest_sizer.views.vamodel import compile_va

    spec = E.EnvDetSpec.from_file()
    built = M.build(envdet_design, spec, out_dir=tmp_path / "views", build_dir=tmp_path / "build")
    p = built["params"]
    assert p["n_poles"] >= 1 and p["tau"] > 0 and p["tau_hp"] > 0 and p["kconv"] > 0
    # the transistor's burst and op results of the fit run are the reference (the benches are deterministic)
    c = M.compare(envdet_design, spec, built["osdi"], build_dir=tmp_path / "check", transistor=built["transistor"])
    assert abs(c["vout_err_rel"]) <= VOUT_TOL and abs(c["rise_err_rel"]) <= RISE_TOL and envdet_check_ok(c)
    assert c["vout_transistor"] > spec.vout_min                 # a real burst was detected
    assert c["idd_model"] == pytest.approx(c["idd_transistor"], rel=0.01)
    bad = dict(p, kconv=p["kconv"] * 1.25)
    va = tmp_path / "bad" / "envdet_model.va"
    va.parent.mkdir()
    va.write_text(M.render_va(bad))
    cb = M.compare(envdet_design, spec, compile_va(va), build_dir=tmp_path / "bad", transistor=c["transistor"])
    assert cb["vout_err_rel"] > VOUT_TOL and not envdet_check_ok(cb)


# ----------------------------------------------------------------------------- the CI section of the documents

def _ci_record(gain_tt=20.513, area=0.04645, lvs=True):
    from zest_sizer.checker import check, signoff_dict

    rows = load_spec(ROOT / "specs" / "uwb_rx.toml").rows_for("lna")
    base = {"lna.gain": 22.0, "lna.ripple": 2.0, "lna.s11": -12.0, "lna.nf": 5.0, "lna.lowgain_drop": 15.0,
            "lna.idd": 6.834e-3}
    meas = {c.name: dict(base) for c in pdk.CI_CORNERS}
    meas[pdk.TYPICAL.name]["lna.gain"] = gain_tt
    return signoff_dict(check(meas, rows, corners=list(meas)), "lna", "extracted", 3, drc={"violations": 0},
                        lvs={"match": lvs}, area_mm2=area, extra={"measurements": meas})


def test_ci_section_reads_back_and_catches_a_changed_figure():
    """The CI section a document carries is read back against fresh measurements: equal to the digits shown
    passes; a figure, the area or the LVS verdict measured otherwise fails; no section at all fails."""
    md = "\n".join(D.ci_lines({"extracted": _ci_record()}))
    assert "| extracted | lna.gain | dB | 20.51 |" in md and "| extracted | lna.idd | mA | 6.834 |" in md
    assert D.ci_mismatches(md, {"extracted": _ci_record()}) == []
    assert D.ci_mismatches(md, {"extracted": _ci_record(gain_tt=20.5149)}) == []      # shown as 20.51
    bad = D.ci_mismatches(md, {"extracted": _ci_record(gain_tt=20.52)})
    assert bad == ["extracted lna.gain at tt_typ_1.20V_+27C: document 20.51, measured 20.52"]
    assert any(b.startswith("extracted area") for b in D.ci_mismatches(md, {"extracted": _ci_record(area=0.05)}))
    assert any(b.startswith("extracted LVS") for b in D.ci_mismatches(md, {"extracted": _ci_record(lvs=False)}))
    assert D.ci_mismatches("# a datasheet without it", {"extracted": _ci_record()})[0].startswith("no '## At the CI")
