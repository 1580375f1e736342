"""The receiver front end (zest_sizer.layout.frontend): the LNA and the envelope detector in one top cell.

One session fixture builds the front end of the committed designs and signs it off once (layout, the kit's full
DRC deck, LVS with our finger check, KLayout-PEX with its device check), and builds the two planted faults from
the same generator, one knob each: the LNA-to-detector link opened (LVS) and a Metal4 spacing cut (DRC).  The
tests only read the facts.  Marked `sim` as well: the LNA design needs its bias current from ngspice.
"""

from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zest_sizer.spec import load_spec

pytestmark = [pytest.mark.layout, pytest.mark.sim]
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def designs():
    """(LNA, detector): the committed LNA knobs with their measured bias current, views/envdet/design.json."""
    from zest_sizer.layout import frontend as F

    return F.default_designs(ROOT)


@pytest.fixture(scope="session")
def fe(designs, tmp_path_factory):
    """{'nominal': sign-off facts, 'open_link': LVS of that fault, 'spacing_cut': DRC of that fault}.  The nominal
    sign-off (DRC and LVS side by side, then the two extraction runs) and the fault runs go side by side."""
    from zest_sizer.layout import frontend as F
    from zest_sizer.signoff.drc import run_drc
    from zest_sizer.signoff.lvs import run_lvs

    work = tmp_path_factory.mktemp("frontend")
    lna_d, env_d = designs

    def faults():
        f = {tag: F.write(lna_d, env_d, work / tag, F.Faults(**{tag: True})) for tag in ("open_link", "spacing_cut")}
        lvs = run_lvs(f["open_link"]["gds"], f["open_link"]["cdl"], F.CELL, work / "open_link" / "lvs")
        drc = run_drc(f["spacing_cut"]["gds"], F.CELL, work / "spacing_cut" / "drc", threads=1)
        return f, lvs, drc

    with ThreadPoolExecutor(2) as pool:
        jn = pool.submit(F.signoff_frontend, lna_d, env_d, work / "nominal", log=lambda *a: None)
        jf = pool.submit(faults)
        out = {"nominal": jn.result()}
        out["faults"], out["open_link"], out["spacing_cut"] = jf.result()
    return out


# ------------------------------------------------------------------ the nominal front end

def test_drc_clean_full_deck(fe):
    drc = fe["nominal"]["drc"]
    assert drc["violations"] == 0 and drc["by_rule"] == {}, drc
    assert set(drc["decks_run"]) == {"main", "antenna", "sg13g2_maximal"}


def test_lvs_match_with_fingers(fe, designs):
    lvs = fe["nominal"]["lvs"]
    assert lvs["match"] and lvs["fingers_match"] and lvs["problems"] == [], lvs["problems"]
    cdl = Path(fe["nominal"]["cdl"]).read_text()
    mos = [ln.split()[0][1:].upper() for ln in cdl.splitlines() if ln.startswith("M")]
    lna_d, env_d = designs
    # every MOS of both blocks was paired and its fingers counted: none is hidden in a black box
    n_lna = sum(1 for ln in cdl.split("* ---- envelope detector")[0].splitlines() if ln.startswith("M"))
    n_det = sum(1 for _, k, _, _ in env_d.elements() if k == "mos")
    assert len(mos) == n_lna + n_det and set(lvs["fingers"]) == set(mos)
    assert all(a == b for a, b in lvs["fingers"].values())
    assert lvs["fingers"]["MN1P"][0] == lna_d.mn[0].ng > 1
    assert lvs["fingers"]["D_MSQ1"] == [env_d.dev["msq"].ng] * 2


def test_lvs_netlist_reconciles_the_substrate(fe):
    """The LNA's sub! is VSS in the front end (the detector's plain taps tie the one substrate to VSS); the LNA's
    ptap1 devices stay in the netlist, between VSS and VSS, and its n-wells keep their ntap1 devices."""
    cdl = Path(fe["nominal"]["cdl"]).read_text()
    body = [ln for ln in cdl.splitlines() if ln[:1] in "MRC"]
    assert body and not any("sub!" in ln.split() for ln in body)
    assert "\n.SUBCKT frontend INP INN OUTP OUTN VDD VSS GLO\n" in cdl
    taps = [ln.split() for ln in cdl.splitlines() if re.match(r"^R\S+ \S+ \S+ (ptap1|ntap1) ", ln)]
    assert taps and all(w[1:4] == ["VSS", "VSS", "ptap1"] for w in taps if w[3] == "ptap1")
    assert {w[2] for w in taps if w[3] == "ntap1"} == {f"nw{k}{s}" for k in (1, 2, 3) for s in "pn"} | {"nw_bias"}
    # the LNA's outputs are the detector's inputs
    assert re.search(r"^Cd_cinp lna_outp d_gp cap_cmim ", cdl, re.M)
    assert re.search(r"^Cd_cinn lna_outn d_gn cap_cmim ", cdl, re.M)


