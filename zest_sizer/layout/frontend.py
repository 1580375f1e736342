"""The receiver front end: the LNA and the envelope detector in one top cell ``frontend`` (issue 13).

Floorplan (y up; LNA coordinates, its centre line at y = 0)::

    +---------------------+  +-----------------------------------------+
    |  LNA (layout/lna)   |  |  detector (layout/envdet), three bands:  |
    |  bias island on top |  |    top band     stages 4.. and the last  |  OUTP/OUTN pins at the right edge
    |                     |  |    middle band  stages 1..3 (mirrored)   |
    INP  ... OUTP -------+|  |                                          |
    |          GLO -+    ||  |    bottom band  squarer + bias           |
    INN  ... OUTN --|---+||  |    (INP/INN tracks at its left end, on   |
    |               |     |  |     the LNA's centre line)               |
    +---------------|-----+  +-----------------------------------------+
                   GLO pin at the bottom edge

* The two blocks come from their own generators (:func:`zest_sizer.layout.lna.build`,
  :func:`zest_sizer.layout.envdet.build`), are written to GDS as static cells and copied into this layout as one
  cell each (the LNA keeps its hierarchy, the detector is flat); their own pin shapes and labels are removed, the
  front end draws its own.  Everything else here is our own klayout.db routing: no device is added.
* The detector is placed with the centre of its INP/INN track pair on the LNA's centre line, 3 um right of the
  LNA: the LNA's output bars (Metal3) turn into two mirror-image Metal4 links, 43 um each, that end on the
  detector's input tracks (the LNA's OUTP above the centre line feeds the detector's INP above it).  GLO leaves
  the LNA's right edge on the centre line, between the two links, and runs down on Metal2 to the bottom edge.
* Supplies: the detector's TopMetal2 VDD strap (its left end) is joined to the LNA's right TopMetal2 VDD edge
  strap by TopMetal2 bars; its VSS strap by TopMetal1 bars from the LNA's TopMetal1 VSS strap (under the VDD
  edge strap), which land on the TopMetal1 pads of the detector's VSS stacks.  The VDD and VSS pins are the
  LNA's (left TopMetal2 edge strap, TopMetal2 centre bus).
* Substrate: the LNA's taps are ptap1/ntap1 devices (the kit's LVS extracts a ptap1 as a device between its
  tie net and the substrate, so the LNA's CDL puts NMOS bulks and rppd bodies on ``sub!``); the detector ties
  the substrate to VSS with plain taps (no device).  In one layout the substrate is one net, and the detector's
  plain taps make it VSS: the front end's CDL (:func:`frontend_cdl`) therefore writes the LNA's ``sub!`` as
  VSS (its ptap1 devices then sit between VSS and VSS, as the layout extracts them), and keeps the LNA's n-well
  nets (separate wells with their ntap1 devices) and the detector's bulks (VSS / VDD).  No rule is waived and
  no cell is a black box: every device of both blocks is compared.

Faults (layout only; the CDL stays nominal): ``open_link`` leaves a 1 um gap in the Metal4 link from the LNA's
OUTP to the detector's INP; ``spacing_cut`` puts a Metal4 pad 10 nm closer to that link than the Metal4 spacing
rule (M4.b, 210 nm) allows.
"""

from __future__ import annotations

import json
import threading
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import cells, route

CELL = "frontend"
PINS = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "GLO")
LINK = {"OUTP": "lna_outp", "OUTN": "lna_outn"}     # LNA output = detector input, inside the front end
DET_PREFIX = "d_"                                  # the detector's internal nets and device names
GAP_X = 3000            # LNA's right edge to the detector's cell box (nm)
LINK_X = 1600           # the Metal4 links, right of the LNA's edge
LINK_W = 600            # Metal4 link width
GLO_X = 450             # GLO's Metal2 drop, right of the LNA's edge
BAR_H = 4000            # supply bars (TopMetal2 VDD, TopMetal1 VSS): 4 um, below the 5 um 'wide metal' of TM1/TM2
BAR_PITCH = 20000       # ... at most this far apart where both straps run
M4_SPACE = 210          # kit M4.b
METAL_NUMS = (8, 10, 30, 50, 67, 126, 134)        # Metal1..TopMetal2 (their pin /2 and label /25 purposes)
# The kit's PCell code run in-process (pip klayout) is not safe to run from two threads at once (an LNA built beside
# another one got a wrong finger width): layout builds in this process take turns; the checks run in parallel.
_BUILD_LOCK = threading.Lock()


