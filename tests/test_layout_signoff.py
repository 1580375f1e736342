"""Layout sign-off chain on a small generated block: DRC, LVS (+ finger check), kpex, LEF, PNG.

Unmarked tests check the result parsers on small inputs the tests write themselves (or that
the project wrote, under tests/cases/signoff/).  Tests marked `layout` build the test cell
from zest_sizer.layout.testcell, run the kit's tools on it, and plant one fault per knob.
"""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import swap_subckt_ports
from zest_sizer.signoff import SignoffError, fresh_run_dir, spice_number
from zest_sizer.signoff.drc import parse_lyrdb
from zest_sizer.signoff.lef import parse_lef
from zest_sizer.signoff.lvs import cdl_fingers, parse_lvsdb
from zest_sizer.signoff.pex import compare_devices, device_signatures

CASES = Path(__file__).parent / "cases" / "signoff"


# ------------------------------------------------------------------ parsers (no tools)

def test_parse_lyrdb_counts_items_per_rule():
    by_rule, desc = parse_lyrdb(CASES / "mini_lyrdb.xml")
    assert by_rule == {"M1.b": 2, "V1.a.sub": 1}
    assert sum(by_rule.values()) == 3
    assert "Gat.a" in desc and "V1.a.sub" in desc and desc["M1.b"].startswith("Min. Metal1 space")


def test_parse_lyrdb_rejects_broken_file(tmp_path):
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("<report-database><items><item>")
    with pytest.raises(SignoffError, match="cannot read"):
        parse_lyrdb(bad)


