"""A small block for testing the sign-off chain, with knobs that plant one fault each.

The cell: two NMOS (A and B side, sources on VSS), each with an rppd load to VDD; a ptap1
under each device on the VSS rail.  Pins: A B OUTA OUTB VDD VSS.

    VDD rail (Metal1)        ===========================
    rppd loads                 RA                  RB
    drain lines (Metal2)       | OUTA              | OUTB
    gate pads (Metal1)        [A]                 [B]
    NMOS fingers             MA                   MB
    VSS rail (Metal1) + taps ===========================

Fault knobs (each changes the layout only; the schematic from :func:`schematic_cdl` stays
the nominal one, so the sign-off has to notice the difference):

* ``open_net``: name of an output net ('OUTA' or 'OUTB') whose Metal2 drain line is cut;
* ``short_nets``: two output nets joined by a Metal2 bar;
* ``spacing_cut``: the A gate pad is stretched to 10 nm below the Metal1 spacing rule (M1.b)
  from the drain column;
* ``width_scale``: total W of the A-side device multiplied by this factor;
* ``layout_ng``: finger count of the A-side device with the same total W.
"""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from .. import pdk
from . import cells, route

PINS = ("A", "B", "OUTA", "OUTB", "VDD", "VSS")
M1_SPACE = 180  # nm, kit rule M1.b


@dataclass(frozen=True)
class TestCellParams:
    name: str = "zest_testcell"
    w: float = 2e-6          # total width per device
    l: float = 0.13e-6
    ng: int = 2
    r_w: float = 0.5e-6      # rppd load
    r_l: float = 4e-6
    # fault knobs
    open_net: str | None = None
    short_nets: tuple[str, str] | None = None
    spacing_cut: bool = False
    width_scale: float = 1.0
    layout_ng: int | None = None

    def faulty(self, **knobs) -> "TestCellParams":
        return replace(self, **knobs)


def _gate_y(dev) -> int:
    return max(gb.top for gb in cells.mos_geometry(dev).gates) + 180


