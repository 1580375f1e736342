"""The LNA layout (zest_sizer.layout.lna): full-deck DRC 0, LVS match with the finger check, LEF, and
each planted layout fault caught by the checker named for it.

One session fixture builds the nominal layout and the faulty variants from the same generator
(one knob each) and runs all DRC/LVS jobs two at a time; the tests only read the verdicts.
The LVS netlist is always the nominal schematic (layout.lna.lvs_cdl), whatever the layout fault.
"""

from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

pytestmark = pytest.mark.layout


@pytest.fixture(scope="session")
def design():
    """The signed-off design: the committed sizing result (tests/cases/lna_default_knobs.json)."""
    import json
    from zest_sizer.benches import lna as B
    from zest_sizer.blocks import lna as L

    knobs = Path(__file__).parent / "cases" / "lna_default_knobs.json"
    k = L.Knobs(**json.loads(knobs.read_text())["knobs"])
    return L.build(k, B.measure_bias_i0(k.kc, k.kv))


@pytest.fixture(scope="session")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("lna_layout")


FAULTS = {
    "width_quarter": dict(devices={"mn1_scale": 0.25}),   # the stage-1 NMOS
    "rf_half": dict(devices={"rf_scale": 0.5}),
    "open": dict(open_net="o2p"),
    "short": dict(short_nets=("o2p", "o2n")),
    "spacing_cut": dict(spacing_cut=True),
}


@pytest.fixture(scope="session")
def files(design, work):
    from zest_sizer.layout import lna as LL

    out = {"nominal": LL.write(design, work / "nominal", png=True, verbose=False)}
    for tag, knobs in FAULTS.items():
        out[tag] = LL.write(design, work / tag, LL.Faults(**knobs), png=False, verbose=False)
    return out


