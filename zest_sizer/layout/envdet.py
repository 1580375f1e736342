"""Layout of the envelope detector from SG13_dev PCells, with our own placement and routing.

Floorplan: the signal-flow strip of slices (squarer, bias, gain stages, last stage) folded into three bands,
so the detector is about as tall as the LNA and sits beside it in the front end (layout/frontend.py: frontend.area
<= 0.15 mm2; as one strip it was 1052 x 71 um, and no cell holding it and the 199 x 233 um LNA came under
0.21 mm2).  One band, in its own coordinates (y up)::

    VDD rail (Metal1) over an ntap strip, NWell under the PMOS units
    top row:    PMOS units (mirrored: gates face down) | cmim units | resistors from VDD  -> Metal4 stubs down
    channel:    one Metal3 track per net (left-edge packed) between a VSS bus and a VDD bus (Metal3)
    bottom row: NMOS units, resistors, cmim units                                           -> Metal2 stubs up
    VSS rail (Metal1) over a ptap strip

The three bands, stacked (x from the left edge, where INP/INN enter)::

    top band     flipped in y     stages k+1..n-1 and the last stage, left to right; OUTP/OUTN at the right end
                 (VDD sides facing, 2 um apart)
    middle band  mirrored in x    stages 1..k, right to left
                 (one shared VSS rail)
    bottom band  flipped in y     squarer (INP/INN at the left end) and bias, left to right

* Crossings: a net used in two bands has a track in each, reaching a Metal4 column at the band ends: bottom to
  middle at the right end (the first stage's gate nets a1p/a1n, vbn, vc1), bottom to top through the middle
  band's right end (vbp, vc2, outermost columns), middle to top at the left end (a(k+1)p/n, vbn, vc1).  The
  columns are 1.6 um apart, so the gate nets crossing there couple little to each other and to the bias.
* Supplies: two TopMetal2 straps at the left end (VDD outermost, then VSS) run over all bands, with via stacks
  (Metal3 to TopMetal2, arrays) down to every band's VDD and VSS bus; the VDD and VSS pins are on these straps
  (the front end joins them to the LNA's).  Inside a band: wide VSS risers from the rail to the VSS bus per
  slice, a Metal4 riser per VDD-rail group to the VDD bus, as before.
* Stage slices: the pair flanked by its gate-bias resistors rb (mirrored) and the tail in the bottom row; the
  loads rl and the next stage's coupling caps in the top row, aligned to the slice's right end, so the caps'
  gate-side plates face the next slice's pair across a short track.  With rb in the bottom row (it was in the
  top row, 123 um wide against 39 um below) a stage slice is 96 um wide.
* What the fold costs (KLayout-PEX, CI corners, against the strip): the two gate-net pairs that cross between
  bands (a1, a(k+1)) carry about 5 fF more each; the worst envelope went from 41.8 to 40.4 mV (ss, limit 20 mV),
  the rise from 2.38 to 2.34 ns, idd from 1.077 to 1.087 mA.  The block went from 1052 x 71 um (0.074 mm2) to
  316 x 190 um (0.060 mm2).
* Every device is a kit PCell (nmos, pmos, rppd, cmim) wrapped in a small unit cell that adds the
  gate strap and contact, the drain strap (Metal2 across the drain columns), the source strap (Metal1 below
  the device) and, where a terminal is not a rail, a Metal2 riser.  Units expose pins as points.
* Matching: the squaring pair msq1/msq2 sits mirror-symmetric about one axis, flanked by the replica
  msq3/msq4 (msq3 msq1 | msq2 msq4), the cascodes, Rf and PMOS loads and every stage pair are mirrored
  pairs too.  A ptap guard ring surrounds the squarer quad.
* Taps are drawn by hand (Activ + pSD/n+ + Cont + Metal1): plain ties, so NMOS bulks and the resistor
  substrate are the VSS net and PMOS bulks the VDD net (no tap devices in the schematic).
* Faults (layout only; the schematic stays nominal): ``open_tail`` cuts the drain of the first stage's
  tail from its net, ``mis_size`` draws the squarer quad at another gate length, ``spacing_cut`` moves a Metal1 pad
  to 10 nm below the Metal1 spacing rule.

Runs in-process (pip klayout) or under ``klayout -zz`` (:func:`main`, used by :func:`build_with_klayout`):
the geometry is the same, it comes from the kit's PCell code either way.
"""

from __future__ import annotations

import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..blocks import envdet as E
from . import cells, route

CELL = "envdet"
UNIT_GAP = 1000          # nm between units in a row
TRACK_W = 300            # Metal3 track width
TRACK_PITCH = 800
STUB_W = 290             # Metal2/Metal4 stub width (= via pad width)
RAIL_H = 3000            # VDD rail height over the PMOS groups (Metal1 + Metal2)
VSS_H = 6000             # VSS rail height (Metal1 + Metal2): a few mV of drop at most along the block
VDD_BUS = 3000           # Metal3 VDD bus along the top of the channel (feeds the PMOS groups and the loads)
RISER_W = 1600           # Metal4 riser from a PMOS group's VDD rail down to the bus
M1_SPACE = 180


def _db():
    return cells.db()


def g5(v: float) -> int:
    """Snap a coordinate (nm) to the kit's 5 nm grid."""
    return int(round(v / 5.0)) * 5


def _pad(cell, layer: str, x: int, y: int) -> None:
    """A min-area landing pad (vertical, 290 x 520 nm; Metal1 290 x 320) centred on a via."""
    h = 160 if layer == "Metal1" else 260
    route.rect(cell, layer, x - 145, y - h, x + 145, y + h)


@dataclass
class Pin:
    net: str
    x: int
    y: int               # where the stub starts (unit coordinates until placed)


@dataclass
class Unit:
    name: str
    cell: object
    pins: list = field(default_factory=list)        # Pin (stub layer: Metal2 for all unit pins)
    rails: list = field(default_factory=list)       # (net, x0, x1, y): Metal1 reaching the unit's outer edge
    kind: str = "mos"
    cap_pins: bool = False                          # pins are on Metal4 (caps) instead of Metal2


# --------------------------------------------------------------------------- units

def _via(cell, x, y, b, t):
    return route.via(cell, x, y, b, t)