@dataclass
class Faults:
    """Layout-only faults of the front end (the CDL stays nominal)."""

    open_link: bool = False       # 1 um gap in the Metal4 link LNA OUTP -> detector INP
    spacing_cut: bool = False     # a Metal4 pad 10 nm below M4.b beside that link

    def tag(self) -> str:
        on = [k for k, v in asdict(self).items() if v]
        return "+".join(on) or "nominal"


@dataclass
class FrontEndLayout:
    layout: object
    top: object
    bbox_um: tuple          # (left, bottom, right, top), um
    area_mm2: float
    pins: dict              # name -> (layer, box)
    faults: Faults
    info: dict = field(default_factory=dict)


def _db():
    return cells.db()


def _strip_pins(cell) -> int:
    """Remove the pin shapes (x/2) and labels (x/25) of the metal layers from `cell` (not its children)."""
    ly = cell.layout()
    n = 0
    for num in METAL_NUMS:
        for dt in (route.PIN_DT, route.LABEL_DT):
            li = ly.find_layer(num, dt)
            if li is not None:
                n += cell.shapes(li).size()
                cell.shapes(li).clear()
    return n


def _copy_block(ly, gds: Path, src_name: str, new_name: str):
    """Copy cell `src_name` of `gds` (with its hierarchy) into `ly` as `new_name`; returns (cell, its pins)."""
    db = _db()
    src = db.Layout()
    src.read(str(gds))
    sc = src.cell(src_name)
    if sc is None:
        raise ValueError(f"{gds} has no cell {src_name}")
    pins = route.pins_of(sc)
    c = ly.create_cell(new_name)
    c.copy_tree(sc)
    _strip_pins(c)
    return c, pins


def _probe(cell, layer: str, box) -> list:
    """Merged shapes of `layer` in `cell` (hierarchy flattened) that touch `box`."""
    db = _db()
    reg = db.Region(cell.begin_shapes_rec(cells.layer(cell.layout(), layer))).merged()
    return [p.bbox() for p in reg.interacting(db.Region(box)).each()]


