"""Where a run writes: one build folder for everything a command makes.

`zest-sizer --build DIR` sets it for the whole run (sizing, sign-off, layout, extraction, reports, views);
without it the build folder is <checkout>/build.  It travels in the environment (``ZEST_BUILD``), so the tool
processes a run starts (``klayout -zz`` scripts among them) write to the same place.  Every module asks for
it when it writes (:func:`build_root`, :func:`block_dir`), never at import, so one process can work in several
build folders one after the other.

The checkout itself is written only where a command is told to with an explicit output path (``--out``):
that is how the committed reports, datasheets and views are regenerated (the Makefile's targets do it).
"""

from __future__ import annotations

import os
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
ENV_VAR = "ZEST_BUILD"


def build_root() -> Path:
    """The build folder of this run (absolute)."""
    value = os.environ.get(ENV_VAR)
    return Path(value).resolve() if value else REPO / "build"


def set_build_root(path: Path | str) -> Path:
    """Make `path` the build folder of this process and of every process it starts."""
    p = Path(path).expanduser().resolve()
    os.environ[ENV_VAR] = str(p)
    return p


def block_dir(block: str) -> Path:
    """<build>/<block>: a block's design, netlists, layout, sign-off records and plots."""
    return build_root() / block