def mos_unit(ly, name: str, dev: E.Mos, nets: dict, rail: str, width_scale: float = 1.0) -> Unit:
    """A MOS with its straps, drawn with the channel above (+y).  nets: d, g, s.  A source on `rail`
    gets a Metal1 strap reaching the unit's bottom edge; any other source a Metal2 riser at the right."""
    cell = ly.create_cell(f"u_{name}")
    w = dev.w * width_scale
    pc = cells.nmos(ly, w, dev.l, dev.ng) if dev.kind == "nmos" else cells.pmos(ly, w, dev.l, dev.ng)
    route.place(cell, pc, 0, 0)
    g = cells.mos_geometry(pc)
    act, sd, gates = g.active, list(g.sd), list(g.gates)
    sources, drains = sd[0::2], sd[1::2]
    u = Unit(name, cell)
    # source strap below the device
    ys_top = act.bottom - 300
    ys_bot = ys_top - 320
    for s in sources:
        route.rect(cell, "Metal1", s.left, ys_bot, s.right, act.bottom + 100)
    x_right = sd[-1].right
    x_s = g5(sd[-1].right + 450)
    strap_x1 = x_s + 145 if nets["s"] != rail else x_right
    route.rect(cell, "Metal1", sd[0].left, ys_bot, strap_x1, ys_top)
    if nets["s"] == rail:
        u.rails.append((rail, sd[0].left, x_right, ys_bot))
    else:
        ysm = g5((ys_bot + ys_top) / 2)
        _via(cell, x_s, ysm, "Metal1", "Metal2")
        u.pins.append(Pin(nets["s"], x_s, ysm))
    # drains: via on each column at mid height, Metal2 strap
    y_mid = g5((act.bottom + act.top) / 2)
    for d in drains:
        _via(cell, g5(d.center().x), y_mid, "Metal1", "Metal2")
    if len(drains) > 1:
        route.hwire(cell, "Metal2", g5(drains[0].center().x) - 145, g5(drains[-1].center().x) + 145, y_mid, 200)
    xd = g5(min(drains, key=lambda b: abs(b.center().x - act.center().x)).center().x)
    u.pins.append(Pin(nets["d"], xd, y_mid))
    # gate: poly strap above the active over all fingers, contact at the left end
    gtop = max(b.top for b in gates)
    x_gc = g5(sd[0].left - 330)
    y_gc = g5(gtop + 160)
    route.rect(cell, "GatPoly", x_gc - 150, gtop - 10, gates[-1].right, gtop + 330)
    _via(cell, x_gc, y_gc, "GatPoly", "Metal1")
    _via(cell, x_gc, y_gc, "Metal1", "Metal2")
    _pad(cell, "Metal1", x_gc, y_gc)
    u.pins.append(Pin(nets["g"], x_gc, y_gc))
    return u


RES_GAP = 900            # nm between the bounding boxes of two serpentine pieces


def serpentine(ly, name: str, dev: E.Res):
    """The rppd pieces of `dev` side by side (vertical bodies, x = k * pitch), joined by Metal1 bars
    alternately at the top and the bottom heads.  Returns (cell, head A, head B): A = bottom head of the
    first piece, B = top head of the last one (the piece count is odd)."""
    pc = cells.rppd(ly, dev.w, dev.l_segment)
    n = dev.segments
    if n % 2 == 0:
        raise ValueError(f"{name}: serpentine needs an odd piece count, got {n}")
    body = ly.create_cell(f"s_{name}")
    pitch = pc.bbox().width() + RES_GAP
    m1 = _db().Region(pc.begin_shapes_rec(cells.layer(ly, "Metal1"))).merged()
    bot, top = sorted((p.bbox() for p in m1.each()), key=lambda bx: bx.bottom)
    for k in range(n):
        route.place(body, pc, k * pitch, 0)
    for k in range(n - 1):
        pad = top if k % 2 == 0 else bot
        route.rect(body, "Metal1", pad.left + k * pitch, pad.bottom, pad.right + (k + 1) * pitch, pad.top)
    return body, bot, top.moved(_db().Vector((n - 1) * pitch, 0))


def res_unit(ly, name: str, dev: E.Res, nets: tuple[str, str], rail: str | None, rotate: bool = False) -> Unit:
    """An rppd serpentine (see serpentine()).  Unrotated: bodies vertical, nets[1] at the top head of the last
    piece, nets[0] at the bottom head of the first (a Metal1 strap to the unit bottom when it is `rail`,
    otherwise a Metal2 riser at the left).  Rotated (VSS resistors of the bottom row): bodies horizontal,
    nets[0] (= rail) at the lowest head, strapped down to the rail; nets[1] at the top-left head."""
    cell = ly.create_cell(f"u_{name}")
    body, a, b = serpentine(ly, name, dev)
    u = Unit(name, cell, kind="res")
    if rotate:
        route.place(cell, body, 0, 0, rot=1)           # (x, y) -> (-y, x)
        t = _db().Trans(1, False, 0, 0)
        a, b = a.transformed(t), b.transformed(t)
        u.rails.append((rail, a.left, a.right, a.bottom))
        cx, cy = g5(b.center().x), g5(b.center().y)
        _via(cell, cx, cy, "Metal1", "Metal2")
        u.pins.append(Pin(nets[1], cx, cy))
        return u
    route.place(cell, body, 0, 0)
    cx = g5(b.center().x)
    _via(cell, cx, g5(b.center().y), "Metal1", "Metal2")
    u.pins.append(Pin(nets[1], cx, g5(b.center().y)))
    if nets[0] == rail:
        u.rails.append((rail, a.left, a.right, a.bottom))
    else:
        x_r = g5(body.bbox().left - 450)
        route.rect(cell, "Metal1", x_r - 145, a.bottom, a.right, a.top)
        _via(cell, x_r, g5(a.center().y), "Metal1", "Metal2")
        u.pins.append(Pin(nets[0], x_r, g5(a.center().y)))
    return u


def cap_unit(ly, name: str, dev: E.Cap, nets: tuple[str, str]) -> Unit:
    """A cmim with tabs below it: bottom plate (Metal5 tab) -> via to Metal4 at x = w/4; top plate
    (TopMetal1 tab) -> TopVia1/Metal5/Via4 to Metal4 at x = 3w/4.  nets = (top plate, bottom plate).
    Drawn with the channel below (-y); pins on Metal4."""
    cell = ly.create_cell(f"u_{name}")
    pc = cells.cmim(ly, dev.w, dev.l)
    route.place(cell, pc, 0, 0)
    w = cells.to_dbu(dev.w)
    u = Unit(name, cell, kind="cap", cap_pins=True)
    xb = g5(w / 4)
    route.rect(cell, "Metal5", xb - 500, -3000, xb + 500, -400)
    _via(cell, xb, -2500, "Metal4", "Metal5")
    _pad(cell, "Metal4", xb, -2500)
    u.pins.append(Pin(nets[1], xb, -2500))
    xt = g5(3 * w / 4)
    route.rect(cell, "TopMetal1", xt - 820, -7200, xt + 820, 1200)
    _via(cell, xt, -6380, "Metal4", "TopMetal1")
    _pad(cell, "Metal4", xt, -6380)
    u.pins.append(Pin(nets[0], xt, -6380))
    return u