def _mini_lvsdb(path: Path, fingers: int = 2, sch_w: float = 2.0, short: bool = False) -> Path:
    """Write an lvsdb with klayout.db alone: one NMOS drawn with `fingers` gate fingers
    (sources and drains strapped in Metal1), compared against a one-device schematic."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    act, poly, cont, m1 = ly.layer(1, 0), ly.layer(5, 0), ly.layer(6, 0), ly.layer(8, 0)
    fw = 2000 // fingers
    top.shapes(act).insert(kdb.Box(0, 0, 800 * fingers + 400, fw))
    for i in range(fingers):
        x = 800 * i + 400
        top.shapes(poly).insert(kdb.Box(x, -200, x + 130, fw + 200))
    top.shapes(poly).insert(kdb.Box(400, fw + 200, 800 * (fingers - 1) + 530, fw + 400))
    for j in range(fingers + 1):  # even regions: sources (strap below), odd: drains (strap above)
        x = 800 * j + 100
        top.shapes(cont).insert(kdb.Box(x, 100, x + 160, 260))
        if j % 2 == 0:
            top.shapes(m1).insert(kdb.Box(x - 20, -900, x + 180, 300))
        else:
            top.shapes(m1).insert(kdb.Box(x - 20, 50, x + 180, fw + 800))
    top.shapes(m1).insert(kdb.Box(80, -1100, 800 * fingers + 280, -850))
    top.shapes(m1).insert(kdb.Box(780, fw + 600, 800 * fingers + 280, fw + 800))
    if short:  # first drain column down onto the source strap
        top.shapes(m1).insert(kdb.Box(880, -900, 1080, 60))
    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(ly, top, []))
    ra, rp = lvs.make_polygon_layer(act, "active"), lvs.make_polygon_layer(poly, "poly")
    rc, rm = lvs.make_polygon_layer(cont, "cont"), lvs.make_polygon_layer(m1, "m1")
    sd = ra - rp
    gate = ra & rp
    lvs.register(sd, "sd")
    lvs.register(gate, "gate")
    lvs.extract_devices(kdb.DeviceExtractorMOS3Transistor("sg13_lv_nmos"), {"SD": sd, "G": gate, "P": rp})
    for r in (rp, sd, rc, rm):
        lvs.connect(r)
    lvs.connect(sd, rc)
    lvs.connect(rc, rm)
    lvs.extract_netlist()
    lvs.netlist().simplify()
    ref = kdb.Netlist()
    cls = kdb.DeviceClassMOS3Transistor()
    cls.name = "sg13_lv_nmos"
    ref.add(cls)
    c = kdb.Circuit()
    c.name = "TOP"
    ref.add(c)
    d = c.create_device(cls, "A")
    d.set_parameter("W", sch_w)
    d.set_parameter("L", 0.13)
    for t in ("S", "G", "D"):
        d.connect_terminal(t, c.create_net(t))
    lvs.reference = ref
    lvs.compare(kdb.NetlistComparer())
    lvs.write(str(path))
    return path


MINI_CDL = ".SUBCKT TOP D G S\nMA D G S sg13_lv_nmos w=2u l=0.13u ng=2 m=1\n.ENDS\n"


def test_parse_lvsdb_match_and_fingers(tmp_path):
    match, ng_match, problems, fingers = parse_lvsdb(_mini_lvsdb(tmp_path / "ok.lvsdb"), MINI_CDL)
    assert match and ng_match and problems == []
    assert fingers == {"A": (2, 2)}


def test_parse_lvsdb_finger_change_same_w(tmp_path):
    match, ng_match, problems, fingers = parse_lvsdb(_mini_lvsdb(tmp_path / "ng4.lvsdb", fingers=4), MINI_CDL)
    assert match            # total W and L agree: the comparer alone is satisfied
    assert not ng_match and fingers == {"A": (2, 4)}
    assert any("fingers of A" in p for p in problems)


def test_parse_lvsdb_size_and_short(tmp_path):
    match, _, problems, _ = parse_lvsdb(_mini_lvsdb(tmp_path / "w.lvsdb", sch_w=1.0), MINI_CDL)
    assert not match and any("device" in p for p in problems)
    match, _, problems, _ = parse_lvsdb(_mini_lvsdb(tmp_path / "s.lvsdb", short=True), MINI_CDL)
    assert not match and any(p.startswith("net") for p in problems)


def test_cdl_fingers_and_numbers():
    cdl = (".SUBCKT top a b\nM1 a b 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=3\n"
           "+ extra=1\nR1 a b 0 rppd w=1u l=2u m=1\n.ENDS\n")
    assert cdl_fingers(cdl) == {"TOP": {"1": 6}}
    assert spice_number("2u") == pytest.approx(2e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("1e-06") == pytest.approx(1e-6)


@pytest.mark.parametrize("cell", ["lna", "envdet", "frontend"])
def test_port_check_holds_each_block_to_its_pin_order(cell):
    """The LVS netlist each block's sign-off writes lists the block's pins (symbol, model) in order; every
    exchange of two ports in its subcircuit line, a dropped port and an extra one are each named."""
    from itertools import combinations

    from zest_sizer.blocks import envdet as E, lna as L
    from zest_sizer.layout import envdet as EL, frontend as F, lna as LL
    from zest_sizer.signoff.lvs import block_pins, port_order_problems

    root = Path(__file__).resolve().parents[1]
    lna = L.LnaDesign.load(root / "views" / "lna" / "design.json")
    det = E.EnvDetDesign.load(root / "views" / "envdet" / "design.json")
    cdl = {"lna": lambda: LL.lvs_cdl(lna), "envdet": lambda: EL.cdl_for(det),
           "frontend": lambda: F.frontend_cdl(lna, det)}[cell]()
    pins = block_pins(cell)
    assert pins == {"lna": L.PINS, "envdet": E.PINS, "frontend": F.PINS}[cell]
    assert port_order_problems(cdl, cell, pins) == []
    for a, b in combinations(pins, 2):
        bad = port_order_problems(swap_subckt_ports(cdl, cell, a, b), cell, pins)
        assert len(bad) == 1 and f"is {a} (block: {b})" in bad[0] and f"is {b} (block: {a})" in bad[0], bad
    head = next(ln for ln in cdl.splitlines() if ln.upper().startswith(".SUBCKT " + cell.upper() + " "))
    assert "missing: GLO" in port_order_problems(cdl.replace(head, head.replace(" GLO", "")), cell, L.PINS)[0]
    assert "not block pins: EXTRA" in port_order_problems(cdl.replace(head, head + " EXTRA"), cell, pins)[0]
    assert "has no .SUBCKT" in port_order_problems(cdl, "other", pins)[0]


def test_port_check_needs_a_pin_order():
    from zest_sizer.signoff.lvs import block_pins

    with pytest.raises(SignoffError, match="no pin order known for cell mystery"):
        block_pins("mystery")


def test_device_signatures_fold_fingers():
    sch = (".SUBCKT c A VSS\nM1 OUT A VSS sub! sg13_lv_nmos w=2u l=0.13u ng=2 m=1\n"
           "R1 OUT VSS sub! rppd w=0.5u l=4u m=1\n.ENDS\n")
    pex = (".SUBCKT c A VSS sub!\nX$1 OUT.P0.nSD A.P0.GatPoly VSS.P0.nSD sub! sg13_lv_nmos w=1e-06 l=1.3e-07\n"
           "X$2 VSS.P1.nSD A.P1.GatPoly OUT.P0.nSD sub! sg13_lv_nmos w=1e-06 l=1.3e-07\n"
           "X$3 VSS.P0.GatPoly OUT.P0.GatPoly sub! rppd w=5e-07 l=4e-06 ps=0 b=0 m=1\n"
           "Cext_1 A VSS 1f\n.ENDS c\n")
    a, b = device_signatures(pex, ["A", "VSS"], "c"), device_signatures(sch, ["A", "VSS"], "c")
    assert compare_devices(a, b) == []
    assert a["sg13_lv_nmos L=0.13u G=A B=sub! SD=*|VSS"] == (2, 2.0)
    a1 = device_signatures(pex.replace("w=1e-06", "w=5e-07", 1), ["A", "VSS"], "c")
    assert compare_devices(a1, b)


def test_parse_lef():
    lef = """MACRO blk
  CLASS BLOCK ;
  ORIGIN 0.8 1.6 ;
  SIZE 6.920 BY 10.390 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1 1 ;
    END
  END VDD
  PIN OUT
    PORT
      LAYER Metal2 ;
        RECT 0 0 1 1 ;
    END
  END OUT