def test_extraction_device_check(fe):
    pex = fe["nominal"]["pex"]
    assert pex["ok"] and pex["problems"] == [], pex["problems"]
    netlist = Path(pex["netlist"])
    assert netlist.is_file() and pex["ports"] == ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "GLO"]
    head = re.search(r"^\.SUBCKT frontend (.*)$", netlist.read_text(), re.M | re.I).group(1).split()
    assert [p.upper() for p in head] == pex["ports"]
    assert pex["n_res"] > 1000 and pex["n_cap"] > 1000 and pex["total_cap_fF"] > 100


def test_pins_and_layers(fe):
    """Each block pin once, as shape + label on the layer the kit's LVS reads, at the cell's edge; the blocks'
    own pins are gone."""
    import klayout.db as kdb

    from zest_sizer.layout import route

    f = fe["nominal"]
    ly = kdb.Layout()
    ly.read(f["gds"])
    top = ly.cell("frontend")
    pins = route.pins_of(top)
    want = {"INP": "Metal3", "INN": "Metal3", "OUTP": "Metal3", "OUTN": "Metal3", "GLO": "Metal2",
            "VDD": "TopMetal2", "VSS": "TopMetal2"}
    assert {k: v[0] for k, v in pins.items()} == want
    assert all(v[1] is not None for v in pins.values())
    labels = []              # every pin label in the whole hierarchy (x/25 of the metals)
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == route.LABEL_DT:
            labels += [it.shape().text.string for it in _shapes(top, li) if it.shape().is_text()]
    assert sorted(labels) == sorted(want)
    x0, y0, x1, y1 = (round(v * 1000) for v in f["bbox_um"])
    assert pins["INP"][1].left == x0 == pins["INN"][1].left
    # (the detector's VSS rails reach 200 nm past its pins' ends: the cell box is a metal edge)
    assert x1 - 200 <= pins["OUTP"][1].right == pins["OUTN"][1].right <= x1
    assert pins["GLO"][1].bottom == y0
    # the LNA's inputs mirror about its centre line, as do the links to the detector
    assert pins["INP"][1].center().y == -pins["INN"][1].center().y
    assert f["link_um"]["OUTP"] == f["link_um"]["OUTN"] < 50


def _shapes(cell, li):
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        yield it
        it.next()


def test_area_against_the_spec_row(fe):
    """The CI gate on the front end's layout: the area of the GDS bounding box of the top cell, read back from the
    file, held against frontend.area and the list of rows not yet met (specs/unmet.json, printed in the CI log)."""
    from conftest import gate
    from zest_sizer.layout import frontend as F

    f = fe["nominal"]
    bbox, area = F.gds_area_mm2(f["gds"])
    x0, y0, x1, y1 = bbox
    assert area == pytest.approx((x1 - x0) * (y1 - y0) * 1e-6) == pytest.approx(f["area_mm2"])
    assert f["lna_area_mm2"] + f["envdet_area_mm2"] < area            # the blocks fit in it, not overlapping
    print(f"front end {x1 - x0:.2f} x {y1 - y0:.2f} um = {area:.4f} mm2")
    rows = load_spec(ROOT / "specs" / "uwb_rx.toml").rows_for("frontend")
    gate("frontend", "layout", {"layout": {"frontend.area": area * 1e-6}}, rows,
         layout={"drc": {"violations": f["drc"]["violations"]}, "lvs": {"match": f["lvs"]["ok"]}, "area_mm2": area})


# ------------------------------------------------------------------ planted faults

def test_fault_open_link_caught_by_lvs(fe):
    r = fe["open_link"]
    assert not r.match and not r.ok, r.summary()
    assert any(p.startswith("net") and "LNA_OUTP" in p.upper() for p in r.problems), r.problems
    assert r.ng_match          # the devices are all there: only the link is open


def test_fault_spacing_cut_caught_by_drc(fe):
    r = fe["spacing_cut"]
    assert r.by_rule == {"M4.b": 1}, r.summary()       # exactly the cut, nothing else
    assert set(r.decks_run) == {"main", "antenna", "sg13g2_maximal"}


def test_issue_case_frontend_area(fe):
    """The independent check's case (c-frontend-area): with the detector drawn as one strip no cell holding both
    blocks could meet frontend.area.  The LNA is still the block it measured; the detector is folded, and the front
    end exists, is DRC/LVS clean and meets the row."""
    import json

    from conftest import case_dir

    case = json.loads((case_dir("c-frontend-area") / "case.json").read_text())
    lna_w, lna_h = case["measured"]["lna bbox (um)"]
    strip_w, strip_h = case["measured"]["envdet bbox (um)"]
    f = fe["nominal"]
    x0, y0, x1, y1 = f["lna_bbox_um"]
    assert (x1 - x0, y1 - y0) == pytest.approx((lna_w, lna_h), abs=1e-3)
    w, h = f["envdet_size_um"]
    assert w < strip_w / 3 and h <= lna_h and w * h * 1e-6 < strip_w * strip_h * 1e-6
    limit_mm2 = load_spec(ROOT / "specs" / "uwb_rx.toml").row("frontend.area").limit * 1e6
    assert strip_w * min(lna_w, lna_h) * 1e-6 > limit_mm2 > f["area_mm2"]      # the case's bound, and ours
    assert f["drc"]["violations"] == 0 and f["lvs"]["ok"]
