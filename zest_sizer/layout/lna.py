"""Layout of the 3-stage differential LNA from SG13_dev PCells, placed and routed by our own code.

Floorplan (y up; the n half is the p half mirrored about the horizontal centre line)::

    bias island  PTAT/CTAT reference, mirrors, PMOS diodes (rows + channels, its own tap rings)
    VDD bus      TopMetal2, joined to the TopMetal2 straps at both block edges (VDD pin: left strap, centre)
    p half       col0 | slice1 | col2 | slice2 | col3 | slice3 | col4          (signal left to right)
                        each slice: rbp      (gate bias rppd, over substrate)
                                    VDD band (ntap strip, Metal1 rail, TopMetal2 finger up to the VDD bus)
                                    mp       (rotated: gate bar left, drain strap right) in an ntap ring/n-well
                                    -- seam --   (the stage output node o_k joins mn and mp drains here)
                                    mn       (rotated) in a ptap ring, rf below it
                                    VSS band (ptap strip, Metal1 rail, TopMetal2 finger down to the VSS bus)
                        each column k holds the coupling caps of stage k: ccn_k below the seam (next to mn_k's
                        gate), ccp_k above it (next to mp_k's gate); their top plates face slice k-1's output.
                        at the inner edge: csw2 in column 3 (under ccn3), csw3 in column 4, rsw_k on top of each
    centre       VSS bus (TopMetal2, 4 um narrower between the fingers); low-gain switches msw2/msw3 with
                 rsd, each right under its csw pair; cross-coupled cmims cx2/cx3, the centre-tap links of
                 rl2/rl3, GLO (Metal3, pin at the right edge)
    n half       mirror image of the p half

* Stage slices: each stage's NMOS and PMOS are rotated (fingers horizontal) and stacked in one column, with
  their gate bars on the left (facing the coupling caps of their own stage) and their drain straps on the
  right, in one line (Metal2): the stage output o_k is that strap, and a via-array stack on it at the seam
  takes it up to a TopMetal1 bar on the top plates of the next stage's coupling caps, which sit right next to
  it.  The caps' bottom plates (Metal5) reach the next gate bars directly across the narrow left lane, over a
  Metal5 band LINK_H tall (through a TopMetal2 bridge where the plate is large against the gate area, for the
  antenna rules); each gate bar carries a via column up to Metal5 all along it.  The feedback
  rppd rf_k sits right under mn_k with its heads at the gate bar and the drain strap; rl_k sits in the
  right lane next to the drain strap.  RF nets are short, minimum width, and do not run in parallel with
  each other.
* Wiring capacitance on the high-impedance RF nodes (o1, o2, OUT, the gates, the low-gain shunt) costs gain at
  5 GHz: 0.012 dB per fF on o1 and 0.022-0.027 dB per fF on o2, OUT, swa/swc (one side, typical corner).  The
  low-gain shunt caps csw_k therefore stand at the inner edge right above their switch (swc/swd: a few um of
  Metal5 from the switch's drain/source stack into the bottom plate), with rsw_k lying on top of the plate
  between o_k and the top plate (swa); when the switch is off, all of swa/swc loads o_k (csw is 0.8 pF).
  (They stood at the top of each half with 63 um Metal5 feeds: swc2 19 fF, swa2 11 fF, now 12 and 7.6.)
  Most of what remains is the devices' own wiring: the PCells' Metal1 stripes (6.5 fF o1-VSS), the cmim
  plates (a 26 um Metal5 bottom plate is 7.4 fF to the substrate, its TopMetal1 edges 2.8 fF).
* Routing resistance: every RF and supply path goes through via arrays (kpex counts 9 ohm per Via1..Via4,
  2.2 per TopVia1): a single via stack in series with a gate or an output cost up to 45 ohm and 3 dB of gain.
* Supplies: every MOS source strap is Metal2..Metal5 (+ TopMetal1/2 with two TopVia1 columns) joined by via
  arrays all along it; NMOS sources run straight into the VSS band
  below, PMOS sources into the VDD band above; each band has a via stack to a TopMetal2 finger (VSS fingers
  join the TopMetal2 bus along the centre line, VDD fingers the TopMetal2 VDD buses at the top and bottom
  of the halves, which the TopMetal2 edge straps join).  A TopMetal1 strap under the left VDD strap carries
  VSS to the bias island.
* The low-gain switches and the cross-coupled caps (which join the two halves) sit in the centre, reached by
  short Metal4/Metal5 links straight down from the nodes they load.  The bias island feeds
  vbp1..3 to the p half straight down and to the n half along the left edge and the bottom.
* Every device is a kit PCell (nmos, pmos, rppd, cmim, ptap1, ntap1, via_stack); the bias island reuses
  the row/channel router (:class:`Region`) with the unit cells of :func:`mos_unit` / :func:`res_unit`.
* Taps: ptap1/ntap1 are devices in the kit's LVS (tie <-> substrate / n-well), so the LVS netlist
  (:func:`lvs_cdl`) puts the NMOS bulks and rppd bodies on ``sub!`` and each PMOS bulk on the net of the
  n-well it sits in (one n-well per stage PMOS: nw1p..nw3p, nw1n..nw3n, and nw_bias), with the taps the
  layout draws (:func:`drawn_taps`).

Fault knobs (layout only; LVS compares against the nominal schematic): ``devices`` as for
:func:`zest_sizer.blocks.lna.devices` ({'mn1_scale': s} stage-1 NMOS width, {'rf_scale': s} Rf1) draws
that device at the changed size in both halves; ``open_net`` ('o1p'/'o2p') cuts the TopMetal1 bar that
joins that stage output to the next stage's caps, in the p half only (the p half is then its own cell);
``short_nets`` ('o2p', 'o2n') joins the two o2 links in the centre with a Metal4 bar; ``spacing_cut``
moves one Metal3 track of the bias island to 10 nm below the Metal3 spacing rule (M3.b).
"""

from __future__ import annotations

import functools
import hashlib
import json
import math
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..blocks import lna as L
from ..errors import ZestError
from . import cells, route

CELL = "lna"
PINS = L.PINS


class LayoutError(ZestError):
    """The generator cannot place or route the design as given."""


def g5(v: float) -> int:
    """Snap a coordinate (nm) to the kit's 5 nm grid."""
    return int(round(v / 5.0)) * 5


# --------------------------------------------------------------------------- dimensions (nm)

PIN_W = 290            # Metal2 / Metal4 stub width (= via pad width)
WF_MIN = 0.3e-6        # narrowest MOS finger the bias units are DRC-clean with
PIN_SEP = 720          # minimum distance of two pin centres on one unit edge
YA = 900               # MOS active bottom above the unit bottom (room for a source bar)
SB0, SB1 = 250, 510    # MOS source bar (non-rail sources), Metal1
RAIL_H = 2400          # rail band (Metal1) with its tap strip
RING_H = 1700          # far-side ring strip zone
RING_SIDE = 780        # tap strip width
TAP_L = 780            # tap strip height (kit default)
UNIT_GAP = 1400        # between units in a row
CH_EDGE = 700          # channel margin above/below the tracks
CH_MIN = 1400          # smallest channel between two rows
TRACK_SP = 320         # Metal3 track-to-track space
SEG_SP = 420           # space between two segments on one track row
M4_SP = 320            # Metal4 vertical-to-vertical space
M3_SPACE_RULE = 210    # kit M3.b
RES_GAP = 900          # space between rppd segments (pSD/EXTBlock/SalBlock keep their own rules)
RF_NETS = ("INP", "INN", "OUTP", "OUTN", "o1p", "o1n", "o2p", "o2n")
# bias island nets in series with a low resistor: via pairs on their pins, stubs and tracks (the PTAT node qs
# sits in series with rq, 3 kohm: its 90 ohm of single vias cost 0.14 mA of supply current and 0.24 dB of gain)
LOWR_NETS = ("qs",)
TRACK_W_RF, TRACK_W = 300, 300   # the bias island carries no RF net
FT_W_RF, FT_W = PIN_W, PIN_W

# slices (rotated stage devices), see the module docstring
GATE_X = -350          # gate bar centre of a rotated device (bar -520..-180, 180 from the stripes)
BAR_X0 = -820          # left end of a wide gate bar (Metal1; its poly strap 40 further)
GATE_VX = -520         # via column of a wide gate bar (pads -620..-420: 0.57 um from the source straps)
WF_ROT_MIN = 1.2e-6    # narrowest finger of a rotated stage device (source and drain straps side by side)
SEAM_N = 1830          # mn active top below the seam: gap 700, ptap strip 780, 350 to the n-well
SEAM_P = 2430          # mp active bottom above the seam: n-well 350 + 600, ntap 780, gap 700
RING_GAP = 600         # device / resistor extents to the ring strips
NW_OVER = 600          # n-well beyond the ntap strips
LANE_GAP = 800         # n-well edge to the right-lane devices
BAND_EXT = 1700        # supply band Metal1 beyond its tap strip (room for the TopMetal2 stack)
CAP_GAP = 1700         # Metal5 plate to plate across the seam (MIM.e: the output bar's TopMetal1)
COL_GAP = 1000         # column caps (Metal5) to the lane next to them
FINGER_W = 3000        # TopMetal2 supply finger width
SUP_TM2 = 2400         # TopMetal2 source strap over a stage device (and its finger)
TM1_SRC_W = 2100       # TopMetal1 source strap (two TopVia1 columns)
TV1_PAIR_W = 1460      # Metal5 under two TopVia1 columns
TV2_PITCH = 1960       # TopVia2 pitch (0.9 um vias, 1.06 um apart)
TV2_COLS = 1           # TopVia2 columns on a source strap (a second one, over the drain side, added 1 fF on o1)
EDGE_W = 8000          # TopMetal2 edge straps
BUS_W = 8000           # TopMetal2 VDD buses (top and bottom)
MARGIN = 1500          # block edge to the edge straps
IN_STRAP_W = 980       # gate straps along the stage-1 bars (INP: Metal2 + Metal3; gp1: Metal2..Metal5)
IN_FEED_H = 6000       # stage-1 input feed (Metal3) height
HC_MIN = 13000         # centre strip height (rsd of the switch network stands in it)
SEAM_TM1 = 2940        # TopMetal1 pad of the seam stack (three TopVia1 in a row)
OUT_W = 1000           # stage-3 output bar (Metal3) to the right edge
SW_JOG = 1200          # low-gain shunt: Metal5 from the switch's drain/source stack to its csw plate
LINK_H = 4000          # Metal5 band from a coupling cap's plate (or its bridge landing) to the gate strap
CSW_Y0 = 600           # low-gain shunt cap csw_k: its Metal5 plate this far from the inner edge (centre strip)
CSW_GAP = 1000         # csw2's plate to ccn3's plate above it (Metal5 to Metal5)
RSW_DY = 2010          # rsw_k centre above its csw's plate (the head stacks' Metal5 pads clear of the plate)
BUS_NOTCH = 2000       # VSS bus (TopMetal2) this much narrower on each side between the fingers
OUT_CSW_DX = 1200      # OUT link (Metal4) to csw3's plate


def _is_rf(net: str) -> bool:
    return net in RF_NETS


def _db():
    return cells.db()


def _box(x0, y0, x1, y1):
    return route.box(int(x0), int(y0), int(x1), int(y1))


def _via(cell, x, y, b, t, cols=1, rows=1):
    return route.via(cell, int(x), int(y), b, t, cols, rows)


def _supply_via(cell, x: int, y: int) -> None:
    """Metal1 -> TopMetal2 stack with 2 x 2 vias (Metal1..Metal5 pads 0.7 um, TopMetal1/2 3.86 um)."""
    db = _db()
    vs = cells.pcell(cell.layout(), "via_stack", b_layer="Metal1", t_layer="TopMetal2", vn_columns=2, vn_rows=2,
                     vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    cell.insert(db.CellInstArray(vs.cell_index(), db.Trans(int(x), int(y))))


def _stack_array(cell, x: int, y: int, bottom: str, top: str) -> None:
    """A supply via stack with 3 x 3 vias per level up to Metal5 and 2 x 2 top vias."""
    db = _db()
    vs = cells.pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=3, vn_rows=3,
                     vt1_columns=2, vt1_rows=2, vt2_columns=2, vt2_rows=2)
    cell.insert(db.CellInstArray(vs.cell_index(), db.Trans(int(x), int(y))))


def astack(cell, x: int, y: int, bottom: str, top: str, cols: int = 1, rows: int = 1, tcols: int = 1,
           trows: int = 1, t2: tuple = (1, 1)) -> None:
    """A kit via_stack from `bottom` to `top` at (x, y) with via arrays: cols x rows per level up to Metal5,
    tcols x trows TopVia1, t2 = (columns, rows) TopVia2 (kpex counts 9 ohm per Via1..Via4, 2.2 per TopVia1,
    1.1 per TopVia2)."""
    db = _db()
    vs = cells.pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=int(cols),
                     vn_rows=int(rows), vt1_columns=int(tcols), vt1_rows=int(trows), vt2_columns=int(t2[0]),
                     vt2_rows=int(t2[1]))
    cell.insert(db.CellInstArray(vs.cell_index(), db.Trans(int(x), int(y))))


