"""LEF abstract of a block with Magic (KLayout cannot write LEF), and a checker for it.

Magic reads the GDS with the kit's magicrc; pin shapes (x/2) with labels (x/25) become
ports.  Power and ground pins are marked with ``port <name> use power|ground`` before
``lef write -hide -pinonly``.  The checker reads the LEF back and compares it to the GDS:
every pin on its GDS layer, power/ground USE, and SIZE/ORIGIN equal to the GDS bounding box.
"""

from __future__ import annotations

import re
import subprocess
import time
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from . import SignoffError, check_gds, env, fresh_run_dir, tail

# Magic's internal grid for this kit is 5 nm: a LEF coordinate can differ by that much.
TOL_UM = 0.005


@dataclass
class LefMacro:
    name: str
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    cls: str = ""
    pins: dict[str, dict] = field(default_factory=dict)   # name -> {"use": str, "layers": set[str]}


@dataclass
class LefResult:
    lef: Path
    problems: list[str]
    macro: LefMacro
    run_dir: Path
    elapsed: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.problems


def parse_lef(text: str) -> dict[str, LefMacro]:
    """The macros of a LEF file: size, origin, class, pins with USE and port layers."""
    macros: dict[str, LefMacro] = {}
    cur: LefMacro | None = None
    pin: dict | None = None
    in_port = False
    for raw in text.splitlines():
        words = raw.replace(";", " ; ").split()
        if not words:
            continue
        kw = words[0].upper()
        if kw == "MACRO" and len(words) > 1:
            cur = macros.setdefault(words[1], LefMacro(words[1]))
        elif cur is None:
            continue
        elif kw == "END" and len(words) > 1 and words[1] == cur.name:
            cur = None
        elif kw == "SIZE" and pin is None:
            cur.size = (float(words[1]), float(words[3]))
        elif kw == "ORIGIN" and pin is None:
            cur.origin = (float(words[1]), float(words[2]))
        elif kw == "CLASS" and pin is None:
            cur.cls = words[1]
        elif kw == "PIN" and len(words) > 1:
            pin = cur.pins.setdefault(words[1], {"use": "", "layers": set(), "name": words[1]})
        elif pin is not None:
            if kw == "USE":
                pin["use"] = words[1].upper()
            elif kw == "PORT":
                in_port = True
            elif kw == "LAYER" and in_port:
                pin["layers"].add(words[1])
            elif kw == "END" and len(words) == 1:
                in_port = False
            elif kw == "END" and len(words) > 1 and words[1] == pin["name"]:
                pin, in_port = None, False
    return macros


def gds_facts(gds: Path | str, cell: str) -> tuple[tuple[float, float, float, float], dict[str, str]]:
    """(bbox in um (left, bottom, right, top), {pin: layer}) of a GDS cell, from its x/25 labels."""
    import klayout.db as kdb

    from ..layout import route

    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise SignoffError(f"cell {cell} not in {gds}")
    b = top.dbbox()
    pins = {name: lname for name, (lname, _) in route.pins_of(top).items()}
    return (b.left, b.bottom, b.right, b.top), pins


