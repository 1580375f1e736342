"""The kit's LVS (run_lvs.py, deep mode) plus our own finger-count check.

* ``run_lvs.py`` exits 0 even when the netlists differ, so the verdict is read from the
  cross-reference stored in ``<run_dir>/<gds>.lvsdb`` (``klayout.db.LayoutVsSchematic``):
  every circuit, net, pin and device pair must have status Match (or MatchWithWarning).
* The kit compares W and L of a MOS (total over fingers) but not ng.  Our check counts the
  gate fingers of each extracted MOS: the extractor makes one device per gate finger and the
  netlist simplifier folds parallel fingers into one device, keeping the folded ones as
  "combined abstracts"; fingers = 1 + number of combined abstracts.  That count must equal
  ng*m of the schematic device it was paired with.
* The kit pairs pins by their net names, so the order of the schematic's subcircuit line is never compared;
  yet whoever instantiates the delivered netlist connects its ports by position.  Our port check holds the
  schematic's ``.SUBCKT <cell>`` line to the block's own pin order (the one its symbol and model carry).
* Always a fresh run folder: run_lvs.py appends to an existing log.
"""

from __future__ import annotations

import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from .. import pdk
from . import SignoffError, check_gds, spice_number, env, fresh_run_dir, kit_klayout_tech, python_for_kit_scripts, tail

_OK = ("Match", "MatchWithWarning", "Skipped")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


@dataclass
class LvsResult:
    match: bool                 # the kit's verdict (lvsdb cross-reference) and the schematic's port order
    ng_match: bool              # our finger-count check
    problems: list[str]
    run_dir: Path
    lvsdb: Path | None = None
    extracted: Path | None = None
    elapsed: float = 0.0
    fingers: dict[str, tuple[int, int]] = field(default_factory=dict)  # device -> (schematic, layout)
    kit_match: bool = True      # the kit's verdict alone
    ports_match: bool = True    # the schematic's .SUBCKT line in the block's pin order

    @property
    def ok(self) -> bool:
        return self.match and self.ng_match

    def summary(self) -> str:
        head = (f"LVS {'match' if self.match else 'MISMATCH'}" + ("" if self.ports_match else " (port order)")
                + f", fingers {'match' if self.ng_match else 'DIFFER'}")
        return head + ("" if not self.problems else ": " + "; ".join(self.problems[:8]))


def logical_lines(cdl_text: str) -> list[str]:
    """The lines of a SPICE/CDL netlist with '+' continuation lines joined to the line they continue."""
    lines: list[str] = []
    for raw in cdl_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def block_pins(cell: str) -> tuple[str, ...]:
    """The pin order of a block's symbol and model, by cell name: the order its subcircuit line must have."""
    from ..blocks import envdet as E, lna as L
    from ..layout import frontend as F

    known = {"lna": L.PINS, "envdet": E.PINS, F.CELL: F.PINS}
    if cell.lower() not in known:
        raise SignoffError(f"no pin order known for cell {cell}: the port check needs the block's pin order",
                           where=cell, fix=f"pass pins=(...) to run_lvs, or use a block cell ({', '.join(known)})")
    return tuple(known[cell.lower()])


def subckt_ports(cdl_text: str, cell: str) -> list[str] | None:
    """Ports of `.SUBCKT <cell>` in a CDL/SPICE netlist, in their order ('+' continuations joined; PARAM= words
    and a '/' separator left out), or None when the netlist has no such subcircuit."""
    for line in logical_lines(cdl_text):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1].upper() == cell.upper():
            return [w for w in words[2:] if "=" not in w and w != "/"]
    return None


def port_order_problems(cdl_text: str, cell: str, pins: Sequence[str]) -> list[str]:
    """What differs between the schematic's subcircuit line for `cell` and the block's pin order `pins`
    (names compared without case, as SPICE does); [] when they agree."""
    ports = subckt_ports(cdl_text, cell)
    want = [p.upper() for p in pins]
    if ports is None:
        return [f"port order: the schematic has no .SUBCKT {cell}"]
    got = [p.upper() for p in ports]
    if got == want:
        return []
    head = (f"port order: schematic .SUBCKT {cell} {' '.join(ports)}; the block's pins (symbol, model) are "
            f"{' '.join(pins)}")
    if sorted(got) != sorted(want):
        extra, missing = sorted(set(got) - set(want)), sorted(set(want) - set(got))
        return [head + (f"; not block pins: {' '.join(extra)}" if extra else "")
                + (f"; missing: {' '.join(missing)}" if missing else "")]
    moved = [f"port {i + 1} is {g} (block: {w})" for i, (g, w) in enumerate(zip(got, want)) if g != w]
    return [head + "; " + ", ".join(moved)]


