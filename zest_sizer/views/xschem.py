"""xschem views of a block, generated from its design: a symbol (.sym) with the pins in block order and a
schematic (.sch) that places one kit sg13g2_pr symbol per drawn device (sg13_lv_nmos, sg13_lv_pmos, rppd,
cap_cmim) and names every net with a label on a short wire stub at each device pin.

The proof that the schematic is the block: :func:`netlist` runs xschem headless with the kit's xschemrc
(LVS form, no spice prefix), :func:`parse_netlist` reads the subckt back, and :func:`compare` holds it
device by device against the block's CDL (the LVS netlist the layout is checked against): same device
names, models, nets (in pin order), W/L/ng/m, resistor w/l.  The CDL carries the layout's taps (ptap1 /
ntap1 between a tie net and a body net); they tie the body nets (``sub!``, the n-wells) to VSS / VDD, so
the comparison first merges each tap's two nets.  The schematic draws the bodies on VSS / VDD directly.
"""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..errors import ZestError
from ..paths import block_dir

XSCHEM_VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2}"
SYMBOLS = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
           "res": "sg13g2_pr/rppd.sym", "cap": "sg13g2_pr/cap_cmim.sym"}
MODELS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "res", "cap_cmim": "cap"}
TAP_MODELS = ("ptap1", "ntap1")
# pin offsets of the kit symbols (unrotated), read from their B records: MOS D/G/S/B, rppd P/M, cmim c0/c1
PIN_XY = {"mos_n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
          "mos_p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
          "two": {"A": (0, -30), "B": (0, 30)}}
COL_PITCH, ROW_PITCH, ROWS = 420, 220, 12


@dataclass(frozen=True)
class Elem:
    """One drawn device: instance name (as in the CDL without its type letter), kind 'mos'/'res'/'cap',
    nodes (MOS: d g s b; res/cap: the two ends) and the kit parameters as netlist strings."""

    name: str
    kind: str
    nodes: tuple[str, ...]
    model: str
    params: dict = field(default_factory=dict)


# --------------------------------------------------------------------------- block adapters

def _um(x: float) -> str:
    return f"{x * 1e6:.7g}u"


def lna_elements(design, fault: dict | None = None) -> list[Elem]:
    """The LNA's drawn devices (segmented rppd as their pieces), from blocks.lna.devices()/expand()."""
    from ..blocks import lna as L

    out = []
    for name, kind, nodes, dev in L.expand(L.devices(design, fault)):
        if kind == "mos":
            out.append(Elem(name, "mos", tuple(nodes), dev.model,
                            {"w": L._um(dev.w), "l": L._um(dev.l), "ng": str(dev.ng), "m": str(dev.m)}))
        elif kind == "res":
            out.append(Elem(name, "res", tuple(nodes[:2]), pdk.RPPD,
                            {"w": L._um(dev.w), "l": L._um(dev.l), "b": "0", "m": "1"}))
        elif kind == "cap":
            out.append(Elem(name, "cap", tuple(nodes[:2]), "cap_cmim", {"w": L._um(dev.w), "l": L._um(dev.l), "m": "1"}))
    return out


def envdet_elements(design) -> list[Elem]:
    """The envelope detector's drawn devices, from EnvDetDesign.drawn_elements()."""
    from ..blocks import envdet as E

    out = []
    for name, kind, nodes, dev in design.drawn_elements():
        if kind == "mos":
            out.append(Elem(name, "mos", tuple(nodes), dev.model,
                            {"w": E._u(dev.w), "l": E._u(dev.l), "ng": str(dev.ng), "m": "1"}))
        elif kind == "res":
            out.append(Elem(name, "res", tuple(nodes[:2]), dev.kind,
                            {"w": E._u(dev.w), "l": E._u(dev.l_segment), "b": "0", "m": "1"}))
        else:
            out.append(Elem(name, "cap", tuple(nodes[:2]), "cap_cmim", {"w": E._u(dev.w), "l": E._u(dev.l), "m": "1"}))
    return out


@dataclass(frozen=True)
class BlockInfo:
    name: str
    pins: tuple[str, ...]
    dirs: tuple[str, ...]          # 'in' / 'out' / 'inout' per pin
    title: str


def block_info(block: str) -> BlockInfo:
    if block == "lna":
        from ..blocks import lna as L
        return BlockInfo("lna", L.PINS, ("in", "in", "out", "out", "inout", "inout", "in"),
                         "3-stage inductorless differential shunt-feedback LNA, IHP SG13G2, 1.2 V")
    if block == "envdet":
        from ..blocks import envdet as E
        return BlockInfo("envdet", E.PINS, ("in", "in", "out", "out", "inout", "inout"),
                         "differential envelope detector, IHP SG13G2, 1.2 V")
    raise ZestError(f"no xschem view for block '{block}'", fix="use lna or envdet")