END blk
"""
    mac = parse_lef(lef)["blk"]
    assert mac.size == (6.92, 10.39) and mac.origin == (0.8, 1.6) and mac.cls == "BLOCK"
    assert mac.pins["VDD"]["use"] == "POWER" and mac.pins["VDD"]["layers"] == {"Metal1"}
    assert mac.pins["OUT"]["layers"] == {"Metal2"} and mac.pins["OUT"]["use"] == ""


def test_fresh_run_dir_refuses_foreign_folder(tmp_path):
    d = tmp_path / "x"
    d.mkdir()
    (d / "keep.txt").write_text("mine")
    with pytest.raises(SignoffError, match="not made by zest-sizer"):
        fresh_run_dir(d, "c", "drc")
    ours = fresh_run_dir(tmp_path / "y", "c", "drc")
    (ours / "old.log").write_text("previous run")
    assert not (fresh_run_dir(ours, "c", "drc") / "old.log").exists()


def test_missing_tools_give_clear_errors(tmp_path, monkeypatch):
    from zest_sizer.errors import ToolMissing
    from zest_sizer.signoff import pex
    from zest_sizer.signoff.drc import run_drc

    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing, match="klayout"):
        run_drc(gds, "x", tmp_path / "drc")
    monkeypatch.setattr(pex.sys, "executable", str(tmp_path / "python"))
    with pytest.raises(ToolMissing, match="kpex"):
        pex.run_pex(gds, ["A"], "x", run_dir=tmp_path / "pex")


# ------------------------------------------------------------------ the real chain (marker layout)

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("layout_signoff")


@pytest.fixture(scope="module")
def clean(work):
    from zest_sizer.layout import testcell
    return testcell.write(work / "clean", testcell.TestCellParams())


def _variant(work, tag, **knobs):
    from zest_sizer.layout import testcell
    return testcell.write(work / tag, testcell.TestCellParams().faulty(**knobs))


@pytest.fixture(scope="module")
def drc_runs(work, clean):
    """DRC of the clean cell and of the spacing-cut cell, side by side (two single-core runs)."""
    from zest_sizer.signoff.drc import run_drc

    cut = _variant(work, "spacing_cut", spacing_cut=True)
    with ThreadPoolExecutor(2) as pool:
        a = pool.submit(run_drc, clean.gds, clean.cell, work / "clean" / "drc")
        b = pool.submit(run_drc, cut.gds, cut.cell, work / "spacing_cut" / "drc")
        return {"clean": a.result(), "spacing_cut": b.result()}


@pytest.mark.layout
def test_drc_clean_full_deck(drc_runs):
    r = drc_runs["clean"]
    assert r.violations == 0 and r.by_rule == {}, r.summary()
    assert set(r.decks_run) == {"main", "antenna", "sg13g2_maximal"}
    assert r.lyrdb.is_file() and r.run_dir.is_dir()


@pytest.mark.layout
def test_fault_spacing_cut_caught_by_drc(drc_runs):
    r = drc_runs["spacing_cut"]
    assert r.violations >= 1
    assert r.by_rule.get("M1.b", 0) >= 1, r.by_rule
    assert "M1.b" in r.summary()


@pytest.fixture(scope="module")
def lvs_clean(clean, work):
    from zest_sizer.signoff.lvs import run_lvs
    return run_lvs(clean.gds, clean.cdl, clean.cell, work / "clean" / "lvs", pins=clean.pins)


@pytest.mark.layout
def test_lvs_clean_matches_with_fingers(lvs_clean):
    assert lvs_clean.match and lvs_clean.ng_match and lvs_clean.ok, lvs_clean.summary()
    assert lvs_clean.problems == []
    assert lvs_clean.fingers == {"A": (2, 2), "B": (2, 2)}


@pytest.mark.layout
@pytest.mark.parametrize("tag, knobs, net", [
    ("open_net", {"open_net": "OUTA"}, "OUTA"),
    ("short_nets", {"short_nets": ("OUTA", "OUTB")}, "OUTA,OUTB"),
])
def test_fault_open_and_short_caught_by_lvs(work, tag, knobs, net):
    from zest_sizer.signoff.lvs import run_lvs

    f = _variant(work, tag, **knobs)
    r = run_lvs(f.gds, f.cdl, f.cell, work / tag / "lvs", pins=f.pins)
    assert not r.match, r.summary()
    assert any(p.startswith("net") and net in p for p in r.problems), r.problems


@pytest.mark.layout
def test_fault_width_quarter_caught_by_lvs(work):
    from zest_sizer.layout import testcell
    from zest_sizer.signoff.lvs import run_lvs

    f = _variant(work, "width_quarter", width_scale=0.25)
    r = run_lvs(f.gds, f.cdl, f.cell, work / "width_quarter" / "lvs", pins=f.pins)
    assert not r.match, r.summary()
    assert any("device size A" in p and "W layout 0.5" in p for p in r.problems), r.problems
    # the same layout against a schematic with the quarter width matches: the size was the fault
    cdl2 = f.cdl.with_name("quarter.cdl")
    cdl2.write_text(testcell.schematic_cdl(testcell.TestCellParams()).replace(
        "MA OUTA A VSS sub! sg13_lv_nmos w=2u", "MA OUTA A VSS sub! sg13_lv_nmos w=0.5u"))
    r2 = run_lvs(f.gds, cdl2, f.cell, work / "width_quarter" / "lvs_quarter", pins=f.pins)
    assert r2.match, r2.summary()


@pytest.mark.layout
def test_fault_port_swap_caught_by_the_port_check(clean, work):
    """Two ports exchanged in the schematic's subcircuit line only: the kit pairs pins by name and matches; our
    port check fails it and names both ports."""
    from zest_sizer.signoff.lvs import run_lvs

    cdl = work / "port_swap" / f"{clean.cell}.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(swap_subckt_ports(clean.cdl.read_text(), clean.cell, "A", "OUTA"))
    r = run_lvs(clean.gds, cdl, clean.cell, work / "port_swap" / "lvs", pins=clean.pins)
    assert r.kit_match and not r.ports_match and not r.match and not r.ok, r.summary()
    assert "port 1 is OUTA (block: A)" in r.problems[0] and "port 3 is A (block: OUTA)" in r.problems[0], r.problems


@pytest.mark.layout
def test_fault_finger_count_caught_by_ng_check_only(work):
    from zest_sizer.signoff.lvs import run_lvs

    f = _variant(work, "fingers", layout_ng=4)
    r = run_lvs(f.gds, f.cdl, f.cell, work / "fingers" / "lvs", pins=f.pins)
    assert r.match, "the kit LVS alone should accept a finger change at equal total W: " + r.summary()
    assert not r.ng_match and not r.ok
    assert r.fingers["A"] == (2, 4) and r.fingers["B"] == (2, 2)
    assert any("fingers of A" in p for p in r.problems)


@pytest.fixture(scope="module")
def pex_clean(clean, work):
    from zest_sizer.signoff.pex import run_pex
    return run_pex(clean.gds, clean.pins, clean.cell, work / "clean", clean.cdl, work / "clean" / "pex")


@pytest.mark.layout
def test_pex_subckt_pins_and_devices(pex_clean, clean):
    r = pex_clean
    assert r.ok, r.problems
    assert r.netlist.name == f"{clean.cell}_pex.spice" and r.netlist.is_file()
    assert r.ports == list(clean.pins) + ["sub!"]
    header = next(ln for ln in r.netlist.read_text().splitlines() if ln.upper().startswith(".SUBCKT"))
    assert header.split()[2:] == r.ports
    assert r.devices["sg13_lv_nmos L=0.13u G=A B=sub! SD=OUTA|VSS"] == (2, 2.0)
    assert r.devices["rppd OUTA VDD sub! w=0.5u l=4u"] == (1, 0.0)
    assert r.n_res > 10 and r.n_cap > 10
    assert 0.5e-15 < r.total_cap_f < 50e-15


@pytest.mark.layout
def test_pex_netlist_simulates(pex_clean, work):
    """The extracted subckt runs in ngspice on the kit models; both halves bias alike."""
    from zest_sizer.spice import Deck, runner

    deck = Deck("pexop", f"* extracted test cell op\n.include {pex_clean.netlist}\n"
                         "v1 vdd 0 {vdd}\nva a 0 0.6\nvb b 0 0.6\n"
                         f"xdut a b outa outb vdd 0 0 {pex_clean.subckt}\n.op\n")
    res = runner.run(deck, build_dir=work / "sim")
    outa, outb = float(res.trace("outa", "op")[0]), float(res.trace("outb", "op")[0])
    assert 0.3 < outa < 1.2 and abs(outa - outb) < 1e-3


@pytest.fixture(scope="module")
def lef_clean(clean, work):
    from zest_sizer.signoff.lef import write_lef
    return write_lef(clean.gds, clean.cell, work / "clean" / f"{clean.cell}.lef", run_dir=work / "clean" / "lef")


@pytest.mark.layout
def test_lef_checked(lef_clean, clean):
    r = lef_clean
    assert r.ok, r.problems
    assert set(r.macro.pins) == set(clean.pins)
    assert r.macro.pins["VDD"]["use"] == "POWER" and r.macro.pins["VSS"]["use"] == "GROUND"
    assert r.macro.pins["OUTA"]["layers"] == {"Metal2"} and r.macro.pins["A"]["layers"] == {"Metal1"}


@pytest.mark.layout
def test_lef_checker_catches_missing_pin_use_and_size(lef_clean, clean, work):
    from zest_sizer.signoff.lef import check_lef
    text = lef_clean.lef.read_text()
    start, end = text.index("  PIN OUTB"), text.index("END OUTB") + len("END OUTB\n")
    bad = work / "clean" / "bad.lef"
    bad.write_text((text[:start] + text[end:]).replace("USE POWER", "USE SIGNAL").replace("  SIZE ", "  SIZE 1", 1))
    problems, _ = check_lef(bad, clean.gds, clean.cell)
    assert any("OUTB missing" in p for p in problems), problems
    assert any("VDD has USE SIGNAL" in p for p in problems), problems
    assert any(p.startswith("SIZE") for p in problems), problems


@pytest.mark.layout
def test_png_rendered(clean, work):
    from zest_sizer.signoff.render import render_png
    png = render_png(clean.gds, work / "clean" / "cell.png", clean.cell, 600, 800)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 5000