# --------------------------------------------------------------------------- netlist -> units

@dataclass
class Faults:
    """Layout-only faults (the schematic stays nominal)."""

    open_tail: bool = False          # first gain stage's tail drain left unconnected
    mis_size: float | None = None    # the squarer quad (msq1..msq4) drawn at this gate-length factor (E.mis_sized)
    spacing_cut: bool = False        # a Metal1 pad 10 nm below the Metal1 spacing rule


# Resistors that tie to VSS stay in the bottom row, drawn horizontally (low, next to the rail).  The stage gate-bias
# resistors rb (a_k to vc1/vc2) sit in the bottom row too, next to the stage pair whose gates they bias: the bottom
# row of a stage slice held only the pair and its tail (39 um against 123 um of caps and resistors on top), so the
# slice is now as wide as its wider row (95 um).  Every other resistor sits in the top row with its sensitive end
# toward the channel.  MOS units in the bottom row are a few um tall, so the stubs of the high-impedance nets
# (d1/d2, o*, a*) stay short.
BOTTOM_RES = ("rs", "rcs", "rrta")


def _slices(d: E.EnvDetDesign) -> list[tuple]:
    """Signal-flow slices, left to right (squarer, bias, gain stages, last stage): (bottom row, top row) with
    x-mirror flags, and 'right' where the top row is aligned to the slice's right end.  Each slice holds what its
    nets connect, so most tracks stay inside one slice (short wires on the high-impedance nodes)."""
    n = d.n_stages
    bias = ([("mba", 0), ("mbb", 0), ("msu1", 0), ("msu2", 0), ("rs", 0), ("mdq", 0), ("mdk", 0), ("rcs", 0),
             ("mrda", 0), ("rrta", 0), ("mncb", 0)],
            [("mpa", 0), ("mpb", 1), ("mpq", 0), ("mpk", 0), ("mpc", 0), ("msu3", 0), ("mrdb", 0), ("rrtb", 0),
             ("rvg", 0), ("cvg", 0)])
    # the squarer slice first: the input caps sit next to the INP/INN pins at the left edge, so the pins'
    # tracks (wiring capacitance on the LNA's output) stay a few um long.  The bias slice follows it: only the
    # first stage's gate tracks cross it, and the OUTP/OUTN tracks at the right end run over nothing but the
    # last stage (under a bias slice at the right end, the output coupled back into vg/vcas in the extracted
    # view and the chain regenerated)
    sl = [([("GUARD_L", 0), ("msq3", 0), ("msq1", 0), ("msq2", 1), ("msq4", 1), ("GUARD_R", 0),
            ("mc1", 0), ("mc2", 1)],
           [("cinp", 0), ("cinn", 0), ("rgp", 0), ("rgn", 1), ("mpl1", 0), ("mpl2", 1), ("rf1", 0), ("rf2", 1),
            ("cc1p", 0), ("cc1n", 0)]),
          bias]
    # a stage slice: the pair flanked by its gate-bias resistors, then the tail, in the bottom row; its loads and
    # the next stage's coupling caps in the top row, aligned to the slice's right end, so the caps' gate-side
    # plates (a_k+1: high impedance) face the next slice's pair and resistors across a short track
    for i in range(1, n):
        sl.append(([(f"rb{i}p", 0), (f"ma{i}p", 0), (f"ma{i}n", 1), (f"rb{i}n", 1), (f"mt{i}", 0)],
                   [(f"rl{i}p", 0), (f"rl{i}n", 1), (f"cc{i + 1}p", 0), (f"cc{i + 1}n", 0)], "right"))
    sl.append(([(f"rb{n}p", 0), (f"rb{n}n", 1), (f"rl{n}p", 0), (f"rl{n}n", 1)],
               [("mbp", 0), ("mbn", 1), (f"mt{n}", 0), ("rop", 0), ("ron", 1), ("cop", 0), ("con", 0)]))
    return sl


def _rail_class(u: Unit) -> str | None:
    """Top-row units that need the VDD rail: PMOS (under an NWell) and resistors from VDD."""
    if u.kind == "mos":
        return "pmos"
    return "vddres" if any(r[0] == "VDD" for r in u.rails) else None