def _side(top, ly, ox: int, net: str, gate: str, dev, ry: int, p: TestCellParams) -> dict:
    """Draw one side (device, gate pad, drain line, load) at x offset `ox`, the load's lower end
    at height `ry` (shared by both sides); returns key coordinates."""
    route.place(top, dev, ox, 0)
    g = cells.mos_geometry(dev)
    act = g.active
    cx = ox + (g.gates[0].left + g.gates[-1].right) // 2
    # sources down to the VSS rail
    for s in g.sources:
        route.rect(top, "Metal1", ox + s.left, RAIL_VSS_TOP - 100, ox + s.right, s.top)
    # drains: one via each, Metal2 strap across them
    yv = (act.bottom + act.top) // 2
    dxs = [ox + d.center().x for d in g.drains]
    for x in dxs:
        route.via(top, x, yv, "Metal1", "Metal2")
    if len(dxs) > 1:
        route.hwire(top, "Metal2", min(dxs) - 100, max(dxs) + 100, yv, 200)
    # the drain line rises from the drain nearest to the centre
    xline = min(dxs, key=lambda x: abs(x - cx))
    # gate: poly strap over all fingers, contact, Metal1 pad
    gtop = max(gb.top for gb in g.gates)
    gy = gtop + 180
    route.rect(top, "GatPoly", min(ox + g.gates[0].left, cx - 150), gtop - 10,
               max(ox + g.gates[-1].right, cx + 150), gtop + 360)
    route.via(top, cx, gy, "GatPoly", "Metal1")
    pad_bottom = act.top + (M1_SPACE - 10 if (p.spacing_cut and gate == "A") else 210)
    pad = route.rect(top, "Metal1", cx - 150, pad_bottom, cx + 150, gy + 150)
    route.pin(top, "Metal1", pad, gate)
    # rppd load above: bottom contact -> drain line, top contact -> VDD rail
    res = cells.rppd(ly, p.r_w, p.r_l)
    rw = cells.to_dbu(p.r_w)
    route.place(top, res, xline - rw // 2, ry)
    r_bot_y = ry - 280
    route.via(top, xline, r_bot_y, "Metal1", "Metal2")
    if p.open_net == net:
        ymid = (yv + r_bot_y) // 2
        route.vwire(top, "Metal2", xline, yv - 100, ymid - 300, 200)
        line = route.vwire(top, "Metal2", xline, ymid + 300, r_bot_y + 100, 200)
    else:
        line = route.vwire(top, "Metal2", xline, yv - 100, r_bot_y + 100, 200)
    pin_y0 = max(line.bottom, gy + 400)
    route.pin(top, "Metal2", route.box(line.left, pin_y0, line.right, pin_y0 + 400), net)
    return {"xline": xline, "r_top": ry + cells.to_dbu(p.r_l) + 130, "short_y": (gy + r_bot_y) // 2,
            "x0": min(ox + act.left, xline - rw // 2 - 200), "x1": max(ox + act.right, xline + rw // 2 + 200)}


RAIL_VSS_TOP = -300
RAIL_H = 1300
DX = 4000


def build(p: TestCellParams = TestCellParams()):
    """Build the layout; returns (layout, top cell)."""
    ly = cells.new_layout()
    top = ly.create_cell(p.name)
    ng_a = p.layout_ng or p.ng
    dev_a = cells.nmos(ly, p.w * p.width_scale, p.l, ng_a)
    dev_b = cells.nmos(ly, p.w, p.l, p.ng)
    ry = max(_gate_y(dev_a), _gate_y(dev_b)) + 2000
    a = _side(top, ly, 0, "OUTA", "A", dev_a, ry, p)
    b = _side(top, ly, DX, "OUTB", "B", dev_b, ry, p)
    x0, x1 = min(a["x0"], b["x0"]) - 800, max(a["x1"], b["x1"]) + 800
    # VSS rail with a ptap1 under each device
    vss = route.rect(top, "Metal1", x0, RAIL_VSS_TOP - RAIL_H, x1, RAIL_VSS_TOP)
    tap = cells.ptap1(ly)
    for side in (a, b):
        route.place(top, tap, side["xline"] - 390, RAIL_VSS_TOP - RAIL_H + 250)
    route.pin(top, "Metal1", vss, "VSS")
    # VDD rail over the resistors' top contacts
    ytop = max(a["r_top"], b["r_top"])
    vdd = route.rect(top, "Metal1", x0, ytop, x1, ytop + RAIL_H)
    route.pin(top, "Metal1", vdd, "VDD")
    if p.short_nets:
        xs = {"OUTA": a["xline"], "OUTB": b["xline"]}
        n1, n2 = p.short_nets
        route.hwire(top, "Metal2", xs[n1] - 100, xs[n2] + 100, a["short_y"], 200)
    return ly, top


def _fmt_um(x: float) -> str:
    return cells.um(x)


def schematic_cdl(p: TestCellParams = TestCellParams()) -> str:
    """The nominal schematic (never follows the fault knobs)."""
    mos = pdk.NMOS
    w, l, ng = _fmt_um(p.w), _fmt_um(p.l), p.ng
    rw, rl = _fmt_um(p.r_w), _fmt_um(p.r_l)
    return "\n".join([
        f"* {p.name}: zest-sizer sign-off test cell (nominal schematic)",
        f".SUBCKT {p.name} {' '.join(PINS)}",
        f"MA OUTA A VSS sub! {mos} w={w} l={l} ng={ng} m=1",
        f"MB OUTB B VSS sub! {mos} w={w} l={l} ng={ng} m=1",
        f"RA OUTA VDD sub! {pdk.RPPD} w={rw} l={rl} m=1",
        f"RB OUTB VDD sub! {pdk.RPPD} w={rw} l={rl} m=1",
        "RTA VSS sub! ptap1 A=0.6084p P=3.12u m=1",
        "RTB VSS sub! ptap1 A=0.6084p P=3.12u m=1",
        ".ENDS",
        "",
    ])


@dataclass(frozen=True)
class TestCellFiles:
    cell: str
    gds: Path
    cdl: Path
    pins: tuple[str, ...]


def write(out_dir: Path | str, p: TestCellParams = TestCellParams()) -> TestCellFiles:
    """Write <out_dir>/<name>.gds and <name>.cdl."""
    out_dir = Path(out_dir)
    ly, top = build(p)
    gds = cells.write_gds(ly, out_dir / f"{p.name}.gds", top)
    cdl = out_dir / f"{p.name}.cdl"
    cdl.write_text(schematic_cdl(p))
    return TestCellFiles(p.name, gds, cdl, PINS)