def _params(tokens: list[str]) -> dict[str, str]:
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.strip().lower()] = v.strip()
    return out


def _num(text: str) -> float:
    return spice_number(text)


def cdl_fingers(cdl_text: str) -> dict[str, dict[str, int]]:
    """Finger count (ng*m) of every MOS in a CDL/SPICE netlist: {SUBCKT: {device name: fingers}}.

    Device names are stored as the kit's reader names them: without the element letter,
    upper case ('MA' -> 'A')."""
    out: dict[str, dict[str, int]] = {}
    current = ""
    for line in logical_lines(cdl_text):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        words = s.split()
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1:
            current = words[1].upper()
            out.setdefault(current, {})
        elif head == ".ENDS":
            current = ""
        elif head.startswith("M"):
            model = next((w for w in words[1:] if w.lower() in MOS_MODELS), None)
            if model is None:
                continue
            p = _params(words)
            ng = int(round(_num(p.get("ng", "1"))))
            m = int(round(_num(p.get("m", "1"))))
            out.setdefault(current, {})[head[1:]] = ng * m
    return out


def layout_fingers(device) -> int:
    """Gate fingers of an extracted (possibly combined) device."""
    return 1 + sum(1 for _ in device.each_combined_abstract())


def _dev_desc(dev) -> str:
    if dev is None:
        return "-"
    cls = dev.device_class()
    ps = []
    for pd in cls.parameter_definitions():
        if pd.name in ("W", "L", "w", "l", "A", "P"):
            ps.append(f"{pd.name}={dev.parameter(pd.name):.4g}")
    return f"{dev.expanded_name()} ({cls.name} {' '.join(ps)})"


_SIZE_PARAMS = ("w", "l")


def _distinct(a: float, b: float) -> tuple[str, str]:
    """a and b printed with the fewest digits (4 at least) that tell them apart and show each one as it is."""
    def exact(text: str, x: float) -> bool:
        return abs(float(text) - x) <= 1e-9 * max(abs(x), 1e-30)

    for digits in range(4, 13):
        sa, sb = f"{a:.{digits}g}", f"{b:.{digits}g}"
        if sa != sb and exact(sa, a) and exact(sb, b):
            break
    return sa, sb


def _size_diff(ld, sd, rel: float = 1e-9) -> str:
    """'W layout 0.5 / schematic 2' for paired devices whose W or L differ (beyond float noise), else ''.  The
    kit's deck compares sizes exactly: a W off by 10 nm in 121.52 um is a NoMatch, and named here."""
    if ld is None or sd is None:
        return ""
    lnames = {pd.name.lower(): pd.name for pd in ld.device_class().parameter_definitions()}
    snames = {pd.name.lower(): pd.name for pd in sd.device_class().parameter_definitions()}
    out = []
    for k in _SIZE_PARAMS:
        if k in lnames and k in snames:
            a, b = ld.parameter(lnames[k]), sd.parameter(snames[k])
            if abs(a - b) > rel * max(abs(a), abs(b), 1e-12):
                sa, sb = _distinct(a, b)
                out.append(f"{lnames[k]} layout {sa} / schematic {sb} um")
    return ", ".join(out)