def block_elements(block: str, design_path=None) -> tuple[list[Elem], str]:
    """(elements, CDL text) of a block's saved design."""
    if block == "lna":
        from ..blocks import lna as L
        d = L.LnaDesign.load(design_path)
        return lna_elements(d), L.render(d, "cdl")
    if block == "envdet":
        from ..blocks import envdet as E
        d = E.EnvDetDesign.load(design_path) if design_path else E.EnvDetDesign.load()
        return envdet_elements(d), d.subckt(cdl=True)
    raise ZestError(f"no xschem view for block '{block}'", fix="use lna or envdet")


# --------------------------------------------------------------------------- writers

def _inst(sym: str, x: float, y: float, rot: int, flip: int, props: str) -> str:
    return f"C {{{sym}}} {x:g} {y:g} {rot} {flip} {{{props}}}"


def _label(x: float, y: float, net: str, right: bool, n: int) -> str:
    return _inst("lab_pin.sym", x, y, 0, 1 if right else 0, f"name=l{n} sig_type=std_logic lab={net}")


def _wire(x1, y1, x2, y2, net: str) -> str:
    return f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={net}}}"


def schematic_text(info: BlockInfo, elems: list[Elem], source: str = "") -> str:
    """The .sch: pins (in block order) in the first column, then one kit symbol per device on a grid."""
    lines = [XSCHEM_VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{info.name}: {info.title}\nGenerated by zest-sizer (zest_sizer/views/xschem.py)"
                 f"{' from ' + source if source else ''}; do not edit, regenerate with `zest-sizer views "
                 f"{info.name}`.}} 0 -200 0 0 0.4 0.4 {{}}")
    pin_sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for i, (p, d) in enumerate(zip(info.pins, info.dirs)):
        lines.append(_inst(pin_sym[d], 0, 60 * i, 0, 0, f"name=p{i + 1} lab={p}"))
    nl = 0
    for k, e in enumerate(elems):
        x = 300 + COL_PITCH * (k // ROWS)
        y = ROW_PITCH * (k % ROWS)
        if e.kind == "mos":
            kind = "nmos" if e.model.endswith("nmos") else "pmos"
            pins = PIN_XY["mos_n" if kind == "nmos" else "mos_p"]
            props = (f"name={e.name} l={e.params['l']} w={e.params['w']} ng={e.params['ng']} m={e.params['m']} "
                     f"model={e.model} spiceprefix=X")
            lines.append(_inst(SYMBOLS[kind], x, y, 0, 0, props))
            d, g, s, b = e.nodes
            for pin, net, (dx, dy), (ex, ey), right in (("D", d, pins["D"], (0, -30 if pins["D"][1] < 0 else 30), True),
                                                       ("S", s, pins["S"], (0, -30 if pins["S"][1] < 0 else 30), True),
                                                       ("G", g, pins["G"], (-40, 0), False),
                                                       ("B", b, pins["B"], (110, 0), True)):
                x1, y1 = x + dx, y + dy
                x2, y2 = x1 + ex, y1 + ey
                nl += 1
                lines += [_wire(x1, y1, x2, y2, net), _label(x2, y2, net, right, nl)]
        else:
            if e.kind == "res":
                props = (f"name={e.name} w={e.params['w']} l={e.params['l']} model={e.model} body=VSS "
                         f"spiceprefix=X b={e.params['b']} m={e.params['m']}")
            else:
                props = f"name={e.name} model={e.model} w={e.params['w']} l={e.params['l']} m={e.params['m']} spiceprefix=X"
            lines.append(_inst(SYMBOLS[e.kind], x, y, 0, 0, props))
            for net, (dx, dy), ey in zip(e.nodes, (PIN_XY["two"]["A"], PIN_XY["two"]["B"]), (-30, 30)):
                x1, y1 = x + dx, y + dy
                nl += 1
                lines += [_wire(x1, y1, x1, y1 + ey, net), _label(x1, y1 + ey, net, False, nl)]
    return "\n".join(lines) + "\n"


def symbol_text(info: BlockInfo) -> str:
    """The .sym: a box, inputs on the left, outputs on the right, supplies top and bottom; pins numbered in
    block order (sim_pinnumber), so an instance netlists its nodes in the subckt's order."""
    left = [p for p, d in zip(info.pins, info.dirs) if d == "in"]
    right = [p for p, d in zip(info.pins, info.dirs) if d == "out"]
    sup = [p for p, d in zip(info.pins, info.dirs) if d == "inout"]
    h = 40 * max(len(left), len(right), 2)
    w = 160
    lines = [XSCHEM_VERSION_LINE, "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             f"L 4 -{w / 2:g} -{h / 2:g} {w / 2:g} -{h / 2:g} {{}}", f"L 4 -{w / 2:g} {h / 2:g} {w / 2:g} {h / 2:g} {{}}",
             f"L 4 -{w / 2:g} -{h / 2:g} -{w / 2:g} {h / 2:g} {{}}", f"L 4 {w / 2:g} -{h / 2:g} {w / 2:g} {h / 2:g} {{}}",
             f"T {{@symname}} 0 -10 0 0 0.3 0.3 {{hcenter=true}}", f"T {{@name}} 0 10 0 0 0.25 0.25 {{hcenter=true}}"]
    pos = {}
    for i, p in enumerate(left):
        pos[p] = (-w / 2 - 20, -h / 2 + 20 + 40 * i, -w / 2, "L")
    for i, p in enumerate(right):
        pos[p] = (w / 2 + 20, -h / 2 + 20 + 40 * i, w / 2, "R")
    for i, p in enumerate(sup):   # first supply on top, second at the bottom
        pos[p] = (0, (-h / 2 - 20) if i == 0 else (h / 2 + 20), None, "T" if i == 0 else "B")
    for n, (p, d) in enumerate(zip(info.pins, info.dirs), start=1):
        x, y, xe, side = pos[p]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={p} dir={d} sim_pinnumber={n}}}")
        if side in "LR":
            lines.append(f"L 7 {x:g} {y:g} {xe:g} {y:g} {{}}")
            tx = xe + (5 if side == "L" else -5)
            lines.append(f"T {{{p}}} {tx:g} {y - 5:g} 0 {0 if side == 'L' else 1} 0.2 0.2 {{}}")
        else:
            yb = -h / 2 if side == "T" else h / 2
            lines.append(f"L 7 {x:g} {y:g} {x:g} {yb:g} {{}}")
            lines.append(f"T {{{p}}} 5 {y - 5 if side == 'T' else y - 10:g} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write_views(block: str, out_dir=None, design_path=None, elems: list[Elem] | None = None) -> dict[str, Path]:
    """<out_dir>/<block>.sym and .sch (and the design.json they were drawn from); out_dir defaults to
    <build>/views/<block> (the committed copies are views/<block>)."""
    from . import build_views
    from ..fileio import atomic_write_text

    info = block_info(block)
    out = Path(out_dir) if out_dir else build_views() / block
    out.mkdir(parents=True, exist_ok=True)
    src = Path(design_path) if design_path else block_dir(block) / "design.json"
    if elems is None:
        elems, _ = block_elements(block, src)
    paths = {"sym": out / f"{block}.sym", "sch": out / f"{block}.sch"}
    atomic_write_text(paths["sym"], symbol_text(info))
    atomic_write_text(paths["sch"], schematic_text(info, elems, f"build/{block}/design.json"))
    dst = out / "design.json"
    if src.resolve() != dst.resolve():
        shutil.copyfile(src, dst)
    paths["design"] = dst
    return paths


# --------------------------------------------------------------------------- netlisting and comparison

def netlist(sch: Path, out_dir: Path, lvs: bool = True, name: str | None = None) -> Path:
    """Netlist a schematic headless with the kit's xschemrc (top level as a subckt). lvs=True drops the
    kit's simulation prefix X (the form the kit LVS reads)."""
    exe = pdk.require_tool("xschem")
    rc = pdk.pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    name = name or Path(sch).stem + (".cdl" if lvs else ".spice")
    target = out_dir / name
    if target.exists():
        target.unlink()
    tcl = "set top_is_subckt 1" + ("; set spiceprefix 0" if lvs else "")
    cmd = [exe, "--rcfile", str(rc), "-n", "-s", "-q", "-x", "--tcl", tcl, "-o", str(out_dir), "-N", name,
           str(Path(sch).resolve())]
    proc = subprocess.run(cmd, env=pdk.tool_env(), cwd=out_dir, capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
    if not target.is_file():
        raise ZestError(f"xschem wrote no netlist (exit {proc.returncode}): {proc.stderr.strip()[-400:]}",
                        where=str(sch), fix="open the schematic in xschem and check its symbols resolve")
    text = target.read_text()
    if "symbol not found" in (proc.stderr + text).lower():
        raise ZestError("xschem could not resolve a symbol", where=str(sch), fix="check XSCHEM_LIBRARY_PATH")
    return target


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * (_SI[m.group(2)] if m.group(2) else 1.0)


@dataclass
class Netlist:
    name: str
    pins: list[str]
    devices: dict[str, dict]      # name -> {kind, model, nodes, params}
    taps: list[tuple[str, str]]


def parse_netlist(text: str, strip_type_letter: bool) -> Netlist:
    """Read one .subckt: device lines are recognised by their model (kit MOS, rppd, cap_cmim, ptap1/ntap1).
    strip_type_letter: CDL names carry a type letter in front of ours (Mmn1p -> mn1p)."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    sub, pins, devs, taps = None, [], {}, []
    for ln in joined:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        low = tok[0].lower()
        if low == ".subckt":
            sub, pins = tok[1], tok[2:]
            continue
        if low.startswith(".ends"):
            break
        if sub is None or low.startswith("."):
            continue
        idx = next((i for i, t in enumerate(tok[1:], 1) if t.lower() in MODELS or t.lower() in TAP_MODELS), None)
        if idx is None:
            raise ZestError(f"unknown device line in netlist: {s[:80]}", fix="only kit MOS, rppd, cap_cmim and taps")
        model = tok[idx].lower()
        nodes = tok[1:idx]
        if model in TAP_MODELS:
            taps.append((nodes[0], nodes[1]))
            continue
        params = {}
        for t in tok[idx + 1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
        name = tok[0][1:] if strip_type_letter else tok[0]
        kind = MODELS[model]
        if kind == "res":
            nodes = nodes[:2]
        devs[name.lower()] = {"kind": kind, "model": model, "nodes": nodes, "params": params, "line": s}
    if sub is None:
        raise ZestError("no .subckt in netlist")
    return Netlist(sub, pins, devs, taps)


def _merge_taps(nl: Netlist) -> dict[str, str]:
    """Net -> representative, merging each tap's tie and body nets (the block pin wins)."""
    parent: dict[str, str] = {}

    def find(a):
        while parent.get(a, a) != a:
            a = parent.get(a, a)
        return a

    for a, b in nl.taps:
        ra, rb = find(a), find(b)
        if ra != rb:
            keep, drop = (ra, rb) if ra in nl.pins or rb not in nl.pins else (rb, ra)
            parent[drop] = keep
    return {n: find(n) for n in parent}


def compare(ref: Netlist, got: Netlist) -> list[str]:
    """Differences between the reference (CDL) and the xschem netlist, one line each; [] = equal.
    Nets compared after merging the reference's tap ties; numbers compared as values (1e-9 relative)."""
    diffs = []
    if [p.upper() for p in ref.pins] != [p.upper() for p in got.pins]:
        diffs.append(f"pins: reference {' '.join(ref.pins)} vs schematic {' '.join(got.pins)}")
    merged = _merge_taps(ref)
    for name in sorted(set(ref.devices) - set(got.devices)):
        diffs.append(f"{name}: in the reference only")
    for name in sorted(set(got.devices) - set(ref.devices)):
        diffs.append(f"{name}: in the schematic only")
    keys = {"mos": ("w", "l", "ng", "m"), "res": ("w", "l", "m"), "cap": ("w", "l", "m")}
    for name in sorted(set(ref.devices) & set(got.devices)):
        r, g = ref.devices[name], got.devices[name]
        if r["model"] != g["model"]:
            diffs.append(f"{name}: model {r['model']} vs {g['model']}")
            continue
        rn = [merged.get(n, n) for n in r["nodes"]]
        if rn != g["nodes"]:
            diffs.append(f"{name}: nets {' '.join(rn)} vs {' '.join(g['nodes'])}")
        for k in keys[r["kind"]]:
            a, b = r["params"].get(k, "1" if k == "m" else None), g["params"].get(k, "1" if k == "m" else None)
            if a is None or b is None or not math.isclose(si_value(a), si_value(b), rel_tol=1e-9):
                diffs.append(f"{name}: {k}={a} vs {k}={b}")
        if r["kind"] == "res" and "b" in g["params"] and si_value(g["params"]["b"]) != 0:
            diffs.append(f"{name}: b={g['params']['b']} (bends) in the schematic, straight pieces in the layout")
    return diffs


def check_block(block: str, sch: Path | None = None, cdl_text: str | None = None, work=None,
                design_path=None) -> tuple[list[str], Netlist, Netlist]:
    """Netlist views/<block>/<block>.sch and compare it with the block's CDL. Returns (diffs, ref, got)."""
    from . import VIEWS_DIR, build_views
    sch = Path(sch) if sch else VIEWS_DIR / block / f"{block}.sch"
    if cdl_text is None:
        _, cdl_text = block_elements(block, design_path or VIEWS_DIR / block / "design.json")
    out = netlist(sch, Path(work) if work else build_views() / block / "xschem", lvs=True)
    ref = parse_netlist(cdl_text, strip_type_letter=True)
    got = parse_netlist(out.read_text(), strip_type_letter=False)
    return compare(ref, got), ref, got