def make_units(ly, d: E.EnvDetDesign, faults: Faults) -> dict[str, Unit]:
    units = {}
    for name, kind, nodes, dev in d.elements():
        if faults.mis_size and name in ("msq1", "msq2", "msq34"):
            dev = E.lengthened(dev, faults.mis_size)
        if name == "msq34":      # one schematic device, two physical halves (common centroid with msq1/2)
            half = E.Mos(dev.kind, dev.w / 2, dev.l, dev.ng // 2)
            for h in ("msq3", "msq4"):
                units[h] = mos_unit(ly, h, half, {"d": nodes[0], "g": nodes[1], "s": nodes[2]}, "VSS")
            continue
        if kind == "mos":
            rail = "VSS" if dev.kind == "nmos" else "VDD"
            units[name] = mos_unit(ly, name, dev, {"d": nodes[0], "g": nodes[1], "s": nodes[2]}, rail)
        elif kind == "res":
            a, b = nodes
            if "VSS" in nodes:           # bottom row, horizontal, the VSS pad strapped down to the rail
                far, near = ("VSS", b) if a == "VSS" else ("VSS", a)
                units[name] = res_unit(ly, name, dev, (far, near), "VSS", rotate=True)
                continue
            # top row (drawn channel-above, placed flipped): `near` at the pad toward the channel; a VDD end
            # goes straight up to its rail, any other far end gets a riser
            far, near = (a, b) if (a == "VDD" or b.startswith(("a", "d", "o", "g"))) else (b, a)
            if b == "VDD":
                far, near = b, a
            units[name] = res_unit(ly, name, dev, (far, near), "VDD")
        else:
            units[name] = cap_unit(ly, name, dev, (nodes[0], nodes[1]))
    return units


# --------------------------------------------------------------------------- assembly

def _tap_strip(cell, x0, y0, x1, y1, ntap: bool = False) -> None:
    """A plain substrate (ptap, pSD) or well (ntap) tie: Activ, implant, a row of contacts, Metal1."""
    route.rect(cell, "Activ", x0, y0, x1, y1)
    if not ntap:
        route.rect(cell, "pSD", x0 - 100, y0 - 100, x1 + 100, y1 + 100)
    yc = (y0 + y1) // 2
    xc = x0 + 150
    while xc + 80 + 150 <= x1:
        route.rect(cell, "Cont", xc - 80, yc - 80, xc + 80, yc + 80)
        xc += 400
    route.rect(cell, "Metal1", x0 + 50, yc - 150, x1 - 50, yc + 150)


def _tap_vstrip(cell, x0, y0, x1, y1, cont_from: int | None = None) -> None:
    """Vertical ptap strip (for the guard ring sides); contacts from `cont_from` up."""
    route.rect(cell, "Activ", x0, y0, x1, y1)
    route.rect(cell, "pSD", x0 - 100, y0 - 100, x1 + 100, y1 + 100)
    xc = (x0 + x1) // 2
    yc = (cont_from if cont_from is not None else y0) + 150
    while yc + 80 + 150 <= y1:
        route.rect(cell, "Cont", xc - 80, yc - 80, xc + 80, yc + 80)
        yc += 400
    route.rect(cell, "Metal1", xc - 150, y0 + 50, xc + 150, y1 - 50)


@dataclass
class LayoutInfo:
    cell: str
    width_um: float
    height_um: float
    area_mm2: float
    n_tracks: int
    units: int
    pins: tuple = E.PINS
    bands: tuple = ()            # per band (bottom to top): (slices, tracks)


def _trans(mirror_x: bool, flip_y: bool, x: int, y: int):
    """Unit placement: mirrored in x (about the unit's own axis) and/or flipped in y, then moved by (x, y)."""
    db = _db()
    if mirror_x and flip_y:
        return db.Trans(2, False, x, y)
    if mirror_x:
        return db.Trans(2, True, x, y)
    if flip_y:
        return db.Trans(0, True, x, y)
    return db.Trans(0, False, x, y)


@dataclass
class _Rows:
    """x placement of the slices of one band (band coordinates)."""

    bottom: list        # (unit, Trans)
    top: list           # (unit, mirror_x, flip_y, dx, bbox after the transformation, VDD group index or None)
    guard: dict         # GUARD_L / GUARD_R -> x
    groups: list        # [rail class, x0, x1, members] of the top row's VDD-rail groups
    vss_risers: list    # x of the VSS risers (rail to bus), one per slice
    x_end: int          # after the last slice (its 1.5 um gap included)


def _place_x(units: dict, slices: list, x0: int) -> _Rows:
    bottom, topspec, guard, groups, vss_risers = [], [], {}, [], []

    def top_row(trow, xt: int, spec: list, grp: list) -> int:
        cur = None                               # (rail class, x start) of the open VDD-rail group
        for inst, mx in trow:
            u = units[inst]
            c = _rail_class(u)
            if c != (cur[0] if cur else None):
                if cur:
                    grp.append([cur[0], cur[1], xt, []])
                    xt += 2500                   # groups apart (and cmim clear of the NWell)
                cur = (c, xt) if c else None
                if c:
                    xt += 3200                   # room for the group's VDD riser
            flip = u.kind != "cap"
            bb = u.cell.bbox().transformed(_trans(bool(mx), flip, 0, 0))
            spec.append((u, bool(mx), flip, xt - bb.left, bb, len(grp) if cur else None))
            xt += bb.width() + UNIT_GAP
        if cur:
            grp.append([cur[0], cur[1], xt, []])
            xt += 1300
        return xt

    x = x0
    for brow, trow, *align in slices:
        xb = x
        vss_risers.append(xb + 1300)          # a wide riser from the VSS rail to the VSS bus per slice
        xb += 2800
        for inst, mx in brow:
            if inst.startswith("GUARD"):
                guard[inst] = xb
                xb += 2400
                continue
            u = units[inst]
            flip = u.kind == "cap"
            bb = u.cell.bbox().transformed(_trans(bool(mx), flip, 0, 0))
            bottom.append((u, _trans(bool(mx), flip, xb - bb.left, -bb.bottom)))
            xb += bb.width() + UNIT_GAP
        xt = x
        if align and align[0] == "right":        # the top row ends where the bottom row ends
            xt += max(0, xb - top_row(trow, x, [], []))
        xt = top_row(trow, xt, topspec, groups)
        x = max(xb, xt) + 1500
    return _Rows(bottom, topspec, guard, groups, vss_risers, x)


@dataclass
class _Band:
    cell: object
    y_track: dict        # net -> y of its Metal3 track; 'VDD' / 'VSS': the buses (band coordinates)
    n_tracks: int
    rail: tuple          # (y0, y1) of the VSS rail


def _band(ly, cell, units: dict, slices: list, x0: int, width: int, cross: dict, pins_lo=(), pins_hi=(),
          end_risers=()) -> _Band:
    """One band (the old single strip) in `cell`, band coordinates: x from 0 to `width`, the slices from x0,
    the VSS rail at the bottom.  `cross`: net -> x of its crossing columns (the net's track reaches each of
    them and ends in a Metal3-Metal4 via there, which the crossing to another band lands on); `pins_lo` /
    `pins_hi`: block pins at the left / right end of their tracks; `end_risers`: extra VSS risers."""
    db = _db()
    rows = _place_x(units, slices, x0)
    x_min, x_max = 0, width
    if rows.x_end > x_max:
        raise ValueError(f"band {cell.name}: slices end at {rows.x_end} nm, beyond the band width {width} nm")
    for u, t in rows.bottom:
        cell.insert(db.CellInstArray(u.cell.cell_index(), t))
    bottom_top = cell.bbox().top

    pins: list = []            # (net, x, y, row, layer); top-row y filled in later
    rails_b: list = []
    for u, t in rows.bottom:
        for p in u.pins:
            pt = t * db.Point(p.x, p.y)
            pins.append([p.net, pt.x, pt.y, "b", "Metal4" if u.cap_pins else "Metal2"])
        for net, x0_, x1_, yr in u.rails:
            a, b = t * db.Point(x0_, yr), t * db.Point(x1_, yr)
            rails_b.append((net, min(a.x, b.x), max(a.x, b.x), a.y))
    top_pins = []
    for u, mx, flip, dx, bb, gi in rows.top:
        t = _trans(mx, flip, dx, 0)
        for p in u.pins:
            top_pins.append((p.net, (t * db.Point(p.x, p.y)).x))

    # ---- tracks: one per net, left-edge packed
    spans: dict[str, list[int]] = {}
    for net, px, *_ in pins:
        spans.setdefault(net, []).append(px)
    for net, px in top_pins:
        spans.setdefault(net, []).append(px)
    vss_risers = list(end_risers) + rows.vss_risers
    groups = rows.groups
    vdd_risers = [g[1] + 1600 for g in groups]
    spans.pop("VDD", None)                    # VDD and VSS have wide buses (top and bottom of the channel)
    spans.pop("VSS", None)
    for net, xs in cross.items():
        spans.setdefault(net, []).extend(xs)
    for net in pins_lo:
        spans.setdefault(net, []).append(x_min)
    for net in pins_hi:
        spans.setdefault(net, []).append(x_max)
    order = sorted(spans, key=lambda n: min(spans[n]))
    tracks: list[int] = []
    track_of: dict[str, int] = {}
    for net in order:
        lo, hi = min(spans[net]) - 400, max(spans[net]) + 400
        for k, end in enumerate(tracks):
            if lo > end + 800:
                tracks[k] = hi
                track_of[net] = k
                break
        else:
            tracks.append(hi)
            track_of[net] = len(tracks) - 1
    n_tracks = len(tracks)
    y_c0 = bottom_top + 1500
    y_vss_bus = y_c0 + 500 + VDD_BUS // 2
    y0_tracks = y_vss_bus + VDD_BUS // 2 + 600
    y_track = {net: y0_tracks + k * TRACK_PITCH for net, k in track_of.items()}
    y_bus = y0_tracks + n_tracks * TRACK_PITCH + 400 + VDD_BUS // 2
    y_track["VDD"] = y_bus
    y_track["VSS"] = y_vss_bus
    y_c1 = y_bus + VDD_BUS // 2 + 500

    # ---- top row, aligned at its bottom edge above the channel
    y_t0 = y_c1 + 1500
    for u, mx, flip, dx, bb, gi in rows.top:
        t = _trans(mx, flip, dx, y_t0 - bb.bottom)
        cell.insert(db.CellInstArray(u.cell.cell_index(), t))
        for p in u.pins:
            pt = t * db.Point(p.x, p.y)
            pins.append([p.net, pt.x, pt.y, "t", "Metal4" if u.cap_pins else "Metal2"])
        for net, x0_, x1_, yr in u.rails:
            a, b = t * db.Point(x0_, yr), t * db.Point(x1_, yr)
            groups[gi][3].append((min(a.x, b.x), max(a.x, b.x), a.y, y_t0 + bb.height(), u.kind))

    # ---- tracks, the buses, block pins and the crossing vias
    route.hwire(cell, "Metal3", x_min, x_max, y_bus, VDD_BUS)
    route.hwire(cell, "Metal3", x_min, x_max, y_vss_bus, VDD_BUS)
    for net, k in track_of.items():
        lo, hi = min(spans[net]) - 300, max(spans[net]) + 300
        if net in pins_lo:
            lo = x_min
        if net in pins_hi:
            hi = x_max
        route.hwire(cell, "Metal3", lo, hi, y_track[net], TRACK_W)
    for net in pins_lo:
        route.pin(cell, "Metal3", route.box(x_min, y_track[net] - TRACK_W // 2, x_min + 600,
                                            y_track[net] + TRACK_W // 2), net)
    for net in pins_hi:
        route.pin(cell, "Metal3", route.box(x_max - 600, y_track[net] - TRACK_W // 2, x_max,
                                            y_track[net] + TRACK_W // 2), net)
    for net, xs in cross.items():
        for xc in xs:
            _via(cell, xc, y_track[net], "Metal3", "Metal4")
            _pad(cell, "Metal4", xc, y_track[net])

    # ---- stubs
    for net, px, py, row, layer in pins:
        yt = y_track[net]
        if row == "b":
            if layer == "Metal4":
                _via(cell, px, py, "Metal2", "Metal4")
                _pad(cell, "Metal3", px, py)
            route.vwire(cell, "Metal2", px, py - 100, yt + 100, STUB_W)
            _via(cell, px, yt, "Metal2", "Metal3")
        else:
            if layer == "Metal2":
                _via(cell, px, py, "Metal2", "Metal4")
                _pad(cell, "Metal2", px, py)
                _pad(cell, "Metal3", px, py)
            route.vwire(cell, "Metal4", px, yt - 100, py + 100, STUB_W)
            _via(cell, px, yt, "Metal3", "Metal4")

    # ---- VSS rail (Metal1) over a ptap strip
    y_vss1 = -600
    y_vss0 = y_vss1 - VSS_H
    _tap_strip(cell, x_min, y_vss1 - 1300, x_max, y_vss1 - 300)
    # the rail reaches 200 nm past the tap implant at both ends, so the cell box is a metal edge (Magic's
    # LEF box then equals KLayout's)
    route.rect(cell, "Metal1", x_min - 200, y_vss0, x_max + 200, y_vss1)
    for net, x0_, x1_, yr in rails_b:
        route.rect(cell, "Metal1", x0_, y_vss1 - 100, x1_, yr + 50)
    # wide VSS risers from the rail to the bus (via arrays: the output caps' and the vg filter's returns
    # must not share a resistive path with the bias)
    for xr in vss_risers:
        route.via(cell, xr, y_vss0 + VSS_H // 2, "Metal1", "Metal2", 3, 4)
        route.vwire(cell, "Metal2", xr, y_vss0 + VSS_H // 2 - 800, y_vss_bus + 800, RISER_W)
        route.via(cell, xr, y_vss_bus, "Metal2", "Metal3", 3, 4)

    # ---- VDD rail segment over each group (PMOS: NWell and an ntap strip under it), a riser to the bus
    for (cls, g0, g1, members), xr in zip(groups, vdd_risers):
        y_vdd0 = max(m[3] for m in members) + 600
        y_vdd1 = y_vdd0 + RAIL_H
        route.rect(cell, "Metal1", g0, y_vdd0, g1, y_vdd1)
        route.rect(cell, "Metal2", g0, y_vdd0 + 300, g1, y_vdd1)
        xv = g0 + 400
        while xv < g1 - 400:
            _via(cell, xv, y_vdd1 - 450, "Metal1", "Metal2")
            xv += 8000
        if cls == "pmos":
            _tap_strip(cell, g0, y_vdd0 + 300, g1, y_vdd0 + 1300, ntap=True)
            route.rect(cell, "NWell", g0 - 300, y_t0 - 600, g1 + 300, y_vdd1 + 400)
        # a wide riser with via arrays (a single cut is ~17 ohm in the extraction: tens of mV at 0.8 mA)
        yr = y_vdd0 + RAIL_H // 2 + 300
        route.via(cell, xr, yr, "Metal1", "Metal4", 3, 4)
        route.vwire(cell, "Metal4", xr, y_track["VDD"] - 800, yr + 800, RISER_W)
        route.via(cell, xr, y_track["VDD"], "Metal3", "Metal4", 3, 4)
        for x0_, x1_, ym, _, kind in members:
            route.rect(cell, "Metal1", x0_, ym - 50, x1_, y_vdd0 + 100)

    # ---- guard ring around the squarer quad (ptap, tied to the VSS rail)
    if "GUARD_L" in rows.guard and "GUARD_R" in rows.guard:
        gx0 = rows.guard["GUARD_L"] + 600
        gx1 = rows.guard["GUARD_R"] + 600
        gy1 = bottom_top + 700
        _tap_vstrip(cell, gx0, y_vss0 + 300, gx0 + 600, gy1 - 700, cont_from=y_vss1 + 200)
        _tap_vstrip(cell, gx1, y_vss0 + 300, gx1 + 600, gy1 - 700, cont_from=y_vss1 + 200)
        _tap_strip(cell, gx0, gy1 - 600, gx1 + 600, gy1)
        route.rect(cell, "Activ", gx0, gy1 - 800, gx0 + 600, gy1 - 500)
        route.rect(cell, "Activ", gx1, gy1 - 800, gx1 + 600, gy1 - 500)
        route.rect(cell, "Metal1", gx0 + 150, gy1 - 800, gx0 + 450, gy1 - 300)
        route.rect(cell, "Metal1", gx1 + 150, gy1 - 800, gx1 + 450, gy1 - 300)
    return _Band(cell, y_track, n_tracks, (y_vss0, y_vss1))


# Floorplan of the folded strip (global x, nm; the detector's left edge at 0, where the INP/INN pins are)
STRAP_VDD = (500, 4500)      # TopMetal2 VDD strap over all bands (stacks to each band's VDD bus)
STRAP_VSS = (6500, 10500)    # TopMetal2 VSS strap (stacks to each band's VSS bus, over a VSS riser)
LEFT_END = 17000             # the first slice of the middle and top band starts here (global x)
LEFT_B = 12500               # ... and of the bottom band (no crossing columns at its left end: short INP/INN tracks)
COL_PITCH = 1600             # crossing columns (Metal4, 290 wide; 1.3 um apart: little coupling between them)
BAND_GAP = 2000              # between the VDD sides of the middle and the top band
STRAP_END = 2500             # the supply straps end this far beyond their outermost stacks


def _bands(d: E.EnvDetDesign) -> list[list[int]]:
    """Slice indices per band, bottom to top: the squarer and the bias slice, then the gain chain in two halves."""
    chain = list(range(2, len(_slices(d))))
    if len(chain) < 2:
        raise ValueError(f"the folded floorplan needs at least two stage slices, the design has {len(chain)}")
    k = (len(chain) + 1) // 2
    return [[0, 1], chain[:k], chain[k:]]


def _nets(units: dict, spec: list) -> set[str]:
    out = set()
    for brow, trow, *_ in spec:
        for inst, _ in brow + trow:
            if inst in units:
                out |= {p.net for p in units[inst].pins}
    return out - {"VDD", "VSS"}


def _supply_stack(cell, x: int, y: int) -> None:
    """Metal3 -> TopMetal2 via stack with arrays (3 x 3 Via3/Via4, 2 x 2 TopVia1), on a 3 um bus."""
    db = _db()
    vs = cells.pcell(cell.layout(), "via_stack", b_layer="Metal3", t_layer="TopMetal2", vn_columns=3, vn_rows=3,
                     vt1_columns=2, vt1_rows=2, vt2_columns=1, vt2_rows=1)
    cell.insert(db.CellInstArray(vs.cell_index(), db.Trans(int(x), int(y))))


def build(d: E.EnvDetDesign, faults: Faults | None = None, name: str = CELL):
    """Build the layout; returns (layout, top cell, LayoutInfo)."""
    faults = faults or Faults()
    db = _db()
    ly = cells.new_layout()
    top = ly.create_cell(name)
    units = make_units(ly, d, faults)
    sl = _slices(d)
    specs = [[sl[i] for i in g] for g in _bands(d)]
    nb, nm, nt = (_nets(units, s) for s in specs)
    r1 = sorted(nb & nm)                 # bottom <-> middle band, at the right end
    r2 = sorted((nb & nt) - nm)          # bottom <-> top band, at the right end (outer columns)
    l1 = sorted(nm & nt)                 # middle <-> top band, at the left end
    right_end = COL_PITCH * len(r1 + r2) + 1000
    if LEFT_END - 1300 - COL_PITCH * (len(l1) - 1) - 145 < (STRAP_VSS[0] + STRAP_VSS[1]) // 2 + 1500:
        raise ValueError(f"{len(l1)} crossing columns do not fit at the left end (clear of the VSS stacks)")
    # widths: the bottom and top band run left to right from LEFT_END, the middle one right to left (built left
    # to right from right_end, placed mirrored in x)
    ends = [_place_x(units, specs[0], LEFT_B).x_end + right_end,
            _place_x(units, specs[1], right_end).x_end + LEFT_END,
            _place_x(units, specs[2], LEFT_END).x_end + right_end]
    w = g5(max(ends))
    xc_r = {n: w - right_end + 600 + COL_PITCH * i for i, n in enumerate(r1 + r2)}
    xc_l = {n: LEFT_END - 1300 - COL_PITCH * i for i, n in enumerate(l1)}
    x_riser = (STRAP_VSS[0] + STRAP_VSS[1]) // 2
    cells_ = [ly.create_cell(f"{name}_band{k}") for k in range(3)]
    cross_m: dict[str, list[int]] = {}
    for n in r1:
        cross_m.setdefault(n, []).append(w - xc_r[n])
    for n in l1:
        cross_m.setdefault(n, []).append(w - xc_l[n])
    cross_t: dict[str, list[int]] = {n: [xc_r[n]] for n in r2}
    for n in l1:
        cross_t.setdefault(n, []).append(xc_l[n])
    bands = [
        _band(ly, cells_[0], units, specs[0], LEFT_B, w, {n: [xc_r[n]] for n in r1 + r2}, pins_lo=("INP", "INN"),
              end_risers=[x_riser]),
        _band(ly, cells_[1], units, specs[1], right_end, w, cross_m, end_risers=[w - x_riser]),
        _band(ly, cells_[2], units, specs[2], LEFT_END, w, cross_t, pins_hi=("OUTP", "OUTN"), end_risers=[x_riser]),
    ]
    # ---- faults drawn inside a band (band coordinates)
    if faults.open_tail:
        holder = next(b for b in bands if any(i.cell.name == "u_mt1" for i in b.cell.each_inst()))
        _cut_tail(holder.cell, ly, units, d)
    if faults.spacing_cut:
        # a Metal1 pad 10 nm closer to the VSS rail than the Metal1 spacing rule allows (bottom band, left end)
        y1 = bands[0].rail[1]
        route.rect(cells_[0], "Metal1", 200, y1 + M1_SPACE - 10, 900, y1 + M1_SPACE + 600)

    # ---- placement: the bottom band flipped onto the middle band's VSS rail (one shared rail), the middle band
    # mirrored in x, the top band flipped above the middle band (VDD sides facing)
    y0, y1 = bands[1].rail
    tr = [db.Trans(0, True, 0, y0 + y1), db.Trans(2, True, w, 0), None]
    top_m = cells_[1].bbox().transformed(tr[1]).top
    tr[2] = db.Trans(0, True, 0, top_m + BAND_GAP + cells_[2].bbox().top)
    for c, t in zip(cells_, tr):
        top.insert(db.CellInstArray(c.cell_index(), t))

    def gy(k: int, net: str) -> int:          # global y of band k's track (or bus) of `net`
        return (tr[k] * db.Point(0, bands[k].y_track[net])).y

    # ---- crossings between the bands (Metal4 columns at the band ends)
    for nets, x_of, a, b in ((r1, xc_r, 0, 1), (r2, xc_r, 0, 2), (l1, xc_l, 1, 2)):
        for n in nets:
            ya, yb = gy(a, n), gy(b, n)
            route.vwire(top, "Metal4", x_of[n], min(ya, yb) - 260, max(ya, yb) + 260, STUB_W)

    # ---- supplies: TopMetal2 straps at the left end over all bands, stacked down to every band's buses
    vdd_y = [gy(k, "VDD") for k in range(3)]
    vss_y = [gy(k, "VSS") for k in range(3)]
    for (s0, s1), ys, net in ((STRAP_VDD, vdd_y, "VDD"), (STRAP_VSS, vss_y, "VSS")):
        xs = (s0 + s1) // 2
        for y in ys:
            _supply_stack(top, xs, y)
        route.rect(top, "TopMetal2", s0, min(ys) - STRAP_END, s1, max(ys) + STRAP_END)
        route.pin(top, "TopMetal2", route.box(s0, ys[0] - 2000, s1, ys[0] + 2000), net)

    ly.cleanup()
    top.flatten(-1, True)
    bb = top.dbbox()
    info = LayoutInfo(name, bb.width(), bb.height(), bb.width() * bb.height() * 1e-6, sum(b.n_tracks for b in bands),
                      len(units), bands=tuple((tuple(g), b.n_tracks) for g, b in zip(_bands(d), bands)))
    return ly, top, info


def _cut_tail(cell, ly, units, d) -> None:
    """Open the first gain stage's tail: erase the Metal2 of its drain pin stub inside the unit area."""
    db = _db()
    inst = next(i for i in cell.each_inst() if i.cell.name == "u_mt1")
    u = units["mt1"]
    pin = next(p for p in u.pins if p.net == "t1")
    pt = inst.trans * db.Point(pin.x, pin.y)
    # cut a 1 um gap in the Metal2 stub just above the drain strap
    cut = db.Box(pt.x - 400, pt.y + 300, pt.x + 400, pt.y + 1300)
    li = cells.layer(ly, "Metal2")
    reg = db.Region(cell.shapes(li)) - db.Region(cut)
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)


# --------------------------------------------------------------------------- files

def cdl_for(d: E.EnvDetDesign) -> str:
    """The schematic netlist the layout is compared with (no tap devices: taps are plain ties)."""
    return d.subckt(cdl=True, taps=(0, 0))


def write(d: E.EnvDetDesign, out_dir: Path | str | None = None, faults: Faults | None = None, name: str = CELL,
          with_cdl: bool = True) -> dict:
    """Write <out_dir>/<name>.gds, <name>.cdl (nominal schematic; with_cdl) and <name>_layout.json."""
    out = Path(out_dir) if out_dir else E.build_folder()
    out.mkdir(parents=True, exist_ok=True)
    ly, top, info = build(d, faults, name)
    gds = cells.write_gds(ly, out / f"{name}.gds", top)
    cdl = out / f"{name}.cdl"
    if with_cdl:
        cdl.write_text(cdl_for(d))
    facts = {"cell": name, "gds": str(gds), "cdl": str(cdl), "width_um": info.width_um, "height_um": info.height_um,
             "area_mm2": info.area_mm2, "tracks": info.n_tracks, "units": info.units,
             "bands": [{"slices": list(sl), "tracks": nt} for sl, nt in info.bands],
             "faults": {k: v for k, v in (faults or Faults()).__dict__.items()}}
    (out / f"{name}_layout.json").write_text(json.dumps(facts, indent=2))
    return facts


def main() -> int:
    """Entry point under `klayout -zz -r envdet.py -rd design=... -rd out=... [-rd faults=json] [-rd name=..]`."""
    g = globals()
    design = g.get("design") or os.environ.get("ZEST_DESIGN")
    out = g.get("out") or os.environ.get("ZEST_OUT")
    fj = g.get("faults") or os.environ.get("ZEST_FAULTS") or "{}"
    name = g.get("name") or os.environ.get("ZEST_CELL") or CELL
    f = json.loads(fj)
    # KLayout's Python has no jinja2: the schematic netlist is written by the caller
    facts = write(E.EnvDetDesign.load(design), out, Faults(**f), name, with_cdl=False)
    print(json.dumps(facts))
    return 0


def build_with_klayout(design_json: Path | str, out_dir: Path | str, faults: Faults | None = None,
                       name: str = CELL, timeout: float = 600.0) -> dict:
    """Run the generator under `klayout -zz` (KLayout's own Python and PCell library)."""
    klayout = pdk.require_tool("klayout")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    script = out_dir / f"{name}_klayout_run.py"
    root = Path(__file__).resolve().parents[2]
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(root)!r})\n"
        "from zest_sizer.layout import envdet as L\n"
        "raise SystemExit(L.main())\n")
    env = pdk.tool_env()
    env.update({"ZEST_DESIGN": str(Path(design_json).resolve()), "ZEST_OUT": str(out_dir.resolve()),
                "ZEST_FAULTS": json.dumps((faults or Faults()).__dict__), "ZEST_CELL": name,
                "PYTHONNOUSERSITE": "1", "PYTHONDONTWRITEBYTECODE": "1"})
    proc = subprocess.run([klayout, "-zz", "-r", str(script)], env=env, capture_output=True, text=True,
                          errors="replace", timeout=timeout, cwd=out_dir)
    (out_dir / f"{name}_klayout.log").write_text(proc.stdout + "\n" + proc.stderr)
    facts_path = out_dir / f"{name}_layout.json"
    if proc.returncode != 0 or not facts_path.is_file():
        from ..signoff import SignoffError

        raise SignoffError(f"klayout -zz layout generation failed (exit {proc.returncode}): "
                           + (proc.stderr or proc.stdout).strip()[-600:], where=name,
                           fix=f"see {out_dir / (name + '_klayout.log')}")
    facts = json.loads(facts_path.read_text())
    Path(facts["cdl"]).write_text(cdl_for(E.EnvDetDesign.load(design_json)))
    return facts


# --------------------------------------------------------------------------- sign-off chain

def signoff_layout(d: E.EnvDetDesign | None = None, out_dir: Path | str | None = None, faults: Faults | None = None,
                   name: str = CELL, extract: bool = True, lef: bool = True, png: bool = True,
                   in_process: bool = False, log=print, drc: bool = True, lvs: bool = True) -> dict:
    """Layout (under `klayout -zz` unless in_process), full-deck DRC, LVS with the finger check, and (extract)
    KLayout-PEX into <out_dir>/<name>_pex.spice, (lef) a Magic LEF checked against the GDS, (png) a picture.
    Returns the facts (also written to <out_dir>/<name>_signoff_layout.json)."""
    import time

    from ..signoff.drc import run_drc
    from ..signoff.lvs import run_lvs

    out = Path(out_dir) if out_dir else E.build_folder()
    out.mkdir(parents=True, exist_ok=True)
    d = d or E.EnvDetDesign.load()
    design_json = d.save(out / f"{name}_design.json")
    t0 = time.perf_counter()
    if in_process:
        facts = write(d, out, faults, name)
        facts["generator"] = "in-process klayout.db"
    else:
        facts = build_with_klayout(design_json, out, faults, name)
        facts["generator"] = "klayout -zz"
    facts["t_layout_s"] = round(time.perf_counter() - t0, 1)
    gds, cdl = Path(facts["gds"]), Path(facts["cdl"])
    log(f"envdet layout: {facts['width_um']:.1f} x {facts['height_um']:.1f} um ({facts['area_mm2']:.4f} mm2), "
        f"{facts['tracks']} tracks [{facts['generator']}]")
    import hashlib

    facts["gds_sha256"] = hashlib.sha256(gds.read_bytes()).hexdigest()
    clean = True
    if drc:
        dr = run_drc(gds, name, out / "drc")
        log(dr.summary())
        facts["drc"] = {"violations": dr.violations, "deck": dr.deck, "by_rule": dr.by_rule,
                        "decks_run": list(dr.decks_run), "lyrdb": str(dr.lyrdb), "elapsed_s": round(dr.elapsed, 1)}
        clean = clean and dr.clean
    if lvs:
        lv = run_lvs(gds, cdl, name, out / "lvs", pins=E.PINS)
        log(lv.summary())
        facts["lvs"] = {"match": lv.match, "fingers_match": lv.ng_match, "problems": lv.problems[:40],
                        "fingers": {k: list(v) for k, v in lv.fingers.items()}, "lvsdb": str(lv.lvsdb),
                        "elapsed_s": round(lv.elapsed, 1)}
        clean = clean and lv.ok
    if extract and drc and lvs and clean:
        from ..signoff.pex import run_pex

        # TICER reduction (kpex --reduce ticer, tau 1 ps: nodes whose RC is below 1 ps merge into their
        # neighbours; error grows with frequency, negligible below the 8 GHz ripple) keeps the 81-corner
        # transient runs tractable; the full netlist stays in the pex run folder
        # --blackbox: the cmim stay devices with the kit's model (their plates are not extracted as wires)
        pex = run_pex(gds, E.PINS, name, out, cdl, out / "pex", substrate=False, reduce="ticer", reduce_tau="1p",
                      blackbox=True)
        log(f"KLayout-PEX: {pex.n_res} R, {pex.n_cap} C ({pex.total_cap_f * 1e15:.0f} fF), device check "
            + ("ok" if pex.ok else "; ".join(pex.problems[:5])))
        facts["pex"] = {"netlist": str(pex.netlist), "ok": pex.ok, "problems": pex.problems[:20], "n_res": pex.n_res,
                        "n_cap": pex.n_cap, "total_cap_fF": pex.total_cap_f * 1e15, "elapsed_s": round(pex.elapsed, 1)}
    if lef and clean:
        from ..signoff.lef import write_lef

        lr = write_lef(gds, name, out / f"{name}.lef", run_dir=out / "lef")
        log("LEF " + ("checked: every pin, USE and SIZE agree with the GDS" if lr.ok else "; ".join(lr.problems)))
        facts["lef"] = {"path": str(lr.lef), "ok": lr.ok, "problems": lr.problems,
                        "pins": {k: sorted(v["layers"]) for k, v in lr.macro.pins.items()}}
    if png:
        from ..signoff.render import render_png

        facts["png"] = str(render_png(gds, out / f"{name}.png", name, 1600, 1000))
    (out / f"{name}_signoff_layout.json").write_text(json.dumps(facts, indent=2, default=str))
    return facts


def layout_digest(gds: Path | str, cell: str = CELL) -> str:
    """A digest of the drawn geometry of `cell` (every layer's merged polygons and the texts), independent of
    the GDS file's timestamps: two runs of the generator on the same design give the same digest."""
    import hashlib

    db = _db()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    h = hashlib.sha256()
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        polys = sorted(str(p) for p in reg.each())
        texts = sorted(str(t) for t in db.Texts(top.begin_shapes_rec(li)).each())
        if polys or texts:
            h.update(f"{info.layer}/{info.datatype}".encode())
            for x in polys + texts:
                h.update(x.encode())
    return h.hexdigest()