def check_lef(lef: Path | str, gds: Path | str, cell: str, power: Sequence[str] = ("VDD",),
              ground: Sequence[str] = ("VSS",), pins: dict[str, str] | None = None) -> tuple[list[str], LefMacro]:
    """Problems of a LEF macro against its GDS (empty list = good). `pins` {name: layer}
    defaults to the pins labelled in the GDS."""
    text = Path(lef).read_text(errors="replace")
    macros = parse_lef(text)
    if cell not in macros:
        return [f"LEF has no MACRO {cell} (has: {', '.join(macros) or 'none'})"], LefMacro(cell)
    mac = macros[cell]
    (x0, y0, x1, y1), gpins = gds_facts(gds, cell)
    pins = gpins if pins is None else pins
    problems = []
    if not pins:
        problems.append("the GDS has no labelled pins")
    for name, layer in pins.items():
        p = mac.pins.get(name)
        if p is None:
            problems.append(f"pin {name} missing from the LEF")
        elif layer not in p["layers"]:
            problems.append(f"pin {name} on {sorted(p['layers']) or 'no layer'} in the LEF, {layer} in the GDS")
    for name in mac.pins:
        if name not in pins:
            problems.append(f"LEF pin {name} is not a pin of the GDS")
    for name, use in [(n, "POWER") for n in power] + [(n, "GROUND") for n in ground]:
        p = mac.pins.get(name)
        if p is not None and p["use"] != use:
            problems.append(f"pin {name} has USE {p['use'] or 'none'}, want {use}")
    if mac.size is None:
        problems.append("LEF macro has no SIZE")
    else:
        w, h = x1 - x0, y1 - y0
        if abs(mac.size[0] - w) > TOL_UM or abs(mac.size[1] - h) > TOL_UM:
            problems.append(f"SIZE {mac.size[0]:.3f} x {mac.size[1]:.3f} um differs from the GDS box "
                            f"{w:.3f} x {h:.3f} um")
        if abs(mac.origin[0] + x0) > TOL_UM or abs(mac.origin[1] + y0) > TOL_UM:
            problems.append(f"ORIGIN {mac.origin} does not put the GDS box corner ({x0:.3f}, {y0:.3f}) at 0,0")
    return problems, mac


def write_lef(gds: Path | str, cell: str | None = None, out: Path | str | None = None,
              power: Sequence[str] = ("VDD",), ground: Sequence[str] = ("VSS",),
              run_dir: Path | str | None = None, *, timeout: float = 600.0) -> LefResult:
    """Write <out> (default <run_dir>/<cell>.lef) with Magic and check it against the GDS."""
    gds = check_gds(gds)
    cell = cell or gds.stem
    magic = pdk.require_tool("magic")
    rc = pdk.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise SignoffError(f"kit magicrc missing: {rc}", fix="install the Magic part of the IHP Open PDK")
    for n in list(power) + list(ground) + [cell]:
        if not re.fullmatch(r"[A-Za-z0-9_!$\[\]<>.-]+", n):
            raise SignoffError(f"name '{n}' cannot be passed to Magic safely")
    rd = fresh_run_dir(run_dir, cell, "lef")
    out = Path(out).resolve() if out is not None else rd / f"{cell}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    # Magic's own box leaves out layers it does not read (it came out 0.18 um short on the LNA): pin the
    # abstract's boundary to the GDS bounding box
    (bx0, by0, bx1, by1), _ = gds_facts(gds, cell)
    script = [f"gds read {{{gds}}}", f"load {cell}", "select top cell", "property LEFclass BLOCK",
              f"box {bx0:.4f}um {by0:.4f}um {bx1:.4f}um {by1:.4f}um", "property FIXED_BBOX [box values]"]
    script += [f"port {n} use power" for n in power] + [f"port {n} use ground" for n in ground]
    script += [f"lef write {{{rd / cell}.lef}} -hide -pinonly", "quit -noprompt"]
    (rd / "lef.tcl").write_text("\n".join(script) + "\n")
    t0 = time.perf_counter()
    try:
        proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "lef.tcl"], cwd=rd, env=env(),
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"Magic did not finish within {timeout:.0f} s", where=cell) from None
    elapsed = time.perf_counter() - t0
    (rd / "magic.stdout").write_text(proc.stdout + "\n" + proc.stderr)
    made = rd / f"{cell}.lef"
    if proc.returncode != 0 or not made.is_file():
        raise SignoffError(f"Magic wrote no LEF (exit {proc.returncode}): " + tail(rd / "magic.stdout"),
                           where=cell, fix=f"inspect {rd}")
    if made != out:
        out.write_text(made.read_text())
    problems, mac = check_lef(out, gds, cell, power, ground)
    return LefResult(out, problems, mac, rd, elapsed)
