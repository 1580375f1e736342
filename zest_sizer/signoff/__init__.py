"""Sign-off steps on a GDS: the kit's DRC and LVS, KLayout-PEX extraction, LEF, a picture.

Every step takes a GDS path plus a cell name and a run folder, so the test cell, the LNA and
the detector all go through the same functions.  Outputs stay under build/ (git-ignored).
"""

from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

from .. import pdk
from ..errors import PdkError, ZestError
from ..paths import build_root

_MARKER = ".zest_run"


class SignoffError(ZestError):
    """A sign-off tool failed to run or produced no readable result (not: found violations)."""


def kit_klayout_tech() -> Path:
    path = pdk.pdk_root() / "libs.tech" / "klayout" / "tech"
    if not path.is_dir():
        raise PdkError(f"kit KLayout tech folder missing: {path}",
                       fix="install the KLayout part of the IHP Open PDK")
    return path


def python_for_kit_scripts() -> str:
    """The interpreter for run_drc.py / run_lvs.py: ours (it has the klayout package they import)."""
    return sys.executable


def fresh_run_dir(run_dir: Path | str | None, cell: str, step: str) -> Path:
    """An empty run folder. A folder we made before (it holds our marker) is wiped; a foreign
    non-empty folder is refused, so a run never reads or appends to another run's output."""
    path = (Path(run_dir) if run_dir is not None else build_root() / "signoff" / cell / step).resolve()
    if path.exists():
        if (path / _MARKER).is_file():
            shutil.rmtree(path)
        elif any(path.iterdir()):
            raise SignoffError(f"run folder {path} is not empty and was not made by zest-sizer",
                               fix="pass a new or empty run_dir")
    path.mkdir(parents=True, exist_ok=True)
    (path / _MARKER).write_text(f"{step} {cell}\n")
    return path


def check_gds(gds: Path | str) -> Path:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SignoffError(f"GDS not found: {gds}", fix="build the layout first")
    return gds


def tail(path: Path, n: int = 8) -> str:
    if not path.is_file():
        return ""
    lines = [ln.strip() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    return " | ".join(lines[-n:])


def env() -> dict[str, str]:
    e = pdk.tool_env()
    e.setdefault("OMP_NUM_THREADS", str(pdk.cores()))
    return e


_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15, "a": 1e-18}
_SPICE_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def spice_number(text: str) -> float:
    """A SPICE number ('2', '2u', '1.5meg', '1e-06'); letters after the scale factor are ignored."""
    m = _SPICE_NUM.match(text.strip())
    if not m:
        raise SignoffError(f"not a number: '{text}'")
    return float(m.group(1)) * _SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)


def spice_lines(text: str) -> list[str]:
    """Netlist lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            out.append(s)
    return out
