"""Simulation benches: ngspice decks per block, measured figures per corner keyed by spec row id."""

from __future__ import annotations

import re
from pathlib import Path

from ..errors import ZestError

SUBSTRATE_PORT = "SUB!"


def netlist_subckt(path: Path, block: str, pins, cell: str | None = None) -> tuple[str, str, tuple[str, ...]]:
    """(text, subckt name, ports) of the subckt `cell` (default: the first) in the netlist file `path`, whose
    ports must be the block's `pins` in any order, plus optionally the substrate port of an extraction."""
    text = path.read_text(errors="replace")
    name = re.escape(cell) if cell else r"\S+"
    m = re.search(rf"^\s*\.subckt\s+({name})\s+([^\n]*)$", text, re.I | re.M)
    if m is None:
        raise ZestError(f"{path} holds no .subckt {cell or ''}".rstrip(), fix=f"give a netlist with the {block}'s subckt")
    ports = tuple(m.group(2).split())
    upper = {p.upper() for p in ports}
    unknown = [p for p in ports if p.upper() not in set(pins) | {SUBSTRATE_PORT}]
    missing = [p for p in pins if p not in upper]
    if unknown or missing:
        raise ZestError(f"subckt {m.group(1)} does not have the {block}'s pins: unknown ports "
                        f"{', '.join(unknown) or '-'}, missing {', '.join(missing) or '-'}", where=str(path),
                        fix=f"its ports must be {' '.join(pins)} (plus the substrate sub! of an extraction)")
    return text, m.group(1), ports