def parse_lvsdb(lvsdb: Path | str, cdl_text: str | None = None) -> tuple[bool, bool, list[str], dict]:
    """Read an lvsdb: (kit match, finger match, problems, {device: (sch fingers, layout fingers)}).

    Without `cdl_text` the finger check is skipped (reported as matching)."""
    import klayout.db as kdb

    lvsdb = Path(lvsdb)
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as exc:  # klayout raises RuntimeError with the parser message
        raise SignoffError(f"cannot read lvsdb: {exc}", where=str(lvsdb)) from None
    xref = lvs.xref()
    if xref is None:
        raise SignoffError("lvsdb holds no cross-reference (extraction only?)", where=str(lvsdb))
    problems: list[str] = []
    match = True
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise SignoffError("lvsdb cross-reference has no circuits", where=str(lvsdb))

    def nm(obj):
        return obj.expanded_name() if obj is not None else "-"

    for cp in pairs:
        lc, sc = cp.first(), cp.second()
        cname = (lc or sc).name
        st = cp.status().to_s() if hasattr(cp.status(), "to_s") else str(cp.status())
        st = st.split(".")[-1]
        if st not in _OK:
            match = False
            problems.append(f"circuit {cname}: {st}" + ("" if lc and sc else
                            f" (only in {'layout' if lc else 'schematic'})"))
        pair_kinds = (
            (xref.each_pin_pair(cp), lambda p: f"pin {nm(p.first())} (layout) / {nm(p.second())} (schematic)"),
            (xref.each_net_pair(cp), lambda p: f"net {nm(p.first())} (layout) / {nm(p.second())} (schematic)"),
            (xref.each_device_pair(cp),
             lambda p: f"device {_dev_desc(p.first())} (layout) / {_dev_desc(p.second())} (schematic)"),
            (xref.each_subcircuit_pair(cp), lambda p: f"subcircuit {nm(p.first())} / {nm(p.second())}"),
        )
        for pairs_of_kind, describe in pair_kinds:
            for pair in pairs_of_kind:
                s = str(pair.status()).split(".")[-1]
                if s not in _OK:
                    match = False
                    problems.append(f"{describe(pair)}: {s}")
        for dp in xref.each_device_pair(cp):  # name the size differences of paired devices
            diff = _size_diff(dp.first(), dp.second())
            if diff:
                problems.append(f"device size {dp.second().expanded_name()}: {diff}")

    fingers: dict[str, tuple[int, int]] = {}
    ng_match = True
    if cdl_text is not None:
        want = cdl_fingers(cdl_text)
        for cp in pairs:
            lc, sc = cp.first(), cp.second()
            if sc is None:
                continue
            table = want.get(sc.name.upper(), {})
            seen = set()
            for dp in xref.each_device_pair(cp):
                ld, sd = dp.first(), dp.second()
                if sd is None or sd.device_class().name.lower() not in MOS_MODELS:
                    continue
                key = sd.name.upper() if sd.name else sd.expanded_name().upper()
                seen.add(key)
                if key not in table:
                    continue
                got = layout_fingers(ld) if ld is not None else 0
                fingers[key] = (table[key], got)
                if got != table[key]:
                    ng_match = False
                    problems.append(f"fingers of {key} in {sc.name}: schematic ng*m={table[key]}, "
                                    f"layout {got}" + ("" if ld is not None else " (device unmatched)"))
            for key in sorted(set(table) - seen):
                ng_match = False
                problems.append(f"fingers of {key} in {sc.name}: schematic MOS not found in the cross-reference")
    return match, ng_match, problems, fingers


def run_lvs(gds: Path | str, cdl: Path | str, cell: str | None = None, run_dir: Path | str | None = None, *,
            pins: Sequence[str] | None = None, timeout: float = 1800.0) -> LvsResult:
    """Run the kit's LVS (deep mode) of `gds`/`cell` against `cdl` in a fresh run folder, with the finger check
    and the port check: the schematic's subcircuit line must list `pins` in order (default: the block's pin
    order for a block cell, block_pins(cell))."""
    gds = check_gds(gds)
    cdl = Path(cdl).resolve()
    if not cdl.is_file():
        raise SignoffError(f"schematic netlist not found: {cdl}")
    cell = cell or gds.stem
    pins = tuple(pins) if pins is not None else block_pins(cell)
    pdk.require_tool("klayout")  # run_lvs.py starts `klayout -b`
    script = kit_klayout_tech() / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise SignoffError(f"kit LVS runner missing: {script}", fix="install the IHP Open PDK KLayout LVS deck")
    rd = fresh_run_dir(run_dir, cell, "lvs")
    cmd = [python_for_kit_scripts(), str(script), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={rd}",
           f"--topcell={cell}", "--run_mode=deep"]
    t0 = time.perf_counter()
    try:
        proc = subprocess.run(cmd, cwd=rd, env=env(), stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"LVS did not finish within {timeout:.0f} s", where=cell, fix=f"see {rd}") from None
    elapsed = time.perf_counter() - t0
    (rd / "run_lvs.stdout").write_text(proc.stdout + "\n" + proc.stderr)
    lvsdb = rd / f"{gds.stem}.lvsdb"
    if not lvsdb.is_file():
        raise SignoffError(f"run_lvs.py produced no lvsdb (exit {proc.returncode}): "
                           + tail(rd / "run_lvs.stdout"), where=cell, fix=f"inspect {rd}")
    cdl_text = cdl.read_text(errors="replace")
    kit_match, ng_match, problems, fingers = parse_lvsdb(lvsdb, cdl_text)
    port_problems = port_order_problems(cdl_text, cell, pins)
    extracted = rd / f"{gds.stem}_extracted.cir"
    return LvsResult(kit_match and not port_problems, ng_match, port_problems + problems, rd, lvsdb,
                     extracted if extracted.is_file() else None, elapsed, fingers, kit_match, not port_problems)
