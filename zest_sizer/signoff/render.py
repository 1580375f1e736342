"""A PNG picture of a GDS cell, with the kit's layer colours (pip klayout's LayoutView).

The pip ``klayout`` package ships ``klayout.lay.LayoutView``, which draws without a GUI, so
no ``klayout -zz`` process is needed; if it is missing (a build without the lay module) the
function falls back to the klayout binary with the same few calls."""

from __future__ import annotations

import subprocess
from pathlib import Path

from .. import pdk
from . import SignoffError, check_gds, env

def _lyp() -> Path | None:
    p = pdk.pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return p if p.is_file() else None


def _draw(lv, gds: str, png: str, cell: str | None, lyp: str | None, width: int, height: int) -> None:
    lv.load_layout(gds, True)
    if lyp:
        lv.load_layer_props(lyp)
    lv.set_config("background-color", "#ffffff")
    if cell:
        lv.select_cell(lv.cellview(0).layout().cell(cell).cell_index(), 0)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(png, width, height)


def render_png(gds: Path | str, png: Path | str, cell: str | None = None, width: int = 1000,
               height: int = 1000) -> Path:
    """Draw `cell` (default: top) of `gds` into `png` (white background); returns the PNG path."""
    gds = check_gds(gds)
    png = Path(png).resolve()
    png.parent.mkdir(parents=True, exist_ok=True)
    lyp = _lyp()
    args = (str(gds), str(png), cell, str(lyp) if lyp else None, int(width), int(height))
    try:
        import klayout.lay as lay
    except ImportError:
        lay = None
    if lay is not None:
        _draw(lay.LayoutView(), *args)
    else:
        import inspect

        script = png.with_suffix(".render.py")
        script.write_text("import pya\n" + inspect.getsource(_draw) + f"\n_draw(pya.LayoutView(), *{args!r})\n")
        proc = subprocess.run([pdk.require_tool("klayout"), "-zz", "-r", str(script)], env=env(),
                              capture_output=True, text=True, errors="replace", timeout=300)
        if proc.returncode != 0:
            raise SignoffError(f"klayout -zz failed to draw: {proc.stderr.strip()[-300:]}", where=str(gds))
    if not png.is_file() or png.stat().st_size == 0:
        raise SignoffError("no picture was written", where=str(png))
    return png