def n_vias(span: int, pitch: int = 410, size: int = 190, enc: int = 50) -> int:
    """How many vias of one row fit in `span` nm (pads enclose the row by `enc` at both ends)."""
    return max(1, (int(span) - 2 * enc - size) // pitch + 1)


def _vpad(cell, layer: str, x: int, y: int, h: int = 520) -> None:
    """A vertical min-area pad (290 wide) centred on (x, y)."""
    route.rect(cell, layer, x - PIN_W // 2, y - h // 2, x + PIN_W // 2, y + h - h // 2)


METAL_ORDER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def stack(cell, x: int, y: int, bottom: str, top: str, horizontal: bool = False) -> None:
    """A single via stack from `bottom` to `top` at (x, y) with min-area pads on the metals in between
    (and on the end metals: the wires drawn to them overlap the pads)."""
    x, y = int(x), int(y)
    _via(cell, x, y, bottom, top)
    i0, i1 = METAL_ORDER.index(bottom), METAL_ORDER.index(top)
    for m in METAL_ORDER[i0:i1 + 1]:
        if m in ("Metal2", "Metal3", "Metal4") or (m == "Metal5" and top == "Metal5") or \
                (m == "Metal5" and bottom == "Metal5" and top not in ("TopMetal1", "TopMetal2")):
            if horizontal:
                route.rect(cell, m, x - 260, y - 145, x + 260, y + 145)
            else:
                route.rect(cell, m, x - 145, y - 260, x + 145, y + 260)
        elif m == "Metal1":
            route.rect(cell, m, x - 145, y - 170, x + 145, y + 170) if not horizontal else \
                route.rect(cell, m, x - 170, y - 145, x + 170, y + 145)


# --------------------------------------------------------------------------- units (bias island)


@dataclass
class Pin:
    net: str
    x: int                  # unit coordinates
    side: str               # 'top' or 'bottom' (canonical unit orientation)
    layer: str = "Metal2"


@dataclass
class Unit:
    """A device (or a rail tap) with its straps, in canonical orientation: the rail side is y=0,
    the unit spans x0..x1 and 0..h, pins sit on the top (y=h) or bottom (y=0) edge."""

    name: str
    cell: object
    x0: int
    x1: int
    h: int
    pins: list
    kind: str
    keepout: bool = False   # no Metal4 feedthrough across it (MIM caps)
    m4: list = field(default_factory=list)   # Metal4 boxes (unit coordinates) inside the unit

    @property
    def width(self) -> int:
        return self.x1 - self.x0


def _extent(cell):
    return cell.bbox()


def mos_unit(ly, name: str, dev: L.Mos, nets: dict, rail: str | None, drain_side: str = "top",
             npins: int = 1) -> Unit:
    """A MOS with gate bar, drain strap and source straps.  nets: d, g, s.  Sources on `rail` run
    straight down to the unit bottom; other sources get a Metal1 bar and a riser at the right."""
    if dev.w / dev.ng < WF_MIN - 1e-12:
        raise LayoutError(f"{name}: finger width {dev.w / dev.ng * 1e6:.3g} um is below {WF_MIN * 1e6:.2g} um",
                          where="LNA layout", fix="size the device with wider fingers (the kit PCell with our "
                          "gate/drain straps fails Gat.b/M1.b/M1.d below 0.3 um per finger)")
    cell = ly.create_cell(f"u_{name}")
    pc = cells.nmos(ly, dev.w, dev.l, dev.ng) if dev.kind == "nmos" else cells.pmos(ly, dev.w, dev.l, dev.ng)
    route.place(cell, pc, 0, YA)
    g = cells.mos_geometry(pc)
    act = g.active.moved(0, YA)
    sd = [b.moved(0, YA) for b in g.sd]
    gates = [b.moved(0, YA) for b in g.gates]
    wf = act.height()
    srcs, drns = sd[0::2], sd[1::2]
    s_rail = rail is not None and nets["s"] == rail
    pins: list[Pin] = []
    x_s = None
    if s_rail:
        for s in srcs:
            route.rect(cell, "Metal1", s.left, 0, s.right, act.bottom + 10)
    else:
        x_s = g5(max(act.right, sd[-1].right) + 620)
        pair = nets["s"] in LOWR_NETS
        route.rect(cell, "Metal1", srcs[0].left, SB0, x_s + (760 if pair else 145), SB1)
        for s in srcs:
            route.rect(cell, "Metal1", s.left, SB0, s.right, act.bottom + 10)
        _via(cell, x_s, (SB0 + SB1) // 2, "Metal1", "Metal2", 4 if pair else 1, 1)
    # drains: via on each column at mid height, Metal2 strap
    ym = g5(act.bottom + wf / 2)
    dxs = [g5(b.center().x) for b in drns]
    for x in dxs:
        _via(cell, x, ym, "Metal1", "Metal2")
        if wf < 600:    # short drain column: a pad for M1.d, kept clear of the gate bar above
            route.rect(cell, "Metal1", x - 145, ym - 230, x + 145, ym + 100)
    if len(dxs) > 1:
        route.hwire(cell, "Metal2", dxs[0] - 145, dxs[-1] + 145, ym, 200)
    # gate bar above the active: poly strap, a contact per finger, Metal1 bar
    y_pb0, y_pb1 = act.top + 160, act.top + 520
    y_gc = act.top + 340
    y_top = act.top + 970
    # pins: drains spread over the width, gate pins between them (>= PIN_SEP from other top pins)
    nd = max(1, min(npins, len(dxs)))
    if nd == 1:
        d_pick = [dxs[len(dxs) // 2]]
    else:
        d_pick = sorted({dxs[round(i * (len(dxs) - 1) / (nd - 1))] for i in range(nd)})
    top_taken = list(d_pick) if drain_side == "top" else []
    if x_s is not None:
        top_taken.append(x_s)
    g_cand = [g5(b.center().x) for b in gates]
    targets = [g_cand[0] + (g_cand[-1] - g_cand[0]) * (i + 0.5) / nd for i in range(nd)]
    g_pick: list[int] = []
    for t in targets:
        for x in sorted(g_cand, key=lambda c: abs(c - t)):
            if all(abs(x - o) >= PIN_SEP for o in top_taken + g_pick):
                g_pick.append(x)
                break
    if not g_pick:  # no room over the fingers: extend the gate bar to the left
        g_pick = [g5(min(act.left, sd[0].left) - 700)]
    g_pick.sort()
    bar_x0 = min(gates[0].left, g_pick[0] - 150)
    bar_x1 = max(gates[-1].right, g_pick[-1] + 150)
    route.rect(cell, "GatPoly", bar_x0, y_pb0, bar_x1, y_pb1)
    cxs = [g5(b.center().x) for b in gates]
    for x in cxs:
        _via(cell, x, y_gc, "GatPoly", "Metal1")
    m1x0 = min(cxs[0] - 130, g_pick[0] - 145)
    m1x1 = max(cxs[-1] + 130, g_pick[-1] + 145)
    route.rect(cell, "Metal1", m1x0, y_gc - 130, m1x1, y_gc + 130)
    for x in g_pick:
        _via(cell, x, y_gc, "Metal1", "Metal2")
        route.rect(cell, "Metal2", x - 145, y_gc - 100, x + 145, y_top)
        pins.append(Pin(nets["g"], x, "top"))
    for x in d_pick:
        if drain_side == "top":
            route.rect(cell, "Metal2", x - 145, ym - 100, x + 145, y_top)
        else:
            route.rect(cell, "Metal2", x - 145, 0, x + 145, ym + 100)
        pins.append(Pin(nets["d"], x, drain_side))
    if x_s is not None:
        route.rect(cell, "Metal2", x_s - 145, (SB0 + SB1) // 2 - 100, x_s + 145, y_top)
        pins.append(Pin(nets["s"], x_s, "top"))
    bb = _extent(cell)
    x0 = min(bb.left, m1x0) - 300
    x1 = max(bb.right, (x_s or 0) + 145) + 300
    return Unit(name, cell, g5(x0), g5(x1), y_top, pins, "mos")


def res_unit(ly, name: str, dev: L.Res, nets: tuple[str, str], rail: str | None, h_max: int | None = None,
             l_scale: float = 1.0) -> Unit:
    """An rppd drawn as its series segments (each w x l_segment), folded into a serpentine of
    tiers.  nets = (a, b): a at the start of the chain, b at its end.  Pins on top; a terminal on
    `rail` runs down to the unit bottom instead."""
    cell = ly.create_cell(f"u_{name}")
    n = dev.segments
    w = cells.to_dbu(dev.w)
    lseg = cells.to_dbu(dev.l_segment * l_scale)
    pc = cells.rppd(ly, dev.w, dev.l_segment * l_scale)
    pitch = w + RES_GAP
    th = lseg + 1220 + 600
    y00 = 1300

    def height(t):
        return y00 + (t - 1) * th + lseg + 430 + 900

    tiers = 1
    if h_max is not None and height(1) <= h_max and n > 3:
        while True:
            t = tiers + 1
            npt = math.ceil(n / t)
            if npt % 2 == 0:
                npt += 1
            t = math.ceil(n / npt)
            if t <= tiers or height(t) > h_max or npt < 3:
                break
            tiers = t
    npt = math.ceil(n / tiers)
    if tiers > 1 and npt % 2 == 0:
        npt += 1
    tiers = math.ceil(n / npt)
    x00 = 0
    heads = []  # per piece: (x, y, tier, col)
    for k in range(n):
        t, j = divmod(k, npt)
        col = j if t % 2 == 0 else npt - 1 - j
        x, y = x00 + col * pitch, y00 + t * th
        route.place(cell, pc, x, y)
        heads.append((x, y, t, col))

    def head_box(k, side):
        x, y, _, _ = heads[k]
        if side == "bottom":
            return _box(x + 20, y - 430, x + w - 20, y - 130)
        return _box(x + 20, y + lseg + 130, x + w - 20, y + lseg + 430)

    entry = "bottom"
    for k in range(n - 1):
        exit_ = "top" if entry == "bottom" else "bottom"
        same_tier = heads[k][2] == heads[k + 1][2]
        if same_tier:
            a, b = head_box(k, exit_), head_box(k + 1, exit_)
            route.rect(cell, "Metal1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
            entry = exit_
        else:
            if exit_ != "top":
                raise LayoutError(f"serpentine of {name} cannot change tier from a bottom head")
            a, b = head_box(k, "top"), head_box(k + 1, "bottom")
            route.rect(cell, "Metal1", a.left, a.bottom, a.right, b.top)
            entry = "bottom"
    last_exit = "top" if entry == "bottom" else "bottom"
    pins = []
    x_right = x00 + (npt - 1) * pitch + w
    h = height(tiers)
    # terminal a: piece 0, bottom head, riser column at the left
    ha = head_box(0, "bottom")
    xa = g5(x00 - 700)
    route.rect(cell, "Metal1", xa - 145, ha.bottom, ha.right, ha.top)

    def riser(net: str, x: int, head) -> None:
        """Terminal riser: Metal1 down to the rail, or a via and Metal2 up to the unit's top edge (a pin)."""
        if net == rail:
            route.rect(cell, "Metal1", x - 145, 0, x + 145, head.top)
        else:
            yv = g5(head.center().y)
            pair = net in LOWR_NETS
            if pair:
                route.rect(cell, "Metal1", x - 760, head.bottom, x + 760, head.top)
            _via(cell, x, yv, "Metal1", "Metal2", 4 if pair else 1, 1)
            route.rect(cell, "Metal2", x - 145, yv - 100, x + 145, h)
            pins.append(Pin(net, x, "top"))

    riser(nets[0], xa, ha)
    # terminal b: the last piece's exit head, toward the empty end of the last tier
    t_last = heads[-1][2]
    hb = head_box(n - 1, last_exit)
    if t_last % 2 == 0:
        xb = g5(x_right + 700)
        route.rect(cell, "Metal1", hb.left, hb.bottom, xb + 145, hb.top)
    else:
        xb = g5(x00 - 1400)
        route.rect(cell, "Metal1", xb - 145, hb.bottom, hb.right, hb.top)
    riser(nets[1], xb, hb)
    x0 = min(x00 - 200, xa - (760 if nets[0] in LOWR_NETS else 145), xb - 145) - 300
    x1 = max(x_right + 200, xb + 145) + 300
    return Unit(name, cell, g5(x0), g5(x1), h, pins, "res")



def tap_unit(ly, name: str, net: str, side: str) -> Unit:
    """A rail tap: a pin of the rail net on the far side ('top') or on the rail side ('bottom')."""
    cell = ly.create_cell(f"u_{name}")
    if side == "top":
        route.rect(cell, "Metal1", -200, 0, 200, 1100)
        _via(cell, 0, 900, "Metal1", "Metal2")
        route.rect(cell, "Metal2", -145, 800, 145, 1600)
        h = 1600
    else:
        route.rect(cell, "Metal1", -200, 0, 200, 520)
        _via(cell, 0, 300, "Metal1", "Metal2")
        route.rect(cell, "Metal2", -145, 0, 145, 560)
        h = 900
    return Unit(name, cell, -600, 600, h, [Pin(net, 0, side)], "tap")


# --------------------------------------------------------------------------- rows

@dataclass
class Row:
    name: str
    units: list                  # [(Unit, x of the unit's x0 in region coordinates)]
    rail: str | None = None      # rail net (band on the canonical bottom)
    flip: bool = False           # mirrored: rail (and canonical bottom) on top
    ring: bool = False           # tap ring (strips at the rail, the far side and both ends)
    well: str | None = None      # n-well net name (PMOS rows)
    y0: int = 0

    @property
    def hu(self) -> int:
        return max(u.h for u, _ in self.units)

    @property
    def y_units(self) -> int:     # canonical y of the units' bottom edge
        return RAIL_H if self.rail else 0

    @property
    def height(self) -> int:
        return self.y_units + self.hu + (RING_H if self.ring else 0)

    def y(self, yc: int) -> int:
        """Region y of a canonical row y."""
        return self.y0 + (self.height - yc if self.flip else yc)


@dataclass
class Term:
    net: str
    ch: int
    x: int
    kind: str                   # 'pin', 'port', 'edge', 'exit'
    y: int = 0                  # pin point (region coordinates), for pins
    inward: int = 0             # +1/-1: direction from the pin point into its unit
    layer: str = "Metal2"       # pin layer
    side: str = ""              # 'left'/'right' for edge terms
    row: int = -1


class Region:
    """Rows of units with channels between them (channel i below row i, channel n above the last
    row), routed with Metal3 tracks, Metal2/Metal4 stubs and Metal4 feedthroughs."""

    def __init__(self, name: str, rows: list[Row], xl: int, xr: int, ux0: int, ux1: int):
        self.name, self.rows, self.xl, self.xr, self.ux0, self.ux1 = name, rows, xl, xr, ux0, ux1
        self.terms: dict[str, list[Term]] = defaultdict(list)
        self.ft: dict[str, tuple[int, int, int]] = {}        # net -> (x, ch_lo, ch_hi)
        self.ft_ports: set[str] = set()
        self.tracks: dict[int, list] = {}                     # ch -> [(height, [(net, x0, x1)])]
        self.track_y: dict[tuple[int, str], int] = {}
        self.ch_y: list[tuple[int, int]] = []
        self.exits: dict[str, int] = {}
        self.height = 0
        self.keep_levels: dict[int, list] = defaultdict(list)  # level -> [(x0, x1)] (Metal4 keep-outs)

    # ---- terminals
    def add_port(self, net: str, x: int, top: bool) -> None:
        self.terms[net].append(Term(net, len(self.rows) if top else 0, x, "port"))

    def add_edge(self, net: str, ch: int, side: str) -> None:
        x = self.xl + 200 if side == "left" else self.xr - 200
        self.terms[net].append(Term(net, ch, x, "edge", side=side))

    def add_exit(self, net: str) -> None:
        self.terms[net].append(Term(net, 0, 0, "exit"))

    def collect_pins(self) -> None:
        for ri, row in enumerate(self.rows):
            for u, ux in row.units:
                for p in u.pins:
                    x = ux + (p.x - u.x0)
                    yc = row.y_units + (u.h if p.side == "top" else 0)
                    up = (p.side == "top") != row.flip
                    ch = ri + 1 if up else ri
                    inward = -1 if up else 1
                    self.terms[p.net].append(Term(p.net, ch, x, "pin", layer=p.layer, inward=inward, row=ri,
                                                  y=yc))  # y in canonical row coords for now

    # ---- occupancy of Metal4 verticals by level (channel c -> 2c, row r -> 2r+1)
    def _m4_obstacles(self):
        obs = defaultdict(list)   # level -> [(x0, x1)]
        for ri, row in enumerate(self.rows):
            lev = 2 * ri + 1
            for u, ux in row.units:
                if u.keepout:
                    obs[lev].append((ux, ux + u.width))
                for b in u.m4:
                    obs[lev].append((ux + b.left - u.x0, ux + b.right - u.x0))
        for net, ts in self.terms.items():
            for t in ts:
                if t.kind != "pin":
                    continue
                stub_m4 = t.inward == 1   # pin from the row above -> Metal4 stub in the channel
                if stub_m4:
                    obs[2 * t.ch].append((t.x - PIN_W // 2, t.x + PIN_W // 2, net))
                if t.layer == "Metal4" or stub_m4:   # Metal4 at the pin (landing or transition)
                    obs[2 * t.row + 1].append((t.x - PIN_W // 2, t.x + PIN_W // 2, net))
        for lev, iv in self.keep_levels.items():
            obs[lev].extend(iv)
        return obs

    def choose_feedthroughs(self) -> None:
        obs = self._m4_obstacles()
        n = len(self.rows)
        placed = []   # (x0, x1, lev_lo, lev_hi, net)
        for net, ts in self.terms.items():    # ports are fixed: reserve their boundary channel
            for t in ts:
                if t.kind == "port":
                    placed.append((t.x - PIN_W // 2, t.x + PIN_W // 2, 2 * t.ch, 2 * t.ch, net))
        order = sorted(self.terms, key=lambda net: (-len({t.ch for t in self.terms[net]}), net))
        for net in order:
            ts = self.terms[net]
            chans = {t.ch for t in ts}
            if len(chans) < 2:
                continue
            lo, hi = min(chans), max(chans)
            hw = (FT_W_RF if _is_rf(net) else FT_W) // 2
            ports = [t for t in ts if t.kind == "port"]
            pin_x = sorted(t.x for t in ts if t.kind == "pin")
            target = ports[0].x if ports else (pin_x[len(pin_x) // 2] if pin_x else (self.ux0 + self.ux1) // 2)
            exits = [t for t in ts if t.kind == "exit"]

            def free(x):
                if x - hw < self.ux0 or x + hw > self.ux1:
                    return False
                for lev in range(2 * lo, 2 * hi + 1):
                    for ob in obs.get(lev, ()):
                        if len(ob) == 3 and ob[2] == net and x == (ob[0] + ob[1]) // 2:
                            continue      # on top of its own pin: the vias coincide
                        if x + hw + M4_SP > ob[0] and x - hw - M4_SP < ob[1]:
                            return False
                for (a0, a1, l0, l1, other) in placed:
                    if other == net and x == (a0 + a1) // 2:
                        continue      # on its own port: one vertical
                    if l0 <= 2 * hi and l1 >= 2 * lo and x + hw + M4_SP > a0 and x - hw - M4_SP < a1:
                        return False
                return True

            x = None
            for k in range(0, 4000):
                for cand in ((target + 100 * k, target - 100 * k) if k else (target,)):
                    if free(g5(cand)):
                        x = g5(cand)
                        break
                if x is not None:
                    break
            if x is None:
                raise LayoutError(f"no room for a Metal4 feedthrough of net {net} across channels {lo}..{hi}",
                                  where=self.name, fix="widen the gaps between units in the rows it crosses")
            self.ft[net] = (x, lo, hi)
            placed.append((x - hw, x + hw, 2 * lo, 2 * hi, net))
            for p in ports:
                if p.x == x:
                    self.ft_ports.add(net)
            if exits:
                self.exits[net] = x
        # ports (fixed Metal4 verticals) must keep their space to every other Metal4 vertical
        for net, ts in self.terms.items():
            for t in ts:
                if t.kind != "port":
                    continue
                hw = PIN_W // 2
                lev = 2 * t.ch
                clash = [ob for ob in obs.get(lev, ()) if not (len(ob) == 3 and ob[2] == net and t.x == (ob[0] + ob[1]) // 2)
                         and t.x + hw + M4_SP > ob[0] and t.x - hw - M4_SP < ob[1]]
                clash += [p for p in placed if p[2] <= lev <= p[3] and not (p[4] == net and t.x == (p[0] + p[1]) // 2)
                          and t.x + hw + M4_SP > p[0] and t.x - hw - M4_SP < p[1]]
                if clash:
                    raise LayoutError(f"port {net} at x={t.x} nm is too close to another Metal4 vertical "
                                      f"({clash[0]})", where=self.name, fix="report this design to the layout owner")

    def channel_items(self, ch: int) -> dict[str, list[int]]:
        items: dict[str, list[int]] = defaultdict(list)
        for net, ts in self.terms.items():
            for t in ts:
                if t.ch != ch or t.kind == "exit":
                    continue
                if t.kind == "port" and net in self.ft_ports and self.ft[net][0] == t.x:
                    continue
                items[net].append(t.x)
            if net in self.ft:
                x, lo, hi = self.ft[net]
                if lo <= ch <= hi and (items.get(net) or ch in (lo, hi)):
                    items[net].append(x)
        return {net: xs for net, xs in items.items() if len(xs) >= 2}

    def assign_tracks(self) -> None:
        for ch in range(len(self.rows) + 1):
            items = self.channel_items(ch)
            segs = []
            for net, xs in items.items():
                x0, x1 = min(xs) - 250, max(xs) + 250
                if x1 - x0 < 700:
                    c = (x0 + x1) // 2
                    x0, x1 = c - 350, c + 350
                for t in self.terms[net]:
                    if t.kind == "edge" and t.ch == ch:
                        if t.side == "left":
                            x0 = self.xl
                        else:
                            x1 = self.xr
                segs.append((g5(x0), g5(x1), net))
            segs.sort(key=lambda s: (s[0], s[2]))
            rows = []   # [height, [(net, x0, x1)], last_end]
            for x0, x1, net in segs:
                wdt = TRACK_W_RF if _is_rf(net) else TRACK_W
                for r in rows:
                    if x0 >= r[2] + SEG_SP:
                        r[1].append((net, x0, x1))
                        r[0] = max(r[0], wdt)
                        r[2] = x1
                        break
                else:
                    rows.append([wdt, [(net, x0, x1)], x1])
            self.tracks[ch] = [(r[0], r[1]) for r in rows]

    def place_y(self) -> None:
        n = len(self.rows)
        y = 0
        self.ch_y = []
        for ch in range(n + 1):
            trs = self.tracks.get(ch, [])
            if trs:
                hch = 2 * CH_EDGE + sum(h for h, _ in trs) + TRACK_SP * (len(trs) - 1)
            elif ch in (0, n):
                hch = 0
            else:
                hch = CH_MIN
            if 0 < ch < n:
                hch = max(hch, CH_MIN)
            self.ch_y.append((y, y + hch))
            yy = y + CH_EDGE
            for h, segs in trs:
                yc = g5(yy + h / 2)
                for net, _, _ in segs:
                    self.track_y[(ch, net)] = yc
                yy += h + TRACK_SP
            y += hch
            if ch < n:
                self.rows[ch].y0 = y
                y += self.rows[ch].height
        self.height = y
        for net, ts in self.terms.items():   # pin points to region coordinates
            for t in ts:
                if t.kind == "pin":
                    t.y = self.rows[t.row].y(t.y)

    def route(self) -> None:
        self.collect_pins()
        self.choose_feedthroughs()
        self.assign_tracks()
        self.place_y()

    # ---- drawing
    def draw(self, cell, faults: "Faults | None" = None) -> None:
        ly = cell.layout()
        for row in self.rows:
            self._draw_row(cell, ly, row)
        moved = {}
        short_bar = None
        cut = None
        if faults is not None and faults.active():
            moved, cut, short_bar = self._plan_faults(faults)
        # tracks
        for ch, trs in self.tracks.items():
            for _, segs in trs:
                for net, x0, x1 in segs:
                    h = TRACK_W_RF if _is_rf(net) else TRACK_W
                    y = moved.get((ch, net), self.track_y[(ch, net)])
                    self.track_y[(ch, net)] = y
                    if cut is not None and cut[0] == ch and cut[1] == net:
                        route.rect(cell, "Metal3", x0, y - h // 2, cut[2], y + h - h // 2)
                        route.rect(cell, "Metal3", cut[3], y - h // 2, x1, y + h - h // 2)
                    else:
                        route.rect(cell, "Metal3", x0, y - h // 2, x1, y + h - h // 2)
        # stubs
        for net, ts in self.terms.items():
            for t in ts:
                if t.kind != "pin":
                    continue
                key = (t.ch, net)
                if key not in self.track_y:
                    if net in self.ft and self.ft[net][0] == t.x:
                        continue
                    raise LayoutError(f"pin of {net} in channel {t.ch} has no track", where=self.name)
                self._draw_stub(cell, t, self.track_y[key], _is_rf(net))
        # feedthroughs
        for net, (x, lo, hi) in self.ft.items():
            hw = (FT_W_RF if _is_rf(net) else FT_W) // 2
            ys = [self.track_y[(c, net)] for c in range(lo, hi + 1) if (c, net) in self.track_y]
            y0 = min(ys) if ys else None
            y1 = max(ys) if ys else None
            if net in self.exits or any(t.kind == "port" and t.ch == 0 and t.x == x for t in self.terms[net]):
                y0 = 0
            if any(t.kind == "port" and t.ch == len(self.rows) and t.x == x for t in self.terms[net]):
                y1 = self.height
            if y0 is None or y1 is None:
                raise LayoutError(f"feedthrough of {net} has no end", where=self.name)
            route.rect(cell, "Metal4", x - hw, y0 - (100 if y0 else 0), x + hw, y1 + (100 if y1 != self.height else 0))
            for c in range(lo, hi + 1):
                if (c, net) in self.track_y:
                    rows_v = 2 if _is_rf(net) else 1
                    _via(cell, x, self.track_y[(c, net)], "Metal3", "Metal4", 1, rows_v)
        # ports that are not a feedthrough's end
        for net, ts in self.terms.items():
            for t in ts:
                if t.kind == "port" and not (net in self.ft and self.ft[net][0] == t.x):
                    y = self.track_y[(t.ch, net)]
                    if t.ch == 0:
                        route.rect(cell, "Metal4", t.x - 145, 0, t.x + 145, y + 100)
                    else:
                        route.rect(cell, "Metal4", t.x - 145, y - 100, t.x + 145, self.height)
                    _via(cell, t.x, y, "Metal3", "Metal4")
        if short_bar is not None:
            x, ya, yb = short_bar
            route.rect(cell, "Metal2", x - 145, min(ya, yb) - 100, x + 145, max(ya, yb) + 100)
            _via(cell, x, ya, "Metal2", "Metal3")
            _via(cell, x, yb, "Metal2", "Metal3")

    def _draw_stub(self, cell, t: Term, y_tr: int, rf: bool) -> None:
        from_below = t.inward == -1         # pin on the row below the channel
        stub = "Metal2" if from_below else "Metal4"
        y_start = t.y
        pair = t.net in LOWR_NETS
        if t.layer != stub:   # change layer inside the unit, 300 nm from its edge
            yt = t.y + 300 * t.inward
            _via(cell, t.x, yt, "Metal2", "Metal4", 2 if pair else 1, 1)
            _vpad(cell, "Metal3", t.x, yt + 200 * t.inward)
            _vpad(cell, "Metal2" if t.layer == "Metal4" else "Metal4", t.x, yt)
            y_start = yt
        route.rect(cell, stub, t.x - 145, min(y_start, y_tr) - (100 if y_tr < y_start else 0),
                   t.x + 145, max(y_start, y_tr) + (100 if y_tr > y_start else 0))
        rows_v = 2 if rf else 1
        cols_v = 2 if pair else 1
        if stub == "Metal2":
            _via(cell, t.x, y_tr, "Metal2", "Metal3", cols_v, rows_v)
        else:
            _via(cell, t.x, y_tr, "Metal3", "Metal4", cols_v, rows_v)

    def _draw_row(self, cell, ly, row: Row) -> None:
        db = _db()
        for u, ux in row.units:
            x = ux - u.x0
            yc = row.y_units
            if row.flip:
                cell.insert(db.CellInstArray(u.cell.cell_index(), db.Trans(0, True, x, row.y(yc))))
            else:
                cell.insert(db.CellInstArray(u.cell.cell_index(), db.Trans(x, row.y(yc))))
        if row.rail:
            y_a, y_b = sorted((row.y(0), row.y(RAIL_H)))
            route.rect(cell, "Metal1", self.xl, y_a, self.xr, y_b)

    # ---- faults (centre region only)
    def _plan_faults(self, f: "Faults"):
        moved, cut, short_bar = {}, None, None
        if f.spacing_cut:
            moved = self._spacing_cut()
        if f.open_net:
            cut = self._open_cut(f.open_net)
        if f.short_nets:
            short_bar = self._short_bar(*f.short_nets)
        return moved, cut, short_bar

    def _spacing_cut(self):
        """Move one narrow track to 10 nm below the Metal3 spacing rule from a narrow track of the
        row below it (where nothing else of that row lies under it)."""
        for ch, trs in self.tracks.items():
            for i in range(len(trs) - 1):
                (_, s0), (_, s1) = trs[i], trs[i + 1]
                for nb, b0, b1 in s1:
                    if _is_rf(nb):
                        continue
                    under = [(na, a0, a1) for na, a0, a1 in s0 if a1 + SEG_SP > b0 and a0 - SEG_SP < b1]
                    if len(under) != 1 or _is_rf(under[0][0]):
                        continue
                    na, a0, a1 = under[0]
                    if min(a1, b1) - max(a0, b0) >= 1500:
                        ya = self.track_y[(ch, na)]
                        return {(ch, nb): ya + TRACK_W + M3_SPACE_RULE - 10}
        raise LayoutError("spacing_cut: no two overlapping narrow tracks found", where=self.name)

    def _open_cut(self, net: str):
        for ch in range(len(self.rows) + 1):
            if (ch, net) not in self.track_y:
                continue
            xs = sorted(set(self.channel_items(ch).get(net, [])))
            if len(xs) >= 2:
                a, b = xs[0], xs[1]
                if b - a >= 1200:
                    mid = (a + b) // 2
                    return (ch, net, mid - 300, mid + 300)
        raise LayoutError(f"open_net: net {net} has no track with two terminals far enough apart", where=self.name)

    def _short_bar(self, na: str, nb: str):
        for ch in range(len(self.rows) + 1):
            if (ch, na) in self.track_y and (ch, nb) in self.track_y:
                spans = {}
                for h, segs in self.tracks[ch]:
                    for net, x0, x1 in segs:
                        spans[net] = (x0, x1)
                lo = max(spans[na][0], spans[nb][0]) + 400
                hi = min(spans[na][1], spans[nb][1]) - 400
                stubs = [t.x for ts in self.terms.values() for t in ts if t.kind == "pin" and t.ch == ch]
                ftx = [x for (x, l0, l1) in self.ft.values() if l0 <= ch <= l1]
                for x in range(g5(lo), g5(hi), 100):
                    if all(abs(x - s) >= 900 for s in stubs + ftx):
                        return (x, self.track_y[(ch, na)], self.track_y[(ch, nb)])
        raise LayoutError(f"short_nets: nets {na} and {nb} share no channel with room for a bar", where=self.name)


# --------------------------------------------------------------------------- rings, wells, taps

@dataclass
class TapStrip:
    kind: str          # 'ptap1' or 'ntap1'
    w: int             # nm (PCell w: x extent)
    l: int             # nm (PCell l: y extent)
    well: str | None   # n-well net for ntap1


def draw_ring(cell, region: Region, row: Row, taps: list[TapStrip], well_net: str | None) -> None:
    """Tap strips of a rail row: under the rail, on the far side and at both ends; Metal1 joins them
    (their Activ pieces stay apart).  ntap rows get an n-well over the whole ring."""
    ly = cell.layout()
    kind = "ntap1" if row.rail == "VDD" else "ptap1"
    mk = cells.ntap1 if kind == "ntap1" else cells.ptap1
    sx0, sx1 = region.ux0 - RING_SIDE - 1000, region.ux1 + 1000 + RING_SIDE
    ring_bot = RAIL_H // 2 - TAP_L // 2            # canonical y of the rail strip
    far_c = row.y_units + row.hu + RING_H // 2
    far_bot = far_c - TAP_L // 2
    strips = [(sx0, ring_bot, sx1 - sx0, TAP_L)]
    if row.ring:
        strips.append((sx0, far_bot, sx1 - sx0, TAP_L))
        gap = 2100 if kind == "ntap1" else 500       # ntap1 carries nBuLay: NBL.b 1.5 um
        side_y0 = ring_bot + TAP_L + gap
        side_y1 = far_bot - gap
        if side_y1 - side_y0 >= 1200:
            strips.append((sx0, side_y0, RING_SIDE, side_y1 - side_y0))
            strips.append((sx1 - RING_SIDE, side_y0, RING_SIDE, side_y1 - side_y0))
    for (x, yc, w, l) in strips:
        pc = mk(ly, w * 1e-9, l * 1e-9)
        ya = row.y(yc)
        if row.flip:
            cell.insert(_db().CellInstArray(pc.cell_index(), _db().Trans(x, ya - l)))
        else:
            cell.insert(_db().CellInstArray(pc.cell_index(), _db().Trans(x, ya)))
        act = _db().Region(pc.begin_shapes_rec(cells.layer(ly, "Activ"))).bbox()
        taps.append(TapStrip(kind, act.width(), act.height(), well_net if kind == "ntap1" else None))
    if row.ring:
        # Metal1: ends up from the rail band to the far strip, and a far bar over the far strip
        for x in (sx0, sx1 - RING_SIDE):
            a, b = sorted((row.y(RAIL_H // 2), row.y(far_c)))
            route.rect(cell, "Metal1", x, a, x + RING_SIDE, b)
        a, b = sorted((row.y(far_bot + 90), row.y(far_bot + TAP_L - 90)))
        route.rect(cell, "Metal1", sx0, a, sx1, b)
    if kind == "ntap1":
        a, b = sorted((row.y(ring_bot - 600), row.y(far_bot + TAP_L + 600 if row.ring else row.height)))
        route.rect(cell, "NWell", sx0 - 600, a, sx1 + 600, b)




# --------------------------------------------------------------------------- faults

@dataclass
class Faults:
    """Layout-only faults (the LVS netlist stays the nominal one)."""

    devices: dict | None = None             # as for blocks.lna.devices: {'mn1_scale': s} / {'rf_scale': s}
    open_net: str | None = None             # 'o1p' / 'o2p': the p half's output bar to the next caps is cut
    short_nets: tuple | None = None         # ('o2p', 'o2n'): a Metal4 bar joins the o2 links in the centre
    spacing_cut: bool = False               # one Metal3 track of the bias island 10 nm below M3.b

    def active(self) -> bool:
        return bool(self.open_net or self.short_nets or self.spacing_cut)

    def tag(self) -> str:
        parts = []
        if self.devices:
            parts += [f"{k}{v:g}" for k, v in sorted(self.devices.items())]
        if self.open_net:
            parts.append(f"open_{self.open_net}")
        if self.short_nets:
            parts.append("short_" + "_".join(self.short_nets))
        if self.spacing_cut:
            parts.append("spacing_cut")
        return "-".join(parts) or "nominal"


STAGE_PREFIX = ("ccp", "rbp", "mn", "mp", "rf", "ccn", "rl")


def _is_half_device(name: str) -> bool:
    base = name[:-1]
    return name[-1] in "pn" and any(base.startswith(p) and base[len(p):].isdigit() for p in STAGE_PREFIX)


def _side_map(devs) -> dict[str, str]:
    """p-side net -> n-side net, from the paired stage devices."""
    by = {name: nodes for name, _, nodes, _ in devs}
    out = {}
    for name, nodes in by.items():
        if _is_half_device(name) and name.endswith("p"):
            other = by.get(name[:-1] + "n")
            if other is None:
                raise LayoutError(f"device {name} has no n-side twin")
            for a, b in zip(nodes, other):
                if out.get(a, b) != b:
                    raise LayoutError(f"net {a} maps to both {out[a]} and {b} on the n side")
                out[a] = b
    return out


def _gate_only_nets(devs) -> set[str]:
    """Nets that reach a MOS gate but no source/drain: their cap plates need an antenna bridge."""
    gate, diff = set(), set()
    for _, kind, nodes, _ in devs:
        if kind == "mos":
            gate.add(nodes[1])
            diff.update((nodes[0], nodes[2]))
    return gate - diff


def _npins(dev: L.Mos) -> int:
    return max(1, min(6, round(dev.w * 1e6 / 12)))


def make_units(ly, devs, rails_of: dict[str, str | None], drain_side: dict[str, str], h_max: dict[str, int],
               gate_only: set[str]):
    units = {}
    for name, kind, nodes, dev in devs:
        rail = rails_of.get(name)
        if kind == "mos":
            nets = {"d": nodes[0], "g": nodes[1], "s": nodes[2]}
            np_ = _npins(dev) if (nodes[0] in RF_NETS or nodes[1] in RF_NETS) else 1
            units[name] = mos_unit(ly, name, dev, nets, rail, drain_side.get(name, "top"), np_)
        elif kind == "res":
            a, b = nodes
            units[name] = res_unit(ly, name, dev, (a, b), rail, h_max.get(name))
    return units


def _place_row(units: list, x0: int, x1: int | None = None, justify: bool = False) -> list:
    """Units left to right from x0 with UNIT_GAP; `justify` spreads them to fill x0..x1."""
    widths = [u.width for u in units]
    gap = UNIT_GAP
    if justify and x1 is not None and len(units) > 1:
        gap = max(UNIT_GAP, (x1 - x0 - sum(widths)) // (len(units) - 1))
    out, x = [], x0
    for u in units:
        out.append((u, g5(x)))
        x += u.width + gap
    return out


def _natural(units: list) -> int:
    return sum(u.width for u in units) + UNIT_GAP * max(0, len(units) - 1)




# =========================================================================== slices: rotated devices

@dataclass
class Tr:
    """Placement of a sub-cell: optional mirror about its own x axis (y -> -y), then a shift."""

    dx: int
    dy: int
    my: bool = False

    def pt(self, x, y):
        return (int(x) + self.dx, (-int(y) if self.my else int(y)) + self.dy)

    def box(self, b):
        x0, y0 = self.pt(b.left, b.bottom)
        x1, y1 = self.pt(b.right, b.top)
        return _box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def place(self, parent, child):
        db = _db()
        parent.insert(db.CellInstArray(child.cell_index(), db.Trans(0, self.my, self.dx, self.dy)))


@dataclass
class RMos:
    """A stage MOS with horizontal fingers (the PCell rotated by 90 degrees), canonical orientation:
    active x 0..wf, y 0..length; gate bar (poly + contacts + Metal1) on the left, source strap
    (Metal2+3+4) at x xs0..xs1 leaving downwards, drain strap (Metal2) at xd leaving upwards."""

    cell: object
    name: str
    wf: int
    length: int
    bar: object            # Metal1 gate bar (Box)
    xs0: int
    xs1: int
    xs_m34: int            # right edge of the Metal3/Metal4 source straps
    xsc: int               # source via column centre
    xd: int                # drain strap centre (width PIN_W)
    src_y: tuple           # source stripe centres
    drn_y: tuple           # drain stripe centres
    x_min: int
    x_max: int
    gate_area: float       # um2
    tm: tuple | None = None  # (x centre, y0, y1) of the TopMetal1/TopMetal2 source strap


def mk_rmos(ly, name: str, dev: L.Mos, thin: bool = False, gate_top: str = "Metal1", strap_w: int = 0) -> RMos:
    """`thin`: source strap on Metal2 only (a switch: no supply current).  `gate_top` above Metal1: a wide gate
    bar (poly strap and Metal1 out to BAR_X0, two contacts per finger) with one via column (GATE_VX) up to
    `gate_top` all along it, 0.9 um from the source straps; `strap_w` > 0 adds straps that wide on Metal2..
    `gate_top` along the bar (long bars).  (The old bar, 0.34 um of Metal1 reached through single vias, cost
    up to 45 ohm of gate resistance post-layout.)"""
    if dev.w / dev.ng < WF_ROT_MIN - 1e-12:
        raise LayoutError(f"{name}: finger width {dev.w / dev.ng * 1e6:.3g} um is below {WF_ROT_MIN * 1e6:.2g} um",
                          where="LNA layout", fix="size the stage devices with wider fingers (the rotated stage "
                          "device needs its source and drain straps side by side on each finger)")
    db = _db()
    pc = cells.nmos(ly, dev.w, dev.l, dev.ng) if dev.kind == "nmos" else cells.pmos(ly, dev.w, dev.l, dev.ng)
    g = cells.mos_geometry(pc)
    a = g.active
    cell = ly.create_cell(f"r_{name}")
    # R90: (x, y) -> (-y, x), then shift: x' = a.top - y, y' = x - a.left
    cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(1, False, a.top, -a.left)))

    def rb(b):
        return _box(a.top - b.top, b.left - a.left, a.top - b.bottom, b.right - a.left)

    wf = a.height()
    length = a.width()
    gates = [rb(b) for b in g.gates]
    sd = [rb(b) for b in g.sd]
    gy = [g5((b.bottom + b.top) / 2) for b in gates]
    wide = gate_top != "Metal1"
    if wide:      # (covering the contact pads of the end fingers: two pads side by side would leave a notch)
        route.rect(cell, "GatPoly", BAR_X0 - 40, gy[0] - 150, -160, gy[-1] + 150)
    else:
        route.rect(cell, "GatPoly", -520, gates[0].bottom, -160, gates[-1].top)
    for y in gy:
        _via(cell, -340, y, "GatPoly", "Metal1")
        if wide:
            _via(cell, -700, y, "GatPoly", "Metal1")
    by0, by1 = gy[0] - 80, gy[-1] + 80
    if by1 - by0 < 520:
        c = (by0 + by1) // 2
        by0, by1 = c - 260, c + 260
    bar = route.rect(cell, "Metal1", BAR_X0 if wide else -520, by0, -180, by1)   # covers x -350 (GATE_X)
    if wide:
        _via(cell, GATE_VX, g5((by0 + by1) / 2), "Metal1", gate_top, 1, n_vias(by1 - by0 - 10))
        if strap_w:
            for lay in METAL_ORDER[1:METAL_ORDER.index(gate_top) + 1]:
                route.rect(cell, lay, GATE_VX + 100 - strap_w, by0, GATE_VX + 100, by1)
    two = wf >= 2000                      # three source vias per stripe (else one; two on a switch)
    pair = thin and not two and wf - 250 - 350 - 855 >= 210        # (drain vias in pairs too, 50 nm inward)
    xsc = 705 if two else (505 if pair else 300)
    xs0, xs1 = (150, 1260) if two else ((155, 855) if pair else (155, 445))
    xd = g5(wf - (250 if pair else 300))
    if xd - 145 - xs1 < 240:
        raise LayoutError(f"{name}: no room for source and drain straps on a {wf} nm finger")
    xs_m34 = max(xs1, xd - 145 - 1000)       # Metal3/4 source straps kept 1 um from the drain strap
    src = sd[0::2]
    drn = sd[1::2]
    sy = [g5((b.bottom + b.top) / 2) for b in src]
    dy = [g5((b.bottom + b.top) / 2) for b in drn]
    for y in sy:
        _via(cell, xsc, y, "Metal1", "Metal2", 3 if two else (2 if pair else 1), 1)
    for y in dy:
        _via(cell, xd, y, "Metal1", "Metal2", 2 if pair else 1, 1)
    s0, s1 = sy[0] - 105, sy[-1] + 105
    route.rect(cell, "Metal2", xs0, s0, xs1, s1)
    tm = None
    if not thin:
        # the source strap is stacked Metal2..Metal5 + TopMetal1 + TopMetal2, joined by via arrays all along it
        # (Via2..Via4 every 0.41 um, two columns of TopVia1, a column of TopVia2), so the supply fingers feed every
        # source stripe directly (kpex: 9 ohm a via, 2.2 a TopVia1, 1.1 a TopVia2)
        for lay in ("Metal3", "Metal4"):
            route.rect(cell, lay, xs0, s0, xs_m34, s1)
        xm5 = max(xs_m34, xs0 + TV1_PAIR_W)
        route.rect(cell, "Metal5", xs0, s0, xm5, s1)
        _via(cell, xsc, g5((s0 + s1) / 2), "Metal2", "Metal5", 3 if two else 1, n_vias(s1 - s0 - 10))
        xc = g5((xs0 + xm5) / 2)
        tm_top = length - 800          # clear of the output bar (TopMetal1) at the seam
        if tm_top - s0 >= 2000:
            x2 = xc + TV2_PITCH * (TV2_COLS - 1)      # (further TopVia2 columns to the right, over the drain side)
            route.rect(cell, "TopMetal1", xc - TM1_SRC_W // 2, s0, max(x2 + 950, xc + TM1_SRC_W // 2), tm_top)
            route.rect(cell, "TopMetal2", xc - SUP_TM2 // 2, s0, max(x2 + 950, xc + SUP_TM2 // 2), tm_top)
            ym = g5((s0 + tm_top) / 2)
            _via(cell, xc, ym, "Metal5", "TopMetal1", 2, n_vias(tm_top - s0, 840, 420, 420))
            _via(cell, (xc + x2) // 2, ym, "TopMetal1", "TopMetal2", TV2_COLS, n_vias(tm_top - s0, TV2_PITCH, 900, 500))
            tm = (xc, s0, tm_top)
    if dy:
        route.rect(cell, "Metal2", xd - 145, dy[0] - 105, xd + 145, dy[-1] + 105)
    bb = rb(pc.bbox())
    return RMos(cell, name, wf, length, bar, xs0, xs1, xs_m34, xsc, xd, tuple(sy), tuple(dy),
                min(bb.left, BAR_X0 - 40 if wide else -520, GATE_VX + 100 - strap_w), max(bb.right, xd + (350 if pair else 145)),
                dev.w * dev.l * 1e12, tm)


@dataclass
class RBlock:
    """An rppd as a serpentine of its series segments, canonical orientation: vertical segments side by side
    from x=0, heads at y<0 and y>lseg; terminal a = top head of the first segment, b = the free head of the
    last one (top for an even count, bottom for an odd one).  A single segment lies horizontally instead:
    body x 0..lseg, y 0..w, a = left head, b = right head."""

    cell: object
    n: int
    w: int
    lseg: int
    a: object
    b: object
    ext: object            # extent incl. pSD / EXTBlock

    @property
    def horizontal(self) -> bool:
        return self.n == 1


def mk_res(ly, name: str, dev: L.Res, l_scale: float = 1.0) -> RBlock:
    db = _db()
    n = dev.segments
    w = cells.to_dbu(dev.w)
    lseg = cells.to_dbu(dev.l_segment * l_scale)
    pc = cells.rppd(ly, dev.w, dev.l_segment * l_scale)
    cell = ly.create_cell(f"rb_{name}")
    if n == 1:
        # R90 then shift by lseg: body x 0..lseg, top head -> left, bottom head -> right
        cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(1, False, lseg, 0)))
        a = _box(-430, 20, -130, w - 20)
        b = _box(lseg + 130, 20, lseg + 430, w - 20)
        return RBlock(cell, 1, w, lseg, a, b, _box(-610, -200, lseg + 610, w + 200))
    pitch = w + RES_GAP
    heads = []
    for i in range(n):
        x = i * pitch
        route.place(cell, pc, x, 0)
        heads.append((_box(x + 20, -430, x + w - 20, -130), _box(x + 20, lseg + 130, x + w - 20, lseg + 430)))
    for i in range(n - 1):
        lo = i % 2 == 0
        ha, hb = heads[i][0 if lo else 1], heads[i + 1][0 if lo else 1]
        route.rect(cell, "Metal1", ha.left, ha.bottom, hb.right, ha.top)
    a = heads[0][1]
    b = heads[-1][1] if n % 2 == 0 else heads[-1][0]
    return RBlock(cell, n, w, lseg, a, b, _box(-200, -610, (n - 1) * pitch + w + 200, lseg + 610))


@dataclass
class Cap:
    mim: object
    m5: object
    tm1: object


def put_cap(ly, cell, dev: L.Cap, x: int, y: int) -> Cap:
    """A cmim with its MIM corner at (x, y); small caps get their TopMetal1 widened to TM1.a."""
    pc = cells.cmim(ly, dev.w, dev.l)
    x, y = g5(x), g5(y)
    route.place(cell, pc, x, y)
    w, l_ = cells.to_dbu(dev.w), cells.to_dbu(dev.l)
    tm = _db().Region(pc.begin_shapes_rec(cells.layer(ly, "TopMetal1"))).bbox().moved(x, y)
    if tm.width() < 1640 or tm.height() < 1640:
        cx, cy = g5(x + w / 2), g5(y + l_ / 2)
        tm = route.rect(cell, "TopMetal1", cx - max(820, tm.width() // 2), cy - max(820, tm.height() // 2),
                        cx + max(820, tm.width() // 2), cy + max(820, tm.height() // 2))
    return Cap(_box(x, y, x + w, y + l_), _box(x - 600, y - 600, x + w + 600, y + l_ + 600), tm)


def _tm1_span(ly, dev: L.Cap) -> tuple[int, int]:
    """y span of a cmim's TopMetal1 (as put_cap leaves it) above the bottom of its Metal5 plate."""
    pc = cells.cmim(ly, dev.w, dev.l)
    tm = _db().Region(pc.begin_shapes_rec(cells.layer(ly, "TopMetal1"))).bbox()
    t0, t1 = 600 + tm.bottom, 600 + tm.top
    if t1 - t0 < 1640:
        c = 600 + cells.to_dbu(dev.l) // 2
        t0, t1 = c - 820, c + 820
    return t0, t1


def cap_extent(dev: L.Cap) -> tuple[int, int]:
    """Metal5 extent (w, h) of a cmim."""
    return cells.to_dbu(dev.w) + 1200, cells.to_dbu(dev.l) + 1200


def rotate_block(ly, rb: RBlock, name: str) -> RBlock:
    """The serpentine turned by 90 degrees (segments horizontal), shifted to x >= 0: the heads of a vertical
    block end up on the left (a at the bottom row, b at the top row for an even count)."""
    if rb.horizontal:
        return rb
    db = _db()
    cell = ly.create_cell(f"rr_{name}")
    dx = rb.ext.top                       # R90: (x, y) -> (-y, x); then + (dx, -ext.left)
    dy = -rb.ext.left
    cell.insert(db.CellInstArray(rb.cell.cell_index(), db.Trans(1, False, dx, dy)))

    def rbx(b):
        return _box(dx - b.top, b.left + dy, dx - b.bottom, b.right + dy)
    return RBlock(cell, rb.n, rb.w, rb.lseg, rbx(rb.a), rbx(rb.b), rbx(rb.ext))


# =========================================================================== the half (p side, canonical)

def _tap(cell, kind: str, x: int, y: int, w: int, l_: int, taps: list, well: str | None) -> None:
    """A ptap1/ntap1 strip with its Activ at x..x+w, y..y+l_ (PCell origin = Activ corner)."""
    ly = cell.layout()
    pc = (cells.ptap1 if kind == "ptap1" else cells.ntap1)(ly, w * 1e-9, l_ * 1e-9)
    route.place(cell, pc, x, y)
    act = _db().Region(pc.begin_shapes_rec(cells.layer(ly, "Activ"))).bbox()
    taps.append(TapStrip(kind, act.width(), act.height(), well if kind == "ntap1" else None))


def _ring(cell, kind: str, x0: int, y0: int, x1: int, y1: int, taps: list, well: str | None,
          skip_bottom: bool = False, skip_top: bool = False) -> None:
    """A tap ring: strips along the bottom (Activ y0..y0+780) and top (y1-780..y1) over x0..x1, side
    strips in between (their Activ kept apart from the others; Metal1 joins all)."""
    gap = 2100 if kind == "ntap1" else 500        # ntap1 carries nBuLay: NBL.b 1.5 um
    if not skip_bottom:
        _tap(cell, kind, x0, y0, x1 - x0, TAP_L, taps, well)
    if not skip_top:
        _tap(cell, kind, x0, y1 - TAP_L, x1 - x0, TAP_L, taps, well)
    sy0, sy1 = y0 + TAP_L + gap, y1 - TAP_L - gap
    if sy1 - sy0 >= 1200:
        _tap(cell, kind, x0, sy0, RING_SIDE, sy1 - sy0, taps, well)
        _tap(cell, kind, x1 - RING_SIDE, sy0, RING_SIDE, sy1 - sy0, taps, well)
    for x in (x0, x1 - RING_SIDE):
        route.rect(cell, "Metal1", x + 90, y0 + 90, x + RING_SIDE - 90, y1 - 90)
    if kind == "ntap1":
        route.rect(cell, "NWell", x0 - NW_OVER, y0 - NW_OVER, x1 + NW_OVER, y1 + NW_OVER)


@dataclass
class Slice:
    k: int
    mn: RMos
    mp: RMos
    rf: RBlock
    rbp: RBlock
    rl: RBlock | None
    rsw: RBlock | None
    dxp: int = 0                 # mp shift (drain straps aligned)
    rfx: int = 0                 # rf / rbp origins (slice coordinates)
    rbpx: int = 0
    in0: int = 0                 # ring interior x (slice coordinates)
    in1: int = 0
    lane: int = 0                # right lane width
    below: int = 0               # height of the stack below the seam (seam to the band bottom)
    above: int = 0               # height above the seam (to the rbp top)
    x0: int = 0                  # slice origin in the half (device active left of mn)
    left: int = 0                # ring left (half coordinates)
    right: int = 0               # right lane end (half coordinates)

    @property
    def xd(self) -> int:
        return self.mn.xd


def plan_slice(s: Slice) -> None:
    """Slice-local x: mn active 0..wf; everything else relative to it."""
    mn, mp = s.mn, s.mp
    s.dxp = mn.xd - mp.xd
    # rf under mn: head a under mn's gate bar (x -340), rbp over mp likewise
    def origin(rb: RBlock, bar_x: int) -> int:
        return bar_x + 280 if rb.horizontal else bar_x - rb.w // 2
    s.rfx = origin(s.rf, GATE_X)
    s.rbpx = origin(s.rbp, GATE_X + s.dxp)
    lo = min(mn.x_min, mp.x_min + s.dxp, s.rfx + s.rf.ext.left, s.rbpx + s.rbp.ext.left)
    hi = max(mn.x_max, mp.x_max + s.dxp, s.rfx + s.rf.ext.right, s.rbpx + s.rbp.ext.right, mn.xd + 145 + 300)
    s.in0, s.in1 = g5(lo - RING_GAP), g5(hi + RING_GAP)
    lane_dev = max([b.ext.width() for b in (s.rl,) if b is not None] + [0])     # (rsw sits at its csw)
    s.lane = g5(NW_OVER + LANE_GAP + max(lane_dev, 2400) + COL_GAP)
    rf_h = s.rf.ext.height()
    s.below = SEAM_N + mn.length + 400 + rf_h + 500 + TAP_L + BAND_EXT
    s.above = SEAM_P + mp.length + 700 + TAP_L + BAND_EXT + 400 + s.rbp.ext.height()


def ring_x(s: Slice) -> tuple[int, int]:
    """Ring outer x in slice coordinates."""
    return s.in0 - RING_SIDE, s.in1 + RING_SIDE


@dataclass
class HalfInfo:
    cell: object
    height: int                          # top edge (half coordinates)
    width: int
    exports: dict                        # name -> (x, layer) at the inner edge y=0
    vbp: dict                            # 'vbp1'.. -> x at the top edge (Metal4)
    vss_fingers: list                    # x ranges of the VSS TopMetal2 fingers (reach y=0)
    vdd_fingers: list                    # x ranges of the VDD TopMetal2 fingers (reach the top edge)
    taps: list
    wells: dict                          # PMOS name (p side) -> well net (p side)
    y_in: int                            # INP pin centre
    y_out: int                           # OUTP pin centre
    out_x: int                           # where the OUTP Metal3 wire starts
    sw_plates: dict = field(default_factory=dict)   # k -> (x0, x1, y0) of csw_k's Metal5 plate (swc_k)


def _need_bridge(plate_m5_um2: float, gate_um2: float) -> bool:
    return plate_m5_um2 / max(gate_um2, 1e-6) > 120.0


def draw_half(ly, d: L.LnaDesign, devs: dict, name: str, fault_open: str | None = None,
              rf_scale: float = 1.0) -> HalfInfo:
    """The p half (devices named ...p), y=0 at the inner edge (centre side), x=0 at the block's left edge."""
    cell = ly.create_cell(name)
    taps: list = []

    def dv(n):
        return devs[n][2]

    # ---- units
    slices = []
    for k in (1, 2, 3):
        # gate straps: stage 1's NMOS (INP, fed on Metal3) up to Metal3, the cap-coupled gates up to Metal5
        mn = mk_rmos(ly, f"mn{k}p", dv(f"mn{k}p"), gate_top="Metal3" if k == 1 else "Metal5",
                     strap_w=IN_STRAP_W if k == 1 else 0)
        mp = mk_rmos(ly, f"mp{k}p", dv(f"mp{k}p"), gate_top="Metal5", strap_w=IN_STRAP_W if k == 1 else 0)
        rf = mk_res(ly, f"rf{k}p", dv(f"rf{k}p"))
        rbp = mk_res(ly, f"rbp{k}p", dv(f"rbp{k}p"))
        rl = mk_res(ly, f"rl{k}p", dv(f"rl{k}p")) if f"rl{k}p" in devs else None
        rsw = mk_res(ly, f"rsw{k}p", dv(f"rsw{k}p")) if f"rsw{k}p" in devs else None
        s = Slice(k, mn, mp, rf, rbp, rl, rsw)
        plan_slice(s)
        slices.append(s)
    capdev = {n: dv(n) for n in ("ccp1p", "ccn2p", "ccp2p", "ccn3p", "ccp3p", "csw2p", "csw3p") if n in devs}
    ext = {n: cap_extent(c) for n, c in capdev.items()}
    # bridges for gate-only plates (antenna): plate Metal5 area against the gate area
    bridge = {}
    for n, mos in (("ccp1p", slices[0].mp), ("ccn2p", slices[1].mn), ("ccp2p", slices[1].mp),
                   ("ccn3p", slices[2].mn), ("ccp3p", slices[2].mp)):
        w, h = ext[n]
        bridge[n] = _need_bridge(w * h * 1e-6, mos.gate_area)
    left_lane = {k: (7500 if any(bridge[f"cc{t}{k}p"] for t in "np" if f"cc{t}{k}p" in bridge) else 1200)
                 for k in (1, 2, 3)}

    # ---- seam height: every slice's lower stack and every ccn column below it, plus the inner room
    y_s = max([s.below + 1000 for s in slices] + [ext[n][1] + CAP_GAP // 2 + 3000 for n in ("ccn2p", "ccn3p")])
    # the low-gain shunt caps stand at the inner edge (next to their switches in the centre strip): csw2 in
    # column 3 under ccn3, csw3 in column 4 under the output bar (with rsw3 between)
    if "csw2p" in ext:
        h3 = ext["ccn3p"][1]
        y_s = max(y_s, CSW_Y0 + ext["csw2p"][1] + CSW_GAP + h3 + CAP_GAP // 2)
        # rsw2's swa2 pad (TopMetal1) TM1.b below the o2 bar's joint to ccn3's top plate (see the stage outputs)
        t0, t1 = _tm1_span(ly, capdev["ccn3p"])
        joint_lo = max(t1 - 2620, t0)                  # above ccn3's Metal5 bottom
        y_s = max(y_s, CSW_Y0 + ext["csw2p"][1] + RSW_DY + 1050 + 1640 - joint_lo + h3 + CAP_GAP // 2)
    if "csw3p" in ext:
        y_s = max(y_s, CSW_Y0 + ext["csw3p"][1] + RSW_DY + 1200 + OUT_W // 2 + 500)
    y_s = g5(y_s)

    # ---- x positions
    x = MARGIN + EDGE_W + 2000
    colx = {}
    col_w = {1: ext["ccp1p"][0], 2: max(ext["ccn2p"][0], ext["ccp2p"][0]), 3: max(ext["ccn3p"][0], ext["ccp3p"][0])}
    for s in slices:
        colx[s.k] = (x, x + col_w[s.k])
        x += col_w[s.k] + left_lane[s.k]
        r0, r1 = ring_x(s)
        s.x0 = x - r0
        s.left = x
        s.right = x + (r1 - r0) + s.lane
        x = s.right
    # col 4: OUTP exit, OUT link, csw3 (above)
    x_out_link = x + 1500
    # ---- draw slices
    vss_f, vdd_f = [], []
    exports = {}
    wells = {}
    seam_stack = {}          # k -> (x, y) of the o_k stack in the right lane
    heads = {}               # per slice anchors for later routing
    for s in slices:
        k, X = s.k, s.x0
        mn, mp = s.mn, s.mp
        mn_bot = y_s - SEAM_N - mn.length
        Tr(X, mn_bot).place(cell, mn.cell)
        mp_bot = y_s + SEAM_P
        Tr(X + s.dxp, mp_bot + mp.length, my=True).place(cell, mp.cell)
        mp_top = mp_bot + mp.length
        # rf under mn (heads on top)
        rf_top = mn_bot - 400
        if s.rf.horizontal:
            trf = Tr(X + s.rfx, rf_top - s.rf.ext.top)
        else:
            trf = Tr(X + s.rfx, rf_top - s.rf.ext.top)
        trf.place(cell, s.rf.cell)
        rf_a, rf_b = trf.box(s.rf.a), trf.box(s.rf.b)
        rf_bot = rf_top - s.rf.ext.height()
        # rbp over the VDD band (heads at the bottom): mirrored
        vdd_strip = mp_top + 700
        nw_top = vdd_strip + TAP_L + NW_OVER
        band_top = vdd_strip + TAP_L + BAND_EXT
        rbp_bot = max(nw_top + 700, band_top + 400)
        if s.rbp.horizontal:
            trb = Tr(X + s.rbpx, rbp_bot - s.rbp.ext.bottom)
        else:
            trb = Tr(X + s.rbpx, rbp_bot + s.rbp.ext.top, my=True)
        trb.place(cell, s.rbp.cell)
        rbp_a, rbp_b = trb.box(s.rbp.a), trb.box(s.rbp.b)
        # rings and bands
        r0, r1 = ring_x(s)
        rx0, rx1 = X + r0, X + r1
        vss_strip = rf_bot - 500 - TAP_L
        _ring(cell, "ptap1", rx0, vss_strip, rx1, y_s - 350, taps, None)
        _ring(cell, "ntap1", rx0, y_s + 950, rx1, vdd_strip + TAP_L, taps, f"nw{k}p")
        wells[f"mp{k}p"] = f"nw{k}p"
        route.rect(cell, "Metal1", rx0, vss_strip - BAND_EXT, rx1, vss_strip + TAP_L - 90)      # VSS band
        route.rect(cell, "Metal1", rx0, vdd_strip + 90, rx1, band_top)                          # VDD band
        # source straps into the bands, TopMetal2 fingers
        xsc_n, xsc_p = X + mn.xsc, X + s.dxp + mp.xsc
        ys_n = vss_strip - BAND_EXT // 2 - 100
        ys_p = band_top - BAND_EXT // 2 + 100
        for lay in ("Metal2", "Metal3", "Metal4"):
            xr = mn.xs1 if lay == "Metal2" else mn.xs_m34
            route.rect(cell, lay, X + mn.xs0, ys_n - 400, X + xr, mn_bot + mn.src_y[0])
            xr = mp.xs1 if lay == "Metal2" else mp.xs_m34
            route.rect(cell, lay, X + s.dxp + mp.xs0, mp_top - mp.src_y[0], X + s.dxp + xr, ys_p + 400)
        for xx, yy in ((xsc_n, ys_n), (xsc_p, ys_p)):      # (via arrays: 3 x 3 per level, 2 x 2 TopVia1)
            astack(cell, xx, yy, "Metal1", "TopMetal2", 3, 3, 2, 2)
        # TopMetal2 fingers: VSS from the inner edge over the band up the NMOS source strap, VDD from the top
        # edge down over the band and the PMOS source strap
        fw = SUP_TM2 // 2
        xr = max(TV2_PITCH * (TV2_COLS - 1) + 950, fw)     # (the straps' TopMetal2 right of their centre)
        xr1 = max(TV2_PITCH * (TV2_COLS - 1) + 950, TM1_SRC_W // 2)      # (and their TopMetal1)
        xfn = X + (mn.tm[0] if mn.tm else mn.xsc)
        yfn = mn_bot + mn.tm[2] if mn.tm else ys_n + 1930
        xfn1 = xfn + (xr if mn.tm else fw)      # (the VSS finger as wide as the strap it feeds)
        route.rect(cell, "TopMetal2", xfn - fw, 0, xfn1, yfn)
        yb_n = ys_n - 1930
        if yb_n < 1640 + 100:          # (near the inner edge: down onto the centre bus, no TM2.b notch)
            yb_n = 0
        route.rect(cell, "TopMetal2", min(xfn - fw, xsc_n - 1930), yb_n, max(xfn1, xsc_n + 1930), ys_n + 1930)
        vss_f.append((xfn - fw, xfn1))
        if mn.tm:      # join the band stack's TopMetal1 and TopMetal2 to the strap (no gap between them)
            route.rect(cell, "TopMetal1", xfn - TM1_SRC_W // 2, ys_n, xfn + xr1, mn_bot + mn.tm[1] + 500)
            route.rect(cell, "TopMetal2", xfn - fw, ys_n, xfn + xr, mn_bot + mn.tm[1] + 500)
        xfp = X + s.dxp + (mp.tm[0] if mp.tm else mp.xsc)
        yfp = mp_top - mp.tm[2] if mp.tm else ys_p - 1930
        route.rect(cell, "TopMetal2", min(xfp - fw, xsc_p - 1930), ys_p - 1930, max(xfp + fw, xsc_p + 1930),
                   ys_p + 1930)
        vdd_f.append((xfp - fw, xfp + fw, yfp))
        if mp.tm:
            route.rect(cell, "TopMetal1", xfp - TM1_SRC_W // 2, mp_top - mp.tm[1] - 500, xfp + xr1, ys_p)
            route.rect(cell, "TopMetal2", xfp - fw, mp_top - mp.tm[1] - 500, xfp + xr, ys_p)
        heads[k] = dict(rf_a=rf_a, rf_b=rf_b, rbp_a=rbp_a, rbp_b=rbp_b, mn_bot=mn_bot, mp_bot=mp_bot, mp_top=mp_top,
                        rbp_top=rbp_bot + s.rbp.ext.height(), rx0=rx0, rx1=rx1, vss_strip=vss_strip,
                        band_top=band_top)
        # gate bars: mn bar down to the rf head a; mp bar up (Metal2 across the VDD band) to rbp head a
        bx0, bx1 = X + GATE_X - 170, X + GATE_X + 170
        route.rect(cell, "Metal1", bx0, rf_a.bottom, bx1, mn_bot + mn.bar.top)
        if rf_a.left > bx1 or rf_a.right < bx0:
            route.rect(cell, "Metal1", min(rf_a.left, bx0), rf_a.bottom, max(rf_a.right, bx1), rf_a.top)
        pbx = X + s.dxp + GATE_X
        # (the bar's Metal2 strap runs on over the VDD band to rbp's head a)
        ya = (rbp_a.bottom + rbp_a.top) // 2
        xa = (rbp_a.left + rbp_a.right) // 2
        route.rect(cell, "Metal2", X + s.dxp + GATE_VX - 100, mp_top - mp.bar.bottom - 600, pbx + 170, ya + 260)
        if abs(xa - pbx) > 0:
            route.rect(cell, "Metal2", min(xa, pbx) - 145, ya - 145, max(xa, pbx) + 145, ya + 145)
        stack(cell, xa, ya, "Metal1", "Metal2", horizontal=True)
        # drain strap: from the lowest o connection to the top of mp's drains
        xd = X + s.xd
        yb = (rf_b.bottom + rf_b.top) // 2          # (Metal2 only: the head row carries the serpentine's bars)
        xb = (rf_b.left + rf_b.right) // 2
        stack(cell, xb, yb, "Metal1", "Metal2", horizontal=True)
        route.rect(cell, "Metal2", min(xb, xd) - 145, yb - 145, max(xb, xd) + 145, yb + 145)
        d_lo = yb - 145
        d_hi = mp_top - mp.drn_y[0] + 105
        route.rect(cell, "Metal2", xd - 145, d_lo, xd + 145, d_hi)
        # right lane
        lane0 = rx1 + NW_OVER + LANE_GAP
        x_os = lane0 + 1200
        seam_stack[k] = (x_os, y_s)
        if k == 2:        # the o2_l link to the centre leaves from the lane
            route.rect(cell, "Metal2", xd - 145, y_s - 145, x_os + 145, y_s + 145)
        if s.rl is not None:
            rl = s.rl
            rl_top = y_s - 1300
            if rl.n % 2 == 1 and not rl.horizontal:
                trl = Tr(lane0 + 200, rl_top - rl.ext.top)
            else:
                trl = Tr(lane0 + 200, rl_top + rl.ext.bottom, my=True) if not rl.horizontal else \
                    Tr(lane0 + 610, rl_top - rl.ext.top)
            trl.place(cell, rl.cell)
            a, b = trl.box(rl.a), trl.box(rl.b)
            ya = (a.bottom + a.top) // 2
            xa = (a.left + a.right) // 2
            stack(cell, xa, ya, "Metal1", "Metal2", horizontal=True)
            route.rect(cell, "Metal2", xd - 145, ya - 145, xa, ya + 145)
            if ya - 145 < d_lo:
                route.rect(cell, "Metal2", xd - 145, ya - 145, xd + 145, d_lo + 10)
            xb, yb_ = (b.left + b.right) // 2, (b.bottom + b.top) // 2
            stack(cell, xb, yb_, "Metal1", "Metal4")
            route.rect(cell, "Metal4", xb - 145, 0, xb + 145, yb_ + 260)
            exports[f"ct{k}"] = (xb, "Metal4")
        # vbp head: Metal4 up to the top edge (drawn once the top is known)
        heads[k]["vbp"] = ((rbp_b.left + rbp_b.right) // 2, (rbp_b.bottom + rbp_b.top) // 2)
        heads[k]["bar_n"] = (mn_bot + mn.bar.bottom, mn_bot + mn.bar.top)
        heads[k]["bar_p"] = (mp_top - mp.bar.top, mp_top - mp.bar.bottom)
        heads[k]["gate_n"] = (X + GATE_VX, mn_bot + mn.bar.top - 400)         # (the bars' via columns)
        heads[k]["gate_p"] = (X + s.dxp + GATE_VX, mp_top - mp.bar.top + 400)
        heads[k]["xd"] = xd

    # ---- caps
    caps = {}
    for k in (1, 2, 3):
        c0, c1 = colx[k]
        for t in ("n", "p"):
            nm = f"cc{t}{k}p"
            if nm not in capdev:
                continue
            w, h = ext[nm]
            x0 = c1 - w                     # right aligned: the gate side
            y0 = y_s - CAP_GAP // 2 - h if t == "n" else y_s + CAP_GAP // 2
            caps[nm] = put_cap(ly, cell, capdev[nm], x0 + 600, y0 + 600)
    # the low-gain shunt caps at the inner edge, right above their switches in the centre strip: csw2 left aligned
    # in column 3 under ccn3, csw3 in column 4 right of the OUT link
    for k, xc in ((2, colx[3][0]), (3, x_out_link + OUT_CSW_DX)):
        nm = f"csw{k}p"
        if nm in capdev:
            caps[nm] = put_cap(ly, cell, capdev[nm], xc + 600, CSW_Y0 + 600)
    if "csw2p" in caps and caps["csw2p"].m5.right > colx[3][1]:
        raise LayoutError(f"csw2 ({ext['csw2p'][0] / 1000:.1f} um) is wider than column 3 "
                          f"({(colx[3][1] - colx[3][0]) / 1000:.1f} um)", where="LNA layout",
                          fix="report this design to the layout owner")
    # ---- gate connections: plate Metal5 -> the gate bar's Metal5 strap (directly or over a TopMetal2 bridge),
    # over a band LINK_H tall (one square of Metal5 instead of a 0.29 um line and a single-via stack)
    for k in (1, 2, 3):
        for t in ("n", "p"):
            nm = f"cc{t}{k}p"
            if nm not in caps:
                continue
            c = caps[nm]
            gx, gy = heads[k]["gate_" + t]
            b0, b1 = heads[k]["bar_" + t]
            if t == "n":
                gy = min(gy, c.m5.top - 400)
            else:
                gy = max(gy, c.m5.bottom + 400)
            lo, hi = b0 + 100, b1 - 100
            if not bridge[nm]:
                lo, hi = max(lo, c.m5.bottom + 300), min(hi, c.m5.top - 300)
            if t == "n":
                y1 = min(hi, max(gy + 300, lo + 600))
                y0 = max(lo, y1 - LINK_H)
            else:
                y0 = max(lo, min(gy - 300, hi - 600))
                y1 = min(hi, y0 + LINK_H)
            if y1 - y0 < 600:
                raise LayoutError(f"{nm}: no room for the plate-to-gate link (gate bar {b0}..{b1}, plate "
                                  f"{c.m5.bottom}..{c.m5.top})", where="LNA layout",
                                  fix="report this design to the layout owner")
            if not bridge[nm]:
                route.rect(cell, "Metal5", c.m5.right - 100, y0, gx + 100, y1)
            else:
                xb1 = c.m5.right + 1900                  # on a Metal5 tab out of the plate
                xb2 = xb1 + 3900                         # gate side landing
                route.rect(cell, "Metal5", c.m5.right - 100, gy - 730, xb1 + 310, gy + 730)
                astack(cell, xb1, gy, "Metal5", "TopMetal2", tcols=1, trows=2)
                astack(cell, xb2, gy, "Metal5", "TopMetal2", tcols=1, trows=2)
                route.rect(cell, "TopMetal2", xb1 - 1000, gy - 1000, xb2 + 1000, gy + 1000)
                route.rect(cell, "Metal5", xb2 - 310, min(y0, gy - 730), gx + 100, max(y1, gy + 730))
    # ---- stage outputs: seam stack -> TopMetal1 bar on the next column's top plates
    bars = {}
    for k in (1, 2):
        # the output node o_k: a via array stack on the drain strap at the seam (3 x 3 vias per level, three
        # TopVia1; 4 x 4 gained nothing: its pads add as much C as it takes R), its TopMetal1 pad (1.64 um tall:
        # TM1.b to the source straps' TopMetal1) the start of the bar
        xd_k, ys = heads[k]["xd"], y_s
        astack(cell, xd_k, ys, "Metal2", "TopMetal1", 3, 3, 3, 1)
        cn, cp = caps[f"ccn{k + 1}p"], caps[f"ccp{k + 1}p"]
        bx0 = min(cn.tm1.left, cp.tm1.left)
        bar_lo, bar_hi = cn.tm1.top - 2000, cp.tm1.bottom + 2000
        cut = fault_open == f"o{k}p"
        bars[k] = dict(x0=bx0, lo=bar_lo, joints=[])
        xp0, xp1 = xd_k - SEAM_TM1 // 2, xd_k + SEAM_TM1 // 2
        if cut:   # the stack keeps its pad, the bar starts one TM1 space away: the caps lose o_k
            route.rect(cell, "TopMetal1", xp0, ys - 820, xp1, ys + 820)
            route.rect(cell, "TopMetal1", xp1 + 1700, ys - 820, bx0 + 1640, ys + 820)
        else:
            route.rect(cell, "TopMetal1", xp0, ys - 820, bx0 + 1640, ys + 820)
        route.rect(cell, "TopMetal1", bx0, bar_lo, bx0 + 1640, bar_hi)
        for c in (cn, cp):
            if c.tm1.left > bx0 + 1640:
                yy = c.tm1.top - 1800 if c is cn else c.tm1.bottom + 1800
                yy = max(c.tm1.bottom + 820, yy) if c is cn else min(c.tm1.top - 820, yy)
                route.rect(cell, "TopMetal1", bx0, yy - 820, c.tm1.left + 1000, yy + 820)
                bars[k]["joints"].append((yy - 820, yy + 820))
    # the o1/o2 links to the centre: o1 from ccn2's bottom right corner, o2 from slice 2's seam stack
    # (Metal4 straight down through the right lane) and from ccn3's bottom right corner
    for k in (2, 3):
        c = caps[f"ccn{k}p"]
        xl = c.tm1.right - 820
        if k == 3 and "csw2p" in caps:      # (its TopMetal1 pad TM1.b clear of csw2's top plate below)
            xl = max(xl, caps["csw2p"].tm1.right + 1640 + 820)
            if xl + 1000 > slices[2].left:
                raise LayoutError("no room for the o2 link between csw2 and slice 3", where="LNA layout",
                                  fix="report this design to the layout owner")
        yl = c.m5.bottom - 900
        route.rect(cell, "TopMetal1", xl - 820, yl - 820, xl + 820, c.tm1.bottom + 1640)
        if xl - 820 > c.tm1.right - 1640:      # (moved right of the plate: a tab over to it)
            route.rect(cell, "TopMetal1", c.tm1.right - 1640, c.tm1.bottom, xl + 820, c.tm1.bottom + 1640)
        stack(cell, xl, yl, "Metal4", "TopMetal1")
        route.rect(cell, "Metal4", xl - 145, 0, xl + 145, yl + 260)
        exports[f"o{k - 1}_r"] = (xl, "Metal4")
    x_os2, ys2 = seam_stack[2]
    astack(cell, x_os2, ys2, "Metal2", "Metal4", 2, 2)
    route.rect(cell, "Metal4", x_os2 - 145, 0, x_os2 + 145, ys2 + 260)
    exports["o2_l"] = (x_os2, "Metal4")
    # ---- stage 1 input: INP at the left edge (Metal3) -> mn1 gate bar, ccp1 top plate; rf1 head a is on the bar
    s1 = slices[0]
    y_in = heads[1]["mn_bot"] + (s1.mn.bar.bottom + s1.mn.bar.top) // 2 + IN_FEED_H // 2 - 150
    gx = s1.x0 + GATE_VX
    # The input feed is in series with the 50 ohm source: a wide Metal3 strip into the middle of the bar's
    # Metal2/Metal3 straps (a single 0.3 um line and single vias cost about 30 ohm: 2 dB of gain and 1 dB of NF
    # post-layout; the feed at the bar's end cost 1.8 ohm along the straps).
    route.rect(cell, "Metal3", 0, y_in - IN_FEED_H + 150, gx + 100, y_in + 150)
    c = caps["ccp1p"]
    xt = c.tm1.left + 820
    yt = y_in - IN_FEED_H + 950          # low in the feed: its Metal5 pad clear of the plate above
    route.rect(cell, "TopMetal1", xt - 820, yt - 820, xt + 820, c.tm1.bottom + 1640)
    _via(cell, xt, yt, "Metal3", "TopMetal1", 2, 2)
    # ---- stage 3 output: seam stack (Metal2 -> Metal3) -> OUTP to the right edge (drawn by the top cell from
    # out_x); the OUT link down to the centre
    # (a via array stack on the drain strap at the seam, then a Metal3 bar OUT_W tall: Metal3 only, a parallel
    # Metal4 bar added 4 fF on OUT and cost more than its resistance; the output drives only the 36 fF detector.
    # Running the pin branch over csw3's top plate on TopMetal2 instead saved 1.7 fF of Metal3 but its two via
    # stacks and the bar's edges put as much back)
    x_os3 = heads[3]["xd"]
    astack(cell, x_os3, y_s, "Metal2", "Metal3", 3, 3)
    route.rect(cell, "Metal3", x_os3 - 555, y_s - OUT_W // 2, x_out_link + 145, y_s + OUT_W // 2)
    astack(cell, x_out_link, y_s, "Metal3", "Metal4", 1, 3)
    route.rect(cell, "Metal4", x_out_link - 145, 0, x_out_link + 145, y_s + 260)
    exports["out"] = (x_out_link, "Metal4")
    # ---- low-gain shunt: rsw_k lies just above its csw plate (horizontal: head a left, head b right).  Head b: a via
    # array stack up to TopMetal1 onto the top plate (swa_k).  Head a: stage 2, a stack up into the o2 TopMetal1 bar
    # (extended down to it, TM1.b clear of the top plate); stage 3, a stack up to the OUT link (Metal4).  The bottom
    # plate (swc_k) faces the centre strip, where the switch stands right under it (draw_centre).
    top_occ = [(s.left, s.right, heads[s.k]["rbp_top"]) for s in slices]
    for nm, c in caps.items():
        top_occ.append((c.m5.left, c.m5.right, c.m5.top))
    sw_plates = {}
    for k in (2, 3):
        nm = f"csw{k}p"
        if nm not in caps:
            continue
        cap, rw = caps[nm], slices[k - 1].rsw
        if rw is None or not rw.horizontal:
            raise LayoutError(f"rsw{k}: a serpentine low-gain shunt resistor is not drawn", where="LNA layout",
                              fix="report this design to the layout owner")
        yr = cap.m5.top + RSW_DY
        if k == 2:
            b2 = bars[2]
            xa_s = b2["x0"] + 820
            xb_s = max(xa_s + 3400, cap.tm1.left + 820)
            route.rect(cell, "TopMetal1", b2["x0"], yr - 1050, b2["x0"] + 1640, b2["lo"] + 10)
            clash = [j for j in b2["joints"] if j[0] < yr + 1050 + 1640]
            if yr - 1050 - cap.tm1.top < 1640 or clash:
                raise LayoutError(f"rsw2 does not fit between csw2 and the o2 bar (joints {clash})",
                                  where="LNA layout", fix="report this design to the layout owner")
            a_top = "TopMetal1"
        else:
            xa_s = x_out_link
            xb_s = max(xa_s + 1700, cap.tm1.left + 820)
            a_top = "Metal4"
        xc = (xa_s + xb_s) // 2
        trw = Tr(g5(xc - rw.lseg / 2), g5(yr - rw.w / 2))
        trw.place(cell, rw.cell)
        a, b = trw.box(rw.a), trw.box(rw.b)
        ya = (a.bottom + a.top) // 2
        route.rect(cell, "Metal1", xa_s - 310, a.bottom, a.right, a.top)
        route.rect(cell, "Metal1", b.left, b.bottom, xb_s + 310, b.top)
        rows = n_vias(a.height() - 10)
        if a_top == "TopMetal1":
            astack(cell, xa_s, ya, "Metal1", "TopMetal1", 2, rows, 1, 2)
        else:
            astack(cell, xa_s, ya, "Metal1", "Metal4", 2, rows)
        astack(cell, xb_s, ya, "Metal1", "TopMetal1", 2, rows, 1, 2)
        route.rect(cell, "TopMetal1", xb_s - 820, cap.tm1.top - 820, xb_s + 820, ya)
        sw_plates[k] = (cap.m5.left, cap.m5.right, cap.m5.bottom)
    # ---- top edge, vbp links, VDD fingers
    height = max(t for (_, _, t) in top_occ) + 2500        # (the VDD bus 1.5 um clear of the top plates)
    vbp = {}
    for k in (1, 2, 3):
        xv, yv = heads[k]["vbp"]
        stack(cell, xv, yv, "Metal1", "Metal4")
        route.rect(cell, "Metal4", xv - 145, yv - 260, xv + 145, height)
        vbp[f"vbp{k}"] = xv
    for (f0, f1, yb) in vdd_f:
        route.rect(cell, "TopMetal2", f0, yb, f1, height)
    width = max([x_out_link + 6000] + [c.m5.right + 2500 for c in caps.values()])
    return HalfInfo(cell, height, width, exports, vbp, vss_f, [(a, b) for a, b, _ in vdd_f], taps, wells,
                    y_in, y_s, x_os3, sw_plates)


# =========================================================================== the centre strip

@dataclass
class CentreInfo:
    cell: object
    taps: list
    glo_x0: int


def draw_centre(ly, devs: dict, half: HalfInfo, hc2: int, x_right: int, faults: "Faults", name: str,
                cx3_at_out: bool = True) -> CentreInfo:
    """Centre strip (absolute coordinates, y=0 on the axis, the halves' inner edges at +-hc2):
    cross-coupled caps with their links, the two low-gain switches with rsd, the rl centre taps."""
    cell = ly.create_cell(name)
    taps: list = []
    ex = half.exports

    def m4(x, y0, y1):
        route.rect(cell, "Metal4", x - 145, min(y0, y1), x + 145, max(y0, y1))

    def m5(x, y0, y1, w=300):
        route.rect(cell, "Metal5", x - w // 2, min(y0, y1), x + w // 2, max(y0, y1))

    m4_lines = [x for key, (x, lay) in ex.items() if lay == "Metal4"]
    cx_spans = []
    # ---- centre taps of rl2/rl3: straight through
    for k in (2, 3):
        if f"ct{k}" in ex:
            m4(ex[f"ct{k}"][0], -hc2, hc2)
    # ---- cross-coupled caps: (name of the p-side cap, x of its top-plate net export, x of its bottom-plate
    # net export); the cap pair sits at the top-plate export, the bottom-plate net jogs over to it
    y_c, y_j = 2600, hc2 - 900
    pairs = []
    if "cx2a" in devs:
        pairs.append(("cx2a", "cx2b", ex["o2_l"][0], ex["o1_r"][0]))
    if "cx3a" in devs:
        pairs.append(("cx3a", "cx3b", ex["out"][0], ex["o2_r"][0]) if cx3_at_out else
                     ("cx3a", "cx3b", ex["o2_r"][0], ex["out"][0]))
    for ca, cb, xt, xb in pairs:
        dev = devs[ca][2]
        w = cells.to_dbu(dev.w)
        # plate (top) nets come straight down/up at xt; the caps sit just beside xt, on the side of xb
        sgn = -1 if xb < xt else 1
        for cname, up in ((ca, True), (cb, False)):
            s = 1 if up else -1                       # upper cap: top plate net from the p half (y=+hc2)
            yc = s * y_c
            cxm = xt + sgn * (2400 + w // 2)          # cap centre x
            cap = put_cap(ly, cell, dev, cxm - w // 2, yc - w // 2)
            cx_spans.append((min(xt - 2500, cap.m5.left - 1500), max(xt + 2500, cap.m5.right + 1500)))
            # top plate: Metal4 from the half edge at xt to yc, stack to TopMetal1, TopMetal1 to the plate
            m4(xt, s * hc2, yc)
            stack(cell, xt, yc, "Metal4", "TopMetal1")
            route.rect(cell, "TopMetal1", min(xt - 820, cap.tm1.left), yc - 820, max(xt + 820, cap.tm1.right),
                       yc + 820)
            # bottom plate: the other half's net, from the opposite edge
            xj = xb + (0 if up else 1000 * (1 if sgn > 0 else -1))
            if up:        # from the n half (y=-hc2) straight up at xb
                m4(xb, -hc2, -s * 0 + yc - 1600 * s)
                yb = yc - 1600
            else:         # from the p half: down at xb to y_j, jog (Metal2) to xj, down to the cap
                m4(xb, hc2, y_j)
                stack(cell, xb, y_j, "Metal2", "Metal4", horizontal=True)
                route.rect(cell, "Metal2", min(xb, xj) - 145, y_j - 145, max(xb, xj) + 145, y_j + 145)
                stack(cell, xj, y_j, "Metal2", "Metal4", horizontal=True)
                yb = yc + 1600
                m4(xj, y_j, yb)
            xs = xb if up else xj
            stack(cell, xs, yb, "Metal4", "Metal5", horizontal=True)
            # Metal5 from the link to the plate's near edge
            x_end = cap.m5.right - 300 if sgn > 0 else cap.m5.left + 300
            route.rect(cell, "Metal5", min(xs, x_end) - 145, yb - 145, max(xs, x_end) + 145, yb + 145)
            if not (cap.m5.bottom <= yb <= cap.m5.top):
                ye = cap.m5.bottom + 300 if yb < cap.m5.bottom else cap.m5.top - 300
                # flush with the plate's near edge: a stub just inside it left a notch under M5.b on small plates
                sx0, sx1 = (x_end - 145, cap.m5.right) if sgn > 0 else (cap.m5.left, x_end + 145)
                route.rect(cell, "Metal5", sx0, min(yb, ye) - 145, sx1, max(yb, ye) + 145)
    # ---- low-gain switches: msw with the rsd pair beside it on a ptap strip + VSS rail, right under its csw plates
    # (the p half's above, the n half's mirror image below), in a span of the strip that no Metal4 link and no
    # cross-cap pair crosses; drain and source reach the plates straight up and down (Metal5, SW_JOG wide)
    blocked = [(x - 145 - 500, x + 145 + 500) for x in m4_lines]
    blocked += cx_spans
    glo_x0 = None
    hw = SW_JOG // 2
    for k in (2, 3):
        if k not in half.sw_plates:
            continue
        px0, px1, py0 = half.sw_plates[k]
        y_pl = hc2 + py0 + 400                        # into the plate
        msw = mk_rmos(ly, f"msw{k}", devs[f"msw{k}"][2], thin=True)
        rbs = {side: rotate_block(ly, mk_res(ly, f"rsd{k}{side}", devs[f"rsd{k}{side}"][2]), f"rsd{k}{side}")
               for side in ("p", "n")}
        rw = max(rb.ext.width() for rb in rbs.values())
        left_ext = -msw.x_min + 300                   # from X to the switch's left edge
        right_ext = msw.x_max + 1500 + rw + 700 + 1000 + 300
        X = None
        cand = g5(px0 + max(left_ext, hw + 300 - msw.xsc))
        while cand + msw.xd + hw <= px1 - 300 and cand + right_ext < x_right:
            if all(cand + right_ext <= b0 or cand - left_ext >= b1 for b0, b1 in blocked):
                X = cand
                break
            cand += 200
        if X is None:
            raise LayoutError(f"no room in the centre strip under csw{k} for its low-gain switch (plate {px0}.."
                              f"{px1}, needs {left_ext}+{right_ext}, blocked {sorted(blocked)})",
                              where="LNA layout", fix="report this design to the layout owner")
        blocked.append((X - left_ext, X + right_ext))
        Y = -msw.length // 2
        Tr(X, Y).place(cell, msw.cell)
        xdm, xsm = X + msw.xd, X + msw.xsc
        yd = Y + msw.length + 900
        ys = Y - 900
        yj = hc2 - 700
        route.rect(cell, "Metal2", xdm - 145, Y + msw.drn_y[0] - 105, xdm + 145, yd + 260)
        astack(cell, xdm, yd, "Metal2", "Metal5", 3, 3)
        route.rect(cell, "Metal2", X + msw.xs0, ys - 260, X + msw.xs1, Y + msw.src_y[-1])
        astack(cell, xsm, ys, "Metal2", "Metal5", 3, 3)
        m5(xdm, yd - 310, y_pl, SW_JOG)               # swc: up into csw_k p's bottom plate
        m5(xsm, -y_pl, ys + 310, SW_JOG)              # swd: down into csw_k n's
        # gate bar -> GLO (Metal3 at y=0)
        gx = X + GATE_X
        route.rect(cell, "Metal1", gx - 170, min(Y + msw.bar.bottom, -400), gx + 170, max(Y + msw.bar.top, 400))
        stack(cell, gx, 0, "Metal1", "Metal3", horizontal=True)
        glo_x0 = gx if glo_x0 is None else min(glo_x0, gx)
        # rsd: p side above y=0 with head b (VSS) next to the rail, n side below (rotated serpentines)
        # (head a at +-yj, a Metal5 line over to the drain/source riser; head b towards the rail)
        x0 = X + msw.x_max + 1500
        for side, rb in rbs.items():
            ya_r = (rb.a.bottom + rb.a.top) // 2
            if side == "p":
                t = Tr(x0 - rb.ext.left, yj + ya_r, my=True)
            else:
                t = Tr(x0 - rb.ext.left, -yj - ya_r)
            t.place(cell, rb.cell)
            ext = t.box(rb.ext)
            if min(abs(ext.bottom), abs(ext.top)) < 1000 or max(abs(ext.bottom), abs(ext.top)) > hc2 - 150:
                raise LayoutError(f"rsd{k}{side} does not fit in the centre strip", where="LNA layout")
            a, b = t.box(rb.a), t.box(rb.b)
            ya, xa = (a.bottom + a.top) // 2, (a.left + a.right) // 2
            stack(cell, xa, ya, "Metal1", "Metal5", horizontal=True)
            xl = xdm if side == "p" else xsm
            route.rect(cell, "Metal5", min(xl, xa) - 150, ya - 150, max(xl, xa) + 150, ya + 150)
            yb, xb_ = (b.bottom + b.top) // 2, (b.left + b.right) // 2
            route.rect(cell, "Metal1", xb_ - 150, min(yb, 0), xb_ + 150, max(yb, 0))
        # VSS rail with a ptap strip under the rsd pair, joined to the TopMetal2 bus
        rx0 = X + msw.x_max + 900
        rx1 = x0 + rw + 700
        _tap(cell, "ptap1", rx0, -TAP_L // 2, rx1 - rx0, TAP_L, taps, None)
        xv = rx1 + 1000          # off the GLO track (Metal3 at y=0): a Metal1 stub up to the stack
        route.rect(cell, "Metal1", rx1 - 500, -300, xv + 150, 300)
        route.rect(cell, "Metal1", xv - 150, -300, xv + 150, 1900)
        stack(cell, xv, 1700, "Metal1", "TopMetal1")
        _via(cell, xv, 1700, "TopMetal1", "TopMetal2")
    if faults.short_nets:
        a, b = faults.short_nets
        if {a, b} != {"o2p", "o2n"}:
            raise LayoutError(f"short_nets {faults.short_nets}: only ('o2p', 'o2n') is planted")
        xs = ex["o2_l"][0]
        m4(xs, -y_c, y_c)
    return CentreInfo(cell, taps, glo_x0 if glo_x0 is not None else x_right - 2000)


# =========================================================================== bias island

BIAS_N_ORDER = ["mq1", "mq2", "rq", "msuq1", "msuq2", "mc1", "mc2", "rc", "msuc1", "msuc2", "mo", "rv", "mv", "msv",
                "msk1", "msk2", "msk3"]
BIAS_P_ORDER = ["mqp1", "mqp2", "mqo", "mcp1", "mcp2", "mco", "mbp1", "mbp2", "mbp3"]
BIAS_R_ORDER = ["rsuq", "rsuc"]


def bias_names(d: L.LnaDesign) -> list[str]:
    return [n for n, _, _, _ in L.bias_devices(d.knobs.kc, d.knobs.kv)] + \
        [f"{p}{k}" for k in (1, 2, 3) for p in ("msk", "mbp")]


def draw_island(ly, d: L.LnaDesign, devs_list, x0: int, x1: int, ports: dict, faults: "Faults", name: str):
    """The bias reference as rows of units (Region router), spanning x0..x1; vbp ports at its bottom edge
    (ports: net -> [x, ...]).  Returns (cell, ring cell, height, taps, region)."""
    names = set(bias_names(d))
    bdevs = [x for x in devs_list if x[0] in names]
    rails = {}
    for nm, kind, nodes, dev in bdevs:
        rails[nm] = ("VSS" if dev.kind == "nmos" else "VDD") if kind == "mos" else "VSS"
    for nm in BIAS_R_ORDER:
        rails[nm] = None
    units = make_units(ly, bdevs, rails, {}, {}, set())
    tp = [tap_unit(ly, f"{name}_tap_vdd_r", "VDD", "bottom"), tap_unit(ly, f"{name}_tap_vdd_f", "VDD", "top"),
          tap_unit(ly, f"{name}_tap_vss_r", "VSS", "bottom"), tap_unit(ly, f"{name}_tap_vss_f", "VSS", "top")]

    def pick(order):
        return [units[n] for n in order if n in units]
    placed = set(BIAS_N_ORDER) | set(BIAS_P_ORDER) | set(BIAS_R_ORDER)
    extra_n = [units[n] for n, k, _, dv in bdevs if n not in placed and not (k == "mos" and dv.kind == "pmos")]
    extra_p = [units[n] for n, k, _, dv in bdevs if n not in placed and k == "mos" and dv.kind == "pmos"]
    rowP = [tp[0]] + pick(BIAS_P_ORDER) + extra_p + [tp[1]]
    rowN = [tp[2]] + pick(BIAS_N_ORDER) + extra_n + [tp[3]]
    rowR = pick(BIAS_R_ORDER)
    ux0, ux1 = x0 + MARGIN + EDGE_W + 2500, x1 - MARGIN - EDGE_W - 2500    # rail ends under the edge straps
    need = max(_natural(r) for r in (rowP, rowN, rowR))
    if need > ux1 - ux0:
        raise LayoutError(f"bias island needs {need / 1000:.1f} um of row, the block gives {(ux1 - ux0) / 1000:.1f}",
                          where="LNA layout", fix="widen the block (report this design to the layout owner)")
    rows = [Row("biasP", _place_row(rowP, ux0, ux1, True), rail="VDD", ring=True, well="nw_bias"),
            Row("biasN", _place_row(rowN, ux0, ux1, True), rail="VSS", ring=True, flip=True),
            Row("biasR", _place_row(rowR, ux0, ux1, True), flip=True)]
    reg = Region(name, rows, x0, x1, ux0, ux1)
    for net, xs in ports.items():
        for x in xs:
            reg.add_port(net, x, top=False)
    reg.route()
    cell = ly.create_cell(name)
    reg.draw(cell, Faults(spacing_cut=faults.spacing_cut) if faults.spacing_cut else None)
    # a low-R net whose two pins face the same channel from neighbouring units of one row also gets a direct
    # Metal2 bar between their risers inside the row (in parallel with its channel route)
    for net in LOWR_NETS:
        found = [(ri, i, u, ux, p) for ri, row in enumerate(rows) for i, (u, ux) in enumerate(row.units)
                 for p in u.pins if p.net == net]
        if len(found) == 2 and found[0][0] == found[1][0] and abs(found[0][1] - found[1][1]) == 1 and \
                found[0][4].side == found[1][4].side == "top":
            row = rows[found[0][0]]
            xs_ = sorted(ux + (p.x - u.x0) for _, _, u, ux, p in found)
            y = row.y(row.y_units + min(u.h for _, _, u, _, _ in found) - 500)
            route.rect(cell, "Metal2", xs_[0] - 145, y - 145, xs_[1] + 145, y + 145)
    ring = ly.create_cell(name + "_rings")
    strips: list = []
    for r in rows:
        if r.rail:
            draw_ring(ring, reg, r, strips, r.well)
    return cell, ring, reg.height, strips, reg


# =========================================================================== build

@dataclass
class LnaLayout:
    layout: object
    top: object
    taps: list             # [(name, TapStrip)]
    wells: dict            # PMOS device name -> n-well net
    bbox_um: tuple         # (left, bottom, right, top)
    area_mm2: float
    pins: dict             # name -> (layer, box)
    faults: Faults
    info: dict = field(default_factory=dict)


def build(d: L.LnaDesign, faults: Faults | None = None, name: str = CELL, verbose: bool = False) -> LnaLayout:
    """Build the LNA layout (in memory)."""
    t0 = time.perf_counter()
    faults = faults or Faults()
    devs_list = L.devices(d, faults.devices)
    devs = {n: (k, nodes, dev) for n, k, nodes, dev in devs_list}
    db = _db()
    ly = cells.new_layout()
    ly.technology_name = "sg13g2"
    top = ly.create_cell(name)
    half = draw_half(ly, d, devs, f"{name}_half")
    half_p = half
    if faults.open_net:
        if faults.open_net not in ("o1p", "o2p"):
            raise LayoutError(f"open_net {faults.open_net}: only o1p / o2p are planted")
        half_p = draw_half(ly, d, devs, f"{name}_half_open", fault_open=faults.open_net)
    hc2 = g5(HC_MIN // 2)
    centre = draw_centre(ly, devs, half, hc2, half.width + 30000, faults, f"{name}_centre")
    W = g5(max(half.width, centre.cell.bbox().right + 4500) + EDGE_W + MARGIN)
    # ---- place halves and centre
    top.insert(db.CellInstArray(centre.cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(half_p.cell.cell_index(), db.Trans(0, hc2)))
    top.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(0, True, 0, -hc2)))
    ytop = hc2 + half.height                  # top edge of the p half; the n half ends at -ytop
    # ---- vbp routing channel under the n half and the left-edge verticals
    xl_v = [MARGIN + 1500 + 800 * i for i in range(3)]          # under the left VDD strap
    y_ch = [-(ytop + 700 + 700 * i) for i in range(3)]
    y_bus_n = y_ch[-1] - 700                  # top of the bottom VDD bus
    # ---- bias island above the top VDD bus
    y_isl = ytop + BUS_W + 700
    ports = {f"vbp{k}": [half.vbp[f"vbp{k}"]] for k in (1, 2, 3)}
    isl, isl_ring, h_isl, isl_strips, reg = draw_island(ly, d, devs_list, 0, W, ports, faults, f"{name}_bias")
    top.insert(db.CellInstArray(isl.cell_index(), db.Trans(0, y_isl)))
    top.insert(db.CellInstArray(isl_ring.cell_index(), db.Trans(0, y_isl)))
    # vbp: p half straight up into the island; n half along the left edge and the channel below it (in a
    # cell of its own: a net that lives in the top cell gets a different '$n' name in each kpex run)
    vcell = ly.create_cell(f"{name}_vbp")
    top.insert(db.CellInstArray(vcell.cell_index(), db.Trans(0, 0)))
    for k in (1, 2, 3):
        xv = half.vbp[f"vbp{k}"]
        route.rect(vcell, "Metal4", xv - 145, ytop - 100, xv + 145, y_isl + 100)
        xl = xl_v[k - 1]
        yc = y_ch[k - 1]
        yt = ytop + 1200 + 800 * (k - 1)      # from the p-side drop to the left edge, under the VDD bus
        stack(vcell, xv, yt, "Metal3", "Metal4", horizontal=True)
        route.rect(vcell, "Metal3", xl - 145, yt - 150, xv + 145, yt + 150)
        stack(vcell, xl, yt, "Metal3", "Metal4", horizontal=True)
        route.rect(vcell, "Metal4", xl - 145, yc - 145, xl + 145, yt + 145)
        stack(vcell, xl, yc, "Metal3", "Metal4", horizontal=True)
        route.rect(vcell, "Metal3", xl - 145, yc - 150, xv + 145, yc + 150)
        stack(vcell, xv, yc, "Metal3", "Metal4", horizontal=True)
        route.rect(vcell, "Metal4", xv - 145, yc - 145, xv + 145, -ytop + 100)
    # ---- supplies: VDD buses (TopMetal2) above the p half (up to the island's VDD rail) and below the
    # n half, edge straps, the n half's fingers extended over the vbp channel; VSS bus along the centre
    vdd_rail_y = y_isl + reg.rows[0].y(0) + RAIL_H // 2
    xs_l0, xs_l1 = MARGIN, MARGIN + EDGE_W
    xs_r0, xs_r1 = W - MARGIN - EDGE_W, W - MARGIN
    route.rect(top, "TopMetal2", xs_l0, ytop - 1000, xs_r1, vdd_rail_y + 1930)
    route.rect(top, "TopMetal2", xs_l0, y_bus_n - BUS_W, xs_r1, y_bus_n)
    for f0, f1 in half.vdd_fingers:
        route.rect(top, "TopMetal2", f0, y_bus_n - 100, f1, -ytop + 100)
    route.rect(top, "TopMetal2", xs_l0, y_bus_n - BUS_W, xs_l1, vdd_rail_y + 1930)
    route.rect(top, "TopMetal2", xs_r0, y_bus_n - BUS_W, xs_r1, vdd_rail_y + 1930)
    for x in range(g5(xs_l1 + 3500), xs_r0 - 3500, 12000):     # (not over the VSS TopMetal1 straps)
        _supply_via(top, x, vdd_rail_y)
    xb0, xb1 = xs_l1 + 2500, xs_r0 - 2500
    # the VSS bus: BUS_NOTCH narrower on both sides (clear of the csw plates' edges and of the links crossing the
    # strip) except where a VSS finger lands, under the VSS pin and at the ends (the VSS jogs' vias)
    bus = db.Region(_box(xb0, -hc2, xb1, hc2))
    for sgn in (1, -1):
        bus -= db.Region(_box(xb0 + 3000, sgn * (hc2 - BUS_NOTCH), xb1 - 3000, sgn * (hc2 + 10)))
    xp = half.vss_fingers[0][0]
    for f0, f1 in half.vss_fingers + [(xp, xp + 3000)]:
        bus += db.Region(_box(max(f0, xb0), -hc2, min(f1, xb1), hc2))
    bus.merge()
    top.shapes(cells.layer(ly, "TopMetal2")).insert(bus)
    # VSS to the island: TopMetal1 under both VDD edge straps, from the ends of the centre bus to the ends of
    # the island's VSS rail (3 x 3 via arrays)
    vss_rail_y = y_isl + reg.rows[1].y(0) - RAIL_H // 2
    for xs0_, xs1_, xbus in ((xs_l0, xs_l1, xb0 + 1200), (xs_r0, xs_r1, xb1 - 1200)):
        xt = (xs0_ + xs1_) // 2
        yj = hc2 - 1300          # the jog to the bus end runs along the top of the centre strip (TM1.b to csw3)
        route.rect(top, "TopMetal1", xt - 1500, yj - 1000, xt + 1500, vss_rail_y + 1050)
        route.rect(top, "TopMetal1", min(xt, xbus) - 1000, yj - 1000, max(xt, xbus) + 1000, yj + 1000)
        _via(top, xbus, yj, "TopMetal1", "TopMetal2")
        for dx in (-1300, 1300):
            _stack_array(top, xt + dx, vss_rail_y, "Metal1", "TopMetal1")
    # ---- pins
    pins = {}
    for net, y in (("INP", hc2 + half.y_in), ("INN", -hc2 - half.y_in)):
        b = _box(0, y - 150, 1000, y + 150)
        route.pin(top, "Metal3", b, net)
        pins[net] = ("Metal3", b)
    for net, y in (("OUTP", hc2 + half.y_out), ("OUTN", -hc2 - half.y_out)):
        x_from = half.exports["out"][0] - 145
        route.rect(top, "Metal3", x_from, y - OUT_W // 2, W, y + OUT_W // 2)
        b = _box(W - 1000, y - 150, W, y + 150)
        route.pin(top, "Metal3", b, net)
        pins[net] = ("Metal3", b)
    route.rect(top, "Metal3", centre.glo_x0 - 145, -150, W, 150)
    b = _box(W - 1000, -150, W, 150)
    route.pin(top, "Metal3", b, "GLO")
    pins["GLO"] = ("Metal3", b)
    b = _box(xs_l0, -4000, xs_l1, 4000)
    route.pin(top, "TopMetal2", b, "VDD")
    pins["VDD"] = ("TopMetal2", b)
    xp = half.vss_fingers[0][0]
    b = _box(xp, -hc2, xp + 3000, hc2)
    route.pin(top, "TopMetal2", b, "VSS")
    pins["VSS"] = ("TopMetal2", b)
    # ---- taps and wells
    strips = list(half.taps) + [TapStrip(s.kind, s.w, s.l, s.well.replace("p", "n") if s.well else None)
                                for s in half.taps] + list(centre.taps) + list(isl_strips)
    taps = [(f"tap{i + 1}", s) for i, s in enumerate(strips)]
    wells = dict(half.wells)
    wells.update({k[:-1] + "n": v[:-1] + "n" for k, v in half.wells.items()})
    for nm, kind, nodes, dev in devs_list:
        if kind == "mos" and dev.kind == "pmos" and nm not in wells:
            wells[nm] = "nw_bias"
    bb = top.dbbox()
    area = bb.width() * bb.height() * 1e-6
    if verbose:
        print(f"  lna layout: {bb.width():.1f} x {bb.height():.1f} um = {area:.4f} mm2 "
              f"({time.perf_counter() - t0:.1f} s)", flush=True)
    return LnaLayout(ly, top, taps, wells, (bb.left, bb.bottom, bb.right, bb.top), area, pins, faults,
                     dict(hc2=hc2, y_s=half.y_out, half_h=half.height, W=W))


# --------------------------------------------------------------------------- taps and the LVS netlist

def _design_key(d: L.LnaDesign, faults: Faults | None) -> str:
    f = faults or Faults()
    blob = json.dumps([d.to_dict(), f.devices, f.open_net, f.short_nets, f.spacing_cut], sort_keys=True,
                      default=str)
    return hashlib.sha1(blob.encode()).hexdigest()


@functools.lru_cache(maxsize=8)
def _cached_facts(key: str, design_json: str, fault_json: str) -> tuple:
    d = L.LnaDesign.from_dict(json.loads(design_json))
    fault = json.loads(fault_json)
    lay = build(d, Faults(devices=fault) if fault else None)
    return tuple(lay.taps), tuple(sorted(lay.wells.items()))


def _facts(d: L.LnaDesign, fault: dict | None) -> tuple:
    f = Faults(devices=dict(fault)) if fault else None
    return _cached_facts(_design_key(d, f), json.dumps(d.to_dict(), default=str),
                         json.dumps(dict(fault or {}), sort_keys=True))


def drawn_taps(d: L.LnaDesign, fault: dict | None = None) -> list[tuple[str, str, list[str], L.Tap]]:
    """The taps the layout draws (with device fault `fault`, if any), as blocks.lna.taps() lists them:
    ptap1 VSS -> sub!, ntap1 VDD -> the n-well net it sits in."""
    taps, _ = _facts(d, fault)
    out = []
    for name, s in taps:
        net2 = "sub!" if s.kind == "ptap1" else s.well
        out.append((name, "tap", ["VSS" if s.kind == "ptap1" else "VDD", net2],
                    L.Tap(s.kind, round(s.w * 1e-9, 12), round(s.l * 1e-9, 12), net2)))
    return out


def well_of(d: L.LnaDesign, fault: dict | None = None) -> dict[str, str]:
    _, wells = _facts(d, fault)
    return dict(wells)


def spice_value(text: str) -> float:
    from ..signoff import spice_number
    return spice_number(text)


def lvs_cdl(d: L.LnaDesign, fault: dict | None = None) -> str:
    """The LVS netlist: render(d, 'cdl'), which writes the bulks in the kit's tap convention (NMOS bulks
    and rppd bodies on ``sub!``, PMOS bulks on the n-well nets this layout draws) at full precision.
    `fault` renders the schematic with a device fault (blocks.lna.devices), to show that a faulty
    layout matches once the schematic is changed the same way."""
    return L.render(d, "cdl", fault)


# --------------------------------------------------------------------------- files and sign-off

@dataclass
class LnaFiles:
    cell: str
    gds: Path
    cdl: Path
    png: Path | None
    layout: LnaLayout

    @property
    def area_mm2(self) -> float:
        return self.layout.area_mm2


def write(d: L.LnaDesign, out_dir: Path | str | None = None, fault: Faults | dict | None = None, name: str = CELL,
          png: bool = True, verbose: bool = True) -> LnaFiles:
    """Write <out_dir>/<name>.gds, the LVS netlist <name>_lvs.cdl (always the nominal schematic)
    and a PNG picture.  `fault` plants one layout fault (see Faults)."""
    if isinstance(fault, dict):
        fault = Faults(devices=fault)
    out_dir = Path(out_dir) if out_dir else L.build_folder()
    if verbose:
        print(f"lna layout -> {out_dir / (name + '.gds')} ({(fault or Faults()).tag()})", flush=True)
    lay = build(d, fault, name, verbose)
    gds = cells.write_gds(lay.layout, out_dir / f"{name}.gds", lay.top)
    cdl = out_dir / f"{name}_lvs.cdl"
    from ..fileio import atomic_write_text
    atomic_write_text(cdl, lvs_cdl(d).replace(".SUBCKT lna ", f".SUBCKT {name} "))
    pic = None
    if png:
        from ..signoff.render import render_png
        pic = render_png(gds, out_dir / f"{name}.png", name, 900, 1400)
    return LnaFiles(name, gds, cdl, pic, lay)


@dataclass
class LnaSignoff:
    files: LnaFiles
    drc: object
    lvs: object

    @property
    def ok(self) -> bool:
        return self.drc.clean and self.lvs.ok


def signoff_layout(d: L.LnaDesign, out_dir: Path | str | None = None, fault: Faults | dict | None = None,
                   name: str = CELL, drc: bool = True, lvs: bool = True) -> LnaSignoff:
    """Write the layout, then run the kit's full DRC and LVS (deep) side by side."""
    from concurrent.futures import ThreadPoolExecutor

    from ..signoff.drc import run_drc
    from ..signoff.lvs import run_lvs
    out_dir = Path(out_dir) if out_dir else L.build_folder()
    f = write(d, out_dir, fault, name)
    with ThreadPoolExecutor(2) as pool:
        jd = pool.submit(run_drc, f.gds, name, out_dir / "drc", threads=1) if drc else None
        jl = pool.submit(run_lvs, f.gds, f.cdl, name, out_dir / "lvs") if lvs else None
        rd = jd.result() if jd else None
        rl = jl.result() if jl else None
    if rd is not None:
        print(f"  {rd.summary()} ({rd.elapsed:.0f} s)", flush=True)
    if rl is not None:
        print(f"  {rl.summary()} ({rl.elapsed:.0f} s)", flush=True)
    return LnaSignoff(f, rd, rl)


def write_lef(gds: Path | str, out: Path | str | None = None, name: str = CELL):
    """Magic LEF of the layout into <out> (default build/lna/lna.lef), checked against the GDS."""
    from ..signoff.lef import write_lef as _lef
    gds = Path(gds)
    out = Path(out) if out else gds.with_suffix(".lef")
    return _lef(gds, name, out, power=("VDD",), ground=("VSS",), run_dir=gds.parent / "lef")


def main(argv=None) -> int:
    """`python -m zest_sizer.layout.lna [--design build/lna/design.json] [--out build/lna]`: layout,
    DRC, LVS and LEF of the sized LNA; exit code 1 unless DRC is clean, LVS matches and the LEF checks."""
    import argparse

    ap = argparse.ArgumentParser(prog="python -m zest_sizer.layout.lna", description=main.__doc__)
    ap.add_argument("--design", default=None, help="design.json (default build/lna/design.json)")
    ap.add_argument("--out", default=None, help="output folder (default <build>/lna)")
    ap.add_argument("--layout-only", action="store_true", help="write GDS and PNG only")
    a = ap.parse_args(argv)
    try:
        d = L.LnaDesign.load(a.design)
        if a.layout_only:
            f = write(d, a.out)
            print(f"  {f.gds} ({f.area_mm2:.4f} mm2), {f.png}")
            return 0
        t0 = time.perf_counter()
        r = signoff_layout(d, a.out)
        lef = write_lef(r.files.gds, r.files.gds.parent / f"{CELL}.lef")
        print(f"  LEF {lef.lef}: {'ok' if lef.ok else '; '.join(lef.problems)}")
        print(f"lna layout sign-off: {'PASS' if r.ok and lef.ok else 'FAIL'} "
              f"({r.files.area_mm2:.4f} mm2, {time.perf_counter() - t0:.0f} s)")
        return 0 if (r.ok and lef.ok) else 1
    except ZestError as exc:
        print(f"error: {exc.message()}")
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