@pytest.fixture(scope="session")
def runs(design, files, work):
    """Every DRC and LVS run of this file, two at a time (DRC single-threaded: see run_drc)."""
    from zest_sizer.layout import lna as LL
    from zest_sizer.signoff.drc import run_drc
    from zest_sizer.signoff.lvs import run_lvs

    quarter_cdl = work / "width_quarter" / "lna_quarter.cdl"
    quarter_cdl.write_text(LL.lvs_cdl(design, {"mn1_scale": 0.25}))
    jobs = {
        "drc_nominal": lambda: run_drc(files["nominal"].gds, "lna", work / "nominal" / "drc", threads=1),
        "drc_spacing_cut": lambda: run_drc(files["spacing_cut"].gds, "lna", work / "spacing_cut" / "drc", threads=1),
        "lvs_quarter_vs_quarter": lambda: run_lvs(files["width_quarter"].gds, quarter_cdl, "lna",
                                                  work / "width_quarter" / "lvs_q"),
    }
    for tag in ("nominal", "width_quarter", "rf_half", "open", "short"):
        jobs[f"lvs_{tag}"] = (lambda f, t: lambda: run_lvs(f.gds, f.cdl, "lna", work / t / "lvs"))(files[tag], tag)
    # the nominal layout against each damaged LVS netlist of the checker case c-lvs-damage
    nominal_cdl = files["nominal"].cdl.read_text()
    for c in _lvs_damage_case()["cases"]:
        cdl = work / "lvs_damage" / c["id"] / "lna.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text(damaged_cdl(nominal_cdl, c["edit"]))
        jobs[f"lvs_damage_{c['id']}"] = (lambda g, t: lambda: run_lvs(files["nominal"].gds, g, "lna",
                                                                      work / "lvs_damage" / t / "lvs"))(cdl, c["id"])
    with ThreadPoolExecutor(2) as pool:
        futs = {k: pool.submit(job) for k, job in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


SWAP_EDIT = re.compile(r"exchange (?:the port names )?(\w+) and (\w+)")   # the case's port-exchange edit


def _lvs_damage_case() -> dict:
    import json

    from conftest import case_dir

    return json.loads((case_dir("c-lvs-damage") / "case.json").read_text())


def damaged_cdl(text: str, edit: str) -> str:
    """The LVS netlist `text` after one text edit as the case words it: 'exchange A and B' (the port names in
    the .SUBCKT line only), '(Mdev): w=X -> w=Y' (one parameter of one element line), or 'none'.  An edit that
    finds nothing to change is an error, never a silent nominal run."""
    if edit.strip() == "none":
        return text
    lines = text.splitlines(keepends=True)
    swap = SWAP_EDIT.search(edit)
    size = re.search(r"\((\w+)\): (\w+)=(\S+) -> \2=(\S+)", edit)
    if swap:
        from conftest import swap_subckt_ports
        from zest_sizer.signoff.lvs import subckt_ports

        assert set(swap.groups()) <= set(subckt_ports(text, "lna") or ()), (swap.groups(), edit)
        out = swap_subckt_ports(text, "lna", *swap.groups())
    elif size:
        dev, key, old, new = size.groups()
        hit = [i for i, ln in enumerate(lines) if ln.split()[:1] == [dev]]
        assert len(hit) == 1, (dev, hit)
        assert lines[hit[0]].count(f" {key}={old}") == 1, (edit, lines[hit[0]])
        lines[hit[0]] = lines[hit[0]].replace(f" {key}={old}", f" {key}={new}")
        out = "".join(lines)
    else:
        raise AssertionError(f"edit not understood: {edit}")
    assert out != text, edit
    return out


# ------------------------------------------------------------------ the nominal layout

def test_layout_facts(design, files):
    """Pins, area, mirror symmetry, taps and the LVS netlist's bulks, from the nominal build."""
    from zest_sizer.blocks import lna as L
    from zest_sizer.layout import lna as LL, route

    f = files["nominal"]
    lay = f.layout
    assert f.gds.is_file() and f.png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    pins = route.pins_of(lay.top)
    assert set(pins) == set(L.PINS)
    for name, layer in (("INP", "Metal3"), ("INN", "Metal3"), ("OUTP", "Metal3"), ("OUTN", "Metal3"),
                        ("GLO", "Metal3"), ("VDD", "TopMetal2"), ("VSS", "TopMetal2")):
        assert pins[name][0] == layer and pins[name][1] is not None, (name, pins[name])
    x0, y0, x1, y1 = lay.bbox_um
    assert 0 < lay.area_mm2 < 0.1 and lay.area_mm2 == pytest.approx((x1 - x0) * (y1 - y0) * 1e-6)
    # inputs at the left edge, outputs at the right edge; the n pins mirror the p pins
    ip, inn, op, on = (pins[n][1] for n in ("INP", "INN", "OUTP", "OUTN"))
    assert ip.left == round(x0 * 1000) and op.right == round(x1 * 1000)
    axis2 = ip.center().y + inn.center().y
    assert op.center().y + on.center().y == axis2 and ip.left == inn.left and op.right == on.right
    # the two halves are one cell, placed once as is and once mirrored about the same axis
    insts = [i for i in lay.top.each_inst() if i.cell.name == "lna_half"]
    assert len(insts) == 2 and sorted(i.trans.is_mirror() for i in insts) == [False, True]
    # every device is a kit PCell instance (no device drawn by hand)
    ly = lay.layout
    kit = {c.name.split("$")[0] for c in ly.each_cell() if c.is_library_cell() or c.is_pcell_variant()}
    assert {"nmos", "pmos", "rppd", "cmim", "ptap1", "ntap1", "via_stack"} <= kit
    # taps: the CDL lists exactly the strips the layout draws
    taps = L.taps(design)
    assert [(t[3].kind, round(t[3].w * 1e9), round(t[3].l * 1e9)) for t in taps] == \
        [(s.kind, s.w, s.l) for _, s in lay.taps]
    cdl = f.cdl.read_text()
    wells = {ln.split()[2] for ln in cdl.splitlines() if re.match(r"^R\S+ VDD \S+ ntap1 ", ln)}
    # one n-well per stage PMOS and half, and the bias island's
    assert wells == {f"nw{k}{s}" for k in (1, 2, 3) for s in "pn"} | {"nw_bias"}
    for ln in cdl.splitlines():
        w = ln.split()
        if ln.startswith("M") and "sg13_lv_nmos" in ln:
            assert w[4] == "sub!", ln
        elif ln.startswith("M") and "sg13_lv_pmos" in ln:
            assert w[4] in wells, ln
        elif ln.startswith("R") and " rppd " in ln:
            assert w[3] == "sub!", ln
    # the LVS view differs from render() only in the bulks and the size precision
    plain = L.render(design, "cdl")
    assert len(plain.splitlines()) == len(cdl.splitlines())
    assert re.search(r"^Mmn1p o1p INP VSS sub! sg13_lv_nmos ", cdl, re.M)


def test_nominal_drc_clean_and_lvs_match(runs, files):
    drc = runs["drc_nominal"]
    assert drc.violations == 0 and drc.by_rule == {}, drc.summary()
    assert set(drc.decks_run) == {"main", "antenna", "sg13g2_maximal"}
    lvs = runs["lvs_nominal"]
    assert lvs.match and lvs.ng_match and lvs.ok and lvs.problems == [], lvs.summary()
    n_mos = sum(1 for ln in files["nominal"].cdl.read_text().splitlines() if ln.startswith("M"))
    assert len(lvs.fingers) == n_mos and all(a == b for a, b in lvs.fingers.values())
    assert lvs.fingers["MN1P"] == lvs.fingers["MN1N"] and lvs.fingers["MN1P"][0] > 1


def test_lef_pins_use_and_size(files, work):
    from zest_sizer.blocks import lna as L
    from zest_sizer.layout import lna as LL

    f = files["nominal"]
    r = LL.write_lef(f.gds, work / "nominal" / "lna.lef")
    assert r.ok, r.problems
    mac = r.macro
    assert set(mac.pins) == set(L.PINS)
    assert mac.pins["VDD"]["use"] == "POWER" and mac.pins["VSS"]["use"] == "GROUND"
    for n in ("INP", "INN", "OUTP", "OUTN", "GLO"):
        assert mac.pins[n]["layers"] == {"Metal3"}, (n, mac.pins[n])
    assert mac.pins["VDD"]["layers"] == {"TopMetal2"} and mac.pins["VSS"]["layers"] == {"TopMetal2"}
    x0, y0, x1, y1 = f.layout.bbox_um
    assert mac.size == pytest.approx((x1 - x0, y1 - y0), abs=0.005)


# ------------------------------------------------------------------ planted faults

def test_fault_spacing_cut_caught_by_drc(runs):
    r = runs["drc_spacing_cut"]
    assert r.by_rule == {"M3.b": 1}, r.summary()     # exactly the cut, nothing else
    assert "M3.b" in r.summary()


def test_fault_width_quarter_caught_by_lvs(runs, design):
    r = runs["lvs_width_quarter"]
    assert not r.match and not r.ok, r.summary()
    from zest_sizer.blocks import lna as L
    quarter = L.Mos.make("nmos", design.mn[0].w * 0.25)
    sizes = [re.match(r"device size MN1P: W layout ([\d.]+) / schematic ([\d.]+) um", p) for p in r.problems]
    got = [(float(m.group(1)), float(m.group(2))) for m in sizes if m]
    assert got == [pytest.approx((quarter.w * 1e6, design.mn[0].w * 1e6), abs=1e-6)], r.problems
    assert not r.ng_match and r.fingers["MN1P"] == (design.mn[0].ng, quarter.ng)
    # the same layout against a schematic with the quarter width matches: the width was the fault
    q = runs["lvs_quarter_vs_quarter"]
    assert q.ok, q.summary()


def test_fault_rf1_half_caught_by_lvs(runs):
    r = runs["lvs_rf_half"]
    assert not r.match, r.summary()
    assert any(p.startswith("device size RF1P: l layout") for p in r.problems), r.problems
    assert r.ng_match      # the finger check has nothing to say about a resistor


def test_fault_open_caught_by_lvs(runs):
    r = runs["lvs_open"]
    assert not r.match, r.summary()
    assert any(p.startswith("net") and "O2P" in p for p in r.problems), r.problems


def test_fault_short_caught_by_lvs(runs):
    r = runs["lvs_short"]
    assert not r.match, r.summary()
    assert any(p.startswith("net") and ("O2N" in p or "O2P" in p) for p in r.problems), r.problems


def test_lvs_fails_on_each_damaged_netlist(runs):
    """c-lvs-damage: the nominal layout against its LVS netlist damaged by one edit - two ports exchanged in the
    subcircuit line only (the kit pairs pins by name, our port check holds the order), one W or L just past
    the setup's tolerance - fails LVS each time and names what differs; undamaged, it matches."""
    for c in _lvs_damage_case()["cases"]:
        r = runs[f"lvs_damage_{c['id']}"]
        assert c["expected"] in ("LVS fails", "LVS match"), c["expected"]
        if c["expected"] == "LVS match":
            assert r.ok and r.problems == [], (c["id"], r.summary())
            continue
        assert not r.match and not r.ok, (c["id"], r.summary())
        swap = SWAP_EDIT.search(c["edit"])
        if swap:
            assert not r.ports_match and r.kit_match, (c["id"], r.summary())     # the kit alone lets it pass
            assert all(p in r.problems[0] for p in swap.groups()), (c["id"], r.problems[0])
        else:
            dev = re.search(r"\((\w)(\w+)\)", c["edit"]).group(2).upper()
            assert not r.kit_match and any(dev in p for p in r.problems), (c["id"], r.problems)


# ------------------------------------------------------------------ extraction

@pytest.fixture(scope="session")
def pex(files, work):
    from zest_sizer.blocks import lna as L
    from zest_sizer.signoff.pex_split import run_pex_split

    f = files["nominal"]
    return run_pex_split(f.gds, L.PINS, "lna", work / "nominal", schematic=f.cdl, run_dir=work / "nominal" / "pex")


@pytest.fixture(scope="session")
def reduced(pex, work) -> Path:
    """The extracted netlist reduced for simulation, as `zest-sizer signoff lna --view extracted` simulates it."""
    from zest_sizer.signoff.reduce import reduce_netlist

    assert pex.ok, pex.problems
    path = work / "nominal" / "lna_pex_reduced.spice"
    red = reduce_netlist(pex.netlist, path)
    assert red.resistors_out < red.resistors_in
    return path


def test_extraction_keeps_every_device_and_pin(design, pex, reduced, work):
    """KLayout-PEX of the nominal layout: its devices match the LVS netlist finger by finger, the subckt
    has the block pins plus the substrate, every signal net got capacitance, and the reduced netlist the
    benches simulate keeps the same devices and pins."""
    from zest_sizer.blocks import lna as L
    from zest_sizer.layout.lna_flow import write_parasitics

    assert pex.ok, pex.problems
    assert [p.upper() for p in pex.ports] == [*L.PINS, "SUB!"]
    assert pex.n_res > 1000 and pex.n_cap > 100
    import json
    caps = json.loads(write_parasitics(pex, work / "nominal" / "parasitics.json").read_text())["net_capacitance_f"]
    for net in ("INP", "INN", "OUTP", "OUTN", "o1p", "o1n", "o2p", "o2n"):
        assert 1e-15 < caps[net] < 200e-15, (net, caps.get(net))
    dev = lambda text: sorted(ln.split()[-1] if "=" not in ln.split()[-1] else  # noqa: E731
                              [w for w in ln.split() if "=" not in w][-1] for ln in text.splitlines() if ln[:1] == "X")
    assert dev(pex.netlist.read_text()) == dev(reduced.read_text())


@pytest.mark.sim
def test_extracted_devices_simulate_like_the_schematic(design, pex, work):
    """The extracted netlist with its wiring stripped (resistors shorted, capacitors removed, ties ideal) must
    give the schematic's figures at typical: extraction, finger regrouping (kit_form) and the tie model changed
    nothing but the wiring. With kpex's one-finger devices as written, gain fell 2.3 dB here."""
    from zest_sizer import pdk
    from zest_sizer.benches import lna as B
    from zest_sizer.blocks import lna as L
    from zest_sizer.signoff.kit_form import devices_only

    text = pex.netlist.read_text()
    assert "ng=" in text and " R=" in text          # the kit form was applied
    bare = work / "nominal" / "lna_devices_only.spice"
    bare.write_text(devices_only(text))
    spec = L.LnaSpec.from_file()
    sch, ext = (B.run(dut, spec, [pdk.TYPICAL], build_dir=work / "bench", tag=tag, workers=1)[0].rows
                for dut, tag in ((B.Dut.schematic(design), "_sch"), (B.Dut.extracted(bare), "_bare")))
    for row in ("lna.gain", "lna.ripple", "lna.s11", "lna.nf", "lna.lowgain_drop"):
        assert ext[row] == pytest.approx(sch[row], abs=0.05), (row, sch[row], ext[row])
    assert ext["lna.idd"] == pytest.approx(sch["lna.idd"], rel=2e-3)


@pytest.mark.sim
def test_extracted_view_at_ci_corners(reduced, runs, files, work):
    """The CI gate on the extracted view: the benches on this very layout's reduced KLayout-PEX netlist at the CI
    corners, every row held against the spec table and the list of rows not yet met (specs/unmet.json, printed
    in the CI log), and the committed datasheet and report show these figures, the area and the DRC/LVS
    verdicts."""
    from conftest import gate
    from zest_sizer.benches import lna as B
    from zest_sizer.blocks import lna as L
    from zest_sizer.spec import load_spec

    root = Path(__file__).resolve().parents[1]
    spec = L.LnaSpec.from_file()
    # (no step transient: it is not a spec row, and on the extracted netlist it costs more than the other benches
    # together; the 81-corner sign-off runs it)
    res = B.run(B.Dut.extracted(reduced), spec, B.ci_corners(), build_dir=work / "bench", tag="_gate")
    drc, lvs = runs["drc_nominal"], runs["lvs_nominal"]
    layout = {"drc": {"violations": drc.violations, "deck": drc.deck}, "lvs": {"match": lvs.ok},
              "area_mm2": round(files["nominal"].area_mm2, 5)}
    gate("lna", "extracted", B.measurements(res), load_spec(root / "specs" / "uwb_rx.toml").rows_for("lna"),
         docs=[root / "docs" / "datasheet" / "lna.md", root / "docs" / "lna.md"], layout=layout,
         extra={"stability": B.stability(res)})