def build(lna_design, env_design, faults: Faults | None = None, name: str = CELL, work: Path | str | None = None
          ) -> FrontEndLayout:
    """Build the front end in memory.  The two blocks' GDS are written to `work` (default: a temp folder)."""
    import tempfile

    from . import envdet as EL
    from . import lna as LL

    faults = faults or Faults()
    db = _db()
    t0 = time.perf_counter()
    tmp = None
    if work is None:
        tmp = tempfile.TemporaryDirectory(prefix="zest_frontend_")
        work = tmp.name
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # ---- the blocks, from their own generators, as static cells
    lna = LL.build(lna_design)
    lna_gds = cells.write_gds(lna.layout, work / "lna.gds", lna.top)
    ely, etop, einfo = EL.build(env_design)
    env_gds = cells.write_gds(ely, work / "envdet.gds", etop)

    ly = cells.new_layout()
    ly.technology_name = "sg13g2"
    top = ly.create_cell(name)
    c_lna, lpins = _copy_block(ly, lna_gds, LL.CELL, f"{name}_lna")
    c_det, dpins = _copy_block(ly, env_gds, EL.CELL, f"{name}_envdet")
    if tmp is not None:
        tmp.cleanup()
    lb, dbb = c_lna.bbox(), c_det.bbox()
    xe = lb.right                                  # the LNA's right edge
    if lb.left != 0:
        raise ValueError(f"the LNA's cell box starts at x = {lb.left} nm, expected 0")
    if lpins["OUTP"][1].center().y != -lpins["OUTN"][1].center().y or lpins["GLO"][1].center().y != 0:
        raise ValueError("the LNA's OUTP/OUTN pins must mirror about its centre line (y = 0), where GLO is")
    # ---- placement: the detector's INP/INN pair centred on the LNA's centre line (y = 0), GAP_X to the right
    y_inp, y_inn = dpins["INP"][1].center().y, dpins["INN"][1].center().y
    if not y_inp > y_inn:
        raise ValueError("the detector's INP track must lie above its INN track (the LNA's OUTP is above OUTN)")
    if (y_inp + y_inn) % 2:
        raise ValueError("the detector's input tracks are not symmetric about a grid point")
    dy = -(y_inp + y_inn) // 2
    dx = xe + GAP_X - dbb.left
    t_det = db.Trans(dx, dy)
    top.insert(db.CellInstArray(c_lna.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(c_det.cell_index(), t_det))
    yi = {"OUTP": y_inp + dy, "OUTN": y_inn + dy}              # the detector's input tracks (global)
    x_det0 = dx + dpins["INP"][1].left                         # their left end (the detector's x_min)
    y_bot = min(lb.bottom, dbb.bottom + dy)

    # ---- the links: LNA OUTP/OUTN bars (Metal3) -> Metal4 -> the detector's INP/INN tracks (Metal3)
    xv = xe + LINK_X
    for net in ("OUTP", "OUTN"):
        ob = lpins[net][1]
        yo = ob.center().y
        route.rect(top, "Metal3", xe - 300, yo - 500, xv + 500, yo + 500)     # the LNA's 1 um bar, extended
        route.via(top, xv, yo, "Metal3", "Metal4", 2, 2)
        y0, y1 = sorted((yo, yi[net]))
        if faults.open_link and net == "OUTP":
            ym = (y0 + y1) // 2
            route.rect(top, "Metal4", xv - LINK_W // 2, y0, xv + LINK_W // 2, ym - 500)
            route.rect(top, "Metal4", xv - LINK_W // 2, ym + 500, xv + LINK_W // 2, y1)
        else:
            route.rect(top, "Metal4", xv - LINK_W // 2, y0, xv + LINK_W // 2, y1)
        route.via(top, xv, yi[net], "Metal3", "Metal4")
        route.rect(top, "Metal4", xv - 145, yi[net] - 260, xv + 145, yi[net] + 260)
        route.rect(top, "Metal3", xv - 145, yi[net] - 150, x_det0 + 300, yi[net] + 150)
    if faults.spacing_cut:
        yp = lpins["OUTP"][1].center().y // 2
        xs = xv + LINK_W // 2 + M4_SPACE - 10
        route.rect(top, "Metal4", xs, yp - 300, xs + 600, yp + 300)

    # ---- GLO: out of the LNA's right edge on the centre line, down on Metal2 to the bottom edge
    gb = lpins["GLO"][1]
    yg = gb.center().y
    xg = xe + GLO_X
    route.rect(top, "Metal3", xe - 300, yg - 150, xg + 145, yg + 150)
    route.via(top, xg, yg, "Metal2", "Metal3")
    route.rect(top, "Metal2", xg - 150, y_bot, xg + 150, yg + 150)

    # ---- supplies
    # the LNA's right TopMetal2 VDD strap and the TopMetal1 VSS strap under it
    x_vdd = xe - LL.MARGIN - LL.EDGE_W // 2
    vdd_l = _probe(c_lna, "TopMetal2", db.Box(x_vdd - 50, lb.bottom, x_vdd + 50, lb.top))
    vss_l = _probe(c_lna, "TopMetal1", db.Box(x_vdd - 50, lb.bottom, x_vdd + 50, lb.top))
    if not vdd_l or not vss_l:
        raise ValueError("no TopMetal2 VDD / TopMetal1 VSS strap at the LNA's right edge")
    vdd_span = (min(b.bottom for b in vdd_l), max(b.top for b in vdd_l))
    vss_span = (min(b.bottom for b in vss_l), max(b.top for b in vss_l))
    # the detector's straps and the y of its supply stacks (one per band and net)
    sx_vdd = (dx + EL.STRAP_VDD[0], dx + EL.STRAP_VDD[1])
    sx_vss = (dx + EL.STRAP_VSS[0], dx + EL.STRAP_VSS[1])
    stacks = {"VDD": [], "VSS": []}
    for net, (s0, s1) in (("VDD", sx_vdd), ("VSS", sx_vss)):
        xs = (s0 + s1) // 2
        for b in _probe(c_det, "TopMetal1", db.Box(xs - dx - 50, dbb.bottom, xs - dx + 50, dbb.top)):
            stacks[net].append(b.center().y + dy)
    # bars at every stack of the detector beside the LNA's strap, and between them every BAR_PITCH where the
    # detector's strap runs (a VSS bar there gets its own TopVia2 array up to the strap; VSS bars keep clear of the
    # TopMetal1 pads of the detector's VDD stacks, which they pass under)
    bars = {}
    strap_span = {n: (min(stacks[n]) - EL.STRAP_END, max(stacks[n]) + EL.STRAP_END) for n in stacks}
    for net, span, x_from, x_to, layer in (("VDD", vdd_span, xe - LL.MARGIN - LL.EDGE_W + 1000, sx_vdd[1],
                                            "TopMetal2"),
                                           ("VSS", vss_span, x_vdd - 1000, (sx_vss[0] + sx_vss[1]) // 2 + 500,
                                            "TopMetal1")):
        at_stack = [y for y in stacks[net] if span[0] + BAR_H <= y <= span[1] - BAR_H]
        lo = max(span[0] + BAR_H, strap_span[net][0] + BAR_H // 2)
        hi = min(span[1] - BAR_H, strap_span[net][1] - BAR_H // 2)
        if not at_stack:
            raise ValueError(f"no {net} stack of the detector lies beside the LNA's {layer} strap {span}")
        ys = list(at_stack)
        for y in range(lo, hi + 1, BAR_PITCH):
            y = y // 5 * 5
            if all(abs(y - v) >= BAR_PITCH // 2 for v in ys) and \
                    (net == "VDD" or all(abs(y - v) >= BAR_H // 2 + 4000 for v in stacks["VDD"])):
                ys.append(y)
        for y in sorted(ys):
            route.rect(top, layer, x_from, y - BAR_H // 2, x_to, y + BAR_H // 2)
            if net == "VSS" and y not in at_stack:
                cells_via = cells.pcell(ly, "via_stack", b_layer="TopMetal1", t_layer="TopMetal2", vn_columns=1,
                                        vn_rows=1, vt1_columns=1, vt1_rows=1, vt2_columns=2, vt2_rows=1)
                top.insert(db.CellInstArray(cells_via.cell_index(), db.Trans((sx_vss[0] + sx_vss[1]) // 2, y)))
        bars[net] = sorted(ys)

    # ---- pins: INP/INN/GLO/VDD/VSS where the LNA has them (GLO at the bottom edge), OUTP/OUTN the detector's
    pins = {}
    for net in ("INP", "INN", "VDD", "VSS"):
        layer, b = lpins[net]
        pins[net] = (layer, route.pin(top, layer, b, net))
    for net in ("OUTP", "OUTN"):
        layer, b = dpins[net]
        pins[net] = (layer, route.pin(top, layer, b.moved(db.Vector(dx, dy)), net))
    pins["GLO"] = ("Metal2", route.pin(top, "Metal2", route.box(xg - 150, y_bot, xg + 150, y_bot + 1000), "GLO"))

    bb = top.dbbox()
    area = bb.width() * bb.height() * 1e-6
    info = {"lna_bbox_um": [lb.left / 1e3, lb.bottom / 1e3, lb.right / 1e3, lb.top / 1e3],
            "envdet_bbox_um": [(dbb.left + dx) / 1e3, (dbb.bottom + dy) / 1e3, (dbb.right + dx) / 1e3,
                               (dbb.top + dy) / 1e3],
            "envdet_size_um": [einfo.width_um, einfo.height_um], "envdet_area_mm2": einfo.area_mm2,
            "lna_area_mm2": lna.area_mm2, "detector_offset_nm": [dx, dy],
            "link_um": {net: abs(lpins[net][1].center().y - yi[net]) / 1e3 for net in ("OUTP", "OUTN")},
            "supply_bars_y_um": {k: [y / 1e3 for y in v] for k, v in bars.items()},
            "t_build_s": round(time.perf_counter() - t0, 2)}
    return FrontEndLayout(ly, top, (bb.left, bb.bottom, bb.right, bb.top), area, pins, faults, info)


# --------------------------------------------------------------------------- the LVS netlist

def _element_lines(cdl_text: str) -> list[str]:
    """The element lines of the first subckt of a CDL text ('+' continuations joined)."""
    from ..signoff import spice_lines

    out, inside = [], False
    for ln in spice_lines(cdl_text):
        head = ln.split()[0].upper()
        if head == ".SUBCKT":
            inside = True
            continue
        if head == ".ENDS":
            break
        if inside:
            out.append(ln)
    return out


def _rename(line: str, nets: dict, prefix: str = "") -> str:
    """One element line with its nets mapped by `nets` (others: prefix + name) and its name prefixed."""
    w = line.split()
    plain = [i for i, t in enumerate(w) if "=" not in t]
    model_i = plain[-1]
    out = [w[0][0] + prefix + w[0][1:]]
    for i in range(1, len(w)):
        t = w[i]
        if i < model_i and "=" not in t:
            t = nets.get(t, prefix + t if prefix else t)
        out.append(t)
    return " ".join(out)


def frontend_cdl(lna_design, env_design, name: str = CELL) -> str:
    """The front end's LVS netlist: the LNA's (layout.lna.lvs_cdl) and the detector's (layout.envdet.cdl_for)
    element lines in one flat subckt.  The LNA's OUTP/OUTN and the detector's INP/INN are the nets lna_outp /
    lna_outn; the detector's internal nets and device names get the prefix 'd_'; the LNA's sub! is VSS (see the
    module docstring: the detector's plain taps tie the one substrate to VSS)."""
    from . import envdet as EL
    from . import lna as LL

    lna_nets = {"OUTP": LINK["OUTP"], "OUTN": LINK["OUTN"], "sub!": "VSS"}
    det_nets = {"INP": LINK["OUTP"], "INN": LINK["OUTN"], "OUTP": "OUTP", "OUTN": "OUTN", "VDD": "VDD", "VSS": "VSS"}
    lna = [_rename(ln, lna_nets) for ln in _element_lines(LL.lvs_cdl(lna_design))]
    det = [_rename(ln, det_nets, DET_PREFIX) for ln in _element_lines(EL.cdl_for(env_design))]
    head = ["* receiver front end (zest-sizer): LNA + envelope detector, LVS view for the kit's KLayout LVS",
            "* LNA lines from layout.lna.lvs_cdl with sub! -> VSS (the detector's plain taps tie the substrate to "
            "VSS); detector lines from layout.envdet.cdl_for, internal nets and names prefixed d_",
            f"* LNA OUTP/OUTN = detector INP/INN: {LINK['OUTP']} / {LINK['OUTN']}",
            f".SUBCKT {name} {' '.join(PINS)}"]
    return "\n".join(head + ["* ---- LNA"] + lna + ["* ---- envelope detector"] + det + [f".ENDS {name}", ""])


# --------------------------------------------------------------------------- files and sign-off

def write(lna_design, env_design, out_dir: Path | str, faults: Faults | None = None, name: str = CELL,
          png: bool = False) -> dict:
    """Write <out_dir>/<name>.gds and the nominal LVS netlist <name>.cdl (and a PNG); returns the facts."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    from ..fileio import atomic_write_text

    with _BUILD_LOCK:        # (frontend_cdl builds the LNA too: layout.lna.drawn_taps)
        fe = build(lna_design, env_design, faults, name, work=out / "blocks")
        gds = cells.write_gds(fe.layout, out / f"{name}.gds", fe.top)
        cdl = atomic_write_text(out / f"{name}.cdl", frontend_cdl(lna_design, env_design, name))
    facts = {"cell": name, "gds": str(gds), "cdl": str(cdl), "faults": asdict(fe.faults),
             "bbox_um": list(fe.bbox_um), "width_um": fe.bbox_um[2] - fe.bbox_um[0],
             "height_um": fe.bbox_um[3] - fe.bbox_um[1], "area_mm2": fe.area_mm2,
             "pins": {k: [v[0], [b / 1e3 for b in (v[1].left, v[1].bottom, v[1].right, v[1].top)]]
                      for k, v in fe.pins.items()}, **fe.info}
    if png:
        from ..signoff.render import render_png

        facts["png"] = str(render_png(gds, out / f"{name}.png", name, 1800, 900))
    facts["t_layout_s"] = round(time.perf_counter() - t0, 2)
    return facts


def gds_area_mm2(gds: Path | str, cell: str = CELL) -> tuple[tuple, float]:
    """(bbox in um, area in mm2) of `cell`, read back from the GDS file."""
    from ..signoff.lef import gds_facts

    (x0, y0, x1, y1), _ = gds_facts(gds, cell)
    return (x0, y0, x1, y1), (x1 - x0) * (y1 - y0) * 1e-6


def signoff_frontend(lna_design, env_design, out_dir: Path | str, *, extract: bool = True, faults: Faults | None = None,
                     drc: bool = True, lvs: bool = True, png: bool = True, name: str = CELL, log=print) -> dict:
    """Layout, the kit's full DRC deck (single-threaded, as the LNA's), LVS with our finger check, and (extract,
    only when DRC and LVS pass) KLayout-PEX with its device check, a PNG.  DRC and LVS run side by side.
    Returns the facts (also written to <out_dir>/<name>_signoff.json); times in 'times' (s)."""
    from concurrent.futures import ThreadPoolExecutor

    from ..signoff.drc import run_drc
    from ..signoff.lvs import run_lvs

    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in (out / f"{name}_pex.spice", out / f"{name}_signoff.json"):
        if stale.exists():
            stale.unlink()      # never leave an older extraction or verdict beside a new layout
    times = {}
    f = write(lna_design, env_design, out, faults, name, png=False)
    times["layout"] = f["t_layout_s"]
    gds, cdl = Path(f["gds"]), Path(f["cdl"])
    bbox, area = gds_area_mm2(gds, name)
    f.update(bbox_um=list(bbox), area_mm2=area, times=times)
    log(f"{name} layout ({(faults or Faults()).tag()}): {bbox[2] - bbox[0]:.2f} x {bbox[3] - bbox[1]:.2f} um = "
        f"{area:.4f} mm2 in {times['layout']:.1f} s")
    with ThreadPoolExecutor(2) as pool:
        jd = pool.submit(run_drc, gds, name, out / "drc", threads=1) if drc else None
        jl = pool.submit(run_lvs, gds, cdl, name, out / "lvs", pins=PINS) if lvs else None
        rd = jd.result() if jd else None
        rl = jl.result() if jl else None
    ok = True
    if rd is not None:
        times["drc"] = round(rd.elapsed, 1)
        log(f"{name} DRC: {rd.summary()} ({rd.elapsed:.0f} s)")
        f["drc"] = {"violations": rd.violations, "by_rule": rd.by_rule, "deck": rd.deck,
                    "decks_run": list(rd.decks_run), "lyrdb": str(rd.lyrdb)}
        ok = ok and rd.clean
    if rl is not None:
        times["lvs"] = round(rl.elapsed, 1)
        log(f"{name} LVS: {rl.summary()} ({rl.elapsed:.0f} s)")
        f["lvs"] = {"match": rl.match, "fingers_match": rl.ng_match, "ok": rl.ok, "problems": rl.problems[:40],
                    "fingers": {k: list(v) for k, v in rl.fingers.items()}, "lvsdb": str(rl.lvsdb)}
        ok = ok and rl.ok
    f["pex"] = {"netlist": None, "ok": False, "problems": ["not run"]}
    if extract and drc and lvs and ok:
        from ..signoff.pex_split import run_pex_split

        # the substrate is VSS here (the detector's plain taps): no sub! port
        pex = run_pex_split(gds, PINS, name, out, schematic=cdl, run_dir=out / "pex_run", threads=2,
                            substrate=False)
        times["pex"] = round(pex.elapsed, 1)
        log(f"{name} KLayout-PEX: {pex.n_res} R, {pex.n_cap} C ({pex.total_cap_f * 1e15:.0f} fF), device check "
            + ("ok" if pex.ok else "; ".join(pex.problems[:5])) + f" ({pex.elapsed:.0f} s)")
        f["pex"] = {"netlist": str(pex.netlist) if pex.ok else None, "ok": pex.ok, "problems": pex.problems[:20],
                    "ports": pex.ports, "n_res": pex.n_res, "n_cap": pex.n_cap,
                    "total_cap_fF": pex.total_cap_f * 1e15, "devices": len(pex.devices)}
        ok = ok and pex.ok
    elif extract:
        f["pex"]["problems"] = ["not run: DRC or LVS did not pass"]
    if png:
        from ..signoff.render import render_png

        t = time.perf_counter()
        f["png"] = str(render_png(gds, out / f"{name}.png", name, 1800, 900))
        times["png"] = round(time.perf_counter() - t, 1)
    f["ok"] = ok
    (out / f"{name}_signoff.json").write_text(json.dumps(f, indent=2, default=str))
    return f


def default_designs(root: Path | str | None = None):
    """(LNA design, detector design) of the front end: the LNA from the committed knobs
    (tests/cases/lna_default_knobs.json) and its bias current measured in ngspice, the detector from the committed
    views/envdet/design.json."""
    from ..benches import lna as BL
    from ..blocks import envdet as E
    from ..blocks import lna as L

    root = Path(root) if root else Path(__file__).resolve().parents[2]
    k = L.Knobs(**json.loads((root / "tests" / "cases" / "lna_default_knobs.json").read_text())["knobs"])
    return L.build(k, BL.measure_bias_i0(k.kc, k.kv)), E.EnvDetDesign.load(root / "views" / "envdet" / "design.json")


def main(argv=None) -> int:
    """`python -m zest_sizer.layout.frontend [--out DIR] [--no-extract]`: the front end of the committed designs,
    its DRC, LVS and extraction; exit 1 unless all pass."""
    import argparse

    from ..paths import build_root

    ap = argparse.ArgumentParser(prog="python -m zest_sizer.layout.frontend", description=main.__doc__)
    ap.add_argument("--out", default=None, help="output folder (default <build>/frontend)")
    ap.add_argument("--no-extract", action="store_true")
    a = ap.parse_args(argv)
    lna_d, env_d = default_designs()
    f = signoff_frontend(lna_d, env_d, Path(a.out) if a.out else build_root() / "frontend", extract=not a.no_extract)
    print(f"frontend: {f['area_mm2']:.4f} mm2, {'PASS' if f['ok'] else 'FAIL'}; times {f['times']}")
    return 0 if f["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
