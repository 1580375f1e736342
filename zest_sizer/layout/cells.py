"""Instances of the kit's SG13_dev PCells (nmos, pmos, rppd, cmim, ptap1, ntap1, via_stack).

How the PCells are reached
--------------------------
In-process, with the pip ``klayout`` package: the kit's PCell library is plain Python
(``libs.tech/klayout/python/sg13g2_pycell_lib`` plus the ``pycell4klayout-api`` shim), so
putting those two folders on ``sys.path`` and importing ``sg13g2_pycell_lib`` registers the
``SG13_dev`` library in the pip klayout too.  We prefer this to writing a script and running
it under ``klayout -zz`` because

* the generator is ordinary Python in our venv: exceptions, tests and debugging work as
  everywhere else, and no code is passed around as text;
* there is no second interpreter (``klayout -zz`` runs the system Python 3.13 with its own
  packages) and no extra process start per layout (the import costs about 0.6 s once);
* the geometry comes from the kit's PCell code either way, so the KLayout version that hosts
  it does not change the shapes.

All sizes given to the functions here are in metres (as in :mod:`zest_sizer.pdk`); the layout
database unit is 1 nm.  Output GDS is written without PCell context (plain static cells), so
any KLayout, Magic or kpex reads the same geometry.
"""

from __future__ import annotations

import functools
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import pdk
from ..errors import PdkError, ToolMissing

LIB_NAME = "SG13_dev"
DBU_UM = 0.001  # 1 nm

# GDS layer/datatype of the layers our own code draws (kit layer map).
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "TEXT": (63, 0), "Substrate": (40, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def _klayout_python_dirs() -> list[Path]:
    base = pdk.pdk_root() / "libs.tech" / "klayout" / "python"
    dirs = [base, base / "pycell4klayout-api" / "source" / "python"]
    if not (base / "sg13g2_pycell_lib").is_dir():
        raise PdkError(f"kit PCell library not found under {base}",
                       fix="install the KLayout part of the IHP Open PDK (libs.tech/klayout/python)")
    return dirs


@functools.lru_cache(maxsize=None)
def load_library():
    """Import klayout.db and register the kit's SG13_dev PCell library (once per process)."""
    try:
        import klayout.db as db
    except ImportError as exc:  # pragma: no cover - klayout is a hard dependency
        raise ToolMissing("the klayout Python package is missing", fix="pip install klayout>=0.30") from exc
    for d in reversed(_klayout_python_dirs()):
        if str(d) not in sys.path:
            sys.path.insert(0, str(d))
    import sg13g2_pycell_lib  # noqa: F401  (registers the library on import)

    lib = db.Library.library_by_name(LIB_NAME)
    if lib is None:
        raise PdkError(f"the kit PCell library '{LIB_NAME}' did not register",
                       fix="check the kit's libs.tech/klayout/python folder")
    return lib


def db():
    """The klayout.db module (after the kit library is registered)."""
    load_library()
    import klayout.db as _db
    return _db


def new_layout():
    """An empty layout with a 1 nm database unit."""
    ly = db().Layout()
    ly.dbu = DBU_UM
    return ly


def layer(ly, name: str, purpose: int | None = None) -> int:
    """Layer index of a kit layer by name ('Metal1'), optionally with another datatype (2=pin, 25=text)."""
    num, dt = LAYERS[name]
    return ly.layer(num, dt if purpose is None else purpose)


def um(x_m: float) -> str:
    """A length in metres as the PCells want it ('2u', '0.13u'), snapped to the 5 nm grid."""
    nm = round(x_m / pdk.GRID) * round(pdk.GRID * 1e9)
    return f"{nm / 1000:.7g}u"   # 7 digits: 108.68u must not become 108.7u


def to_dbu(x_m: float) -> int:
    return int(round(x_m * 1e9))


def pcell(ly, name: str, **params):
    """A variant cell of the kit PCell `name` with the given (already kit-formatted) parameters."""
    lib = load_library()
    if lib.layout().pcell_declaration(name) is None:
        raise PdkError(f"'{name}' is not a PCell of {LIB_NAME}")
    cell = ly.create_cell(name, LIB_NAME, {k: v for k, v in params.items()})
    if cell is None or cell.bbox().empty():
        raise PdkError(f"PCell {name} with {params} produced no geometry", where=LIB_NAME,
                       fix="check the parameters against the kit's limits")
    return cell


def nmos(ly, w: float, l: float = pdk.L_MIN, ng: int = 1, m: int = 1, model: str = pdk.NMOS):
    """NMOS; `w` is the total width over all fingers (kit convention)."""
    _check_mos(w, l, ng)
    return pcell(ly, "nmos", model=model, w=um(w), l=um(l), ng=str(ng), m=str(m))


def pmos(ly, w: float, l: float = pdk.L_MIN, ng: int = 1, m: int = 1, model: str = pdk.PMOS):
    _check_mos(w, l, ng)
    return pcell(ly, "pmos", model=model, w=um(w), l=um(l), ng=str(ng), m=str(m))


def _check_mos(w: float, l: float, ng: int) -> None:
    if ng < 1 or w / ng < pdk.W_FINGER_MIN - 1e-12 or l < pdk.L_MIN - 1e-12:
        raise PdkError(f"MOS w={w:g} l={l:g} ng={ng} is below the kit minimum",
                       fix=f"finger width >= {pdk.W_FINGER_MIN:g} m, l >= {pdk.L_MIN:g} m")


def rppd(ly, w: float, l: float, b: int = 0):
    """p+ poly resistor; the drawn w/l is what LVS and extraction see (the 'R' parameter is not)."""
    return pcell(ly, "rppd", w=um(w), l=um(l), b=str(b))


def cmim(ly, w: float, l: float):
    return pcell(ly, "cmim", w=um(w), l=um(l))


def ptap1(ly, w: float = 0.78e-6, l: float = 0.78e-6):
    """Substrate tie; LVS extracts it as a two-terminal device (net, substrate)."""
    return pcell(ly, "ptap1", w=um(w), l=um(l))


def ntap1(ly, w: float = 0.78e-6, l: float = 0.78e-6):
    return pcell(ly, "ntap1", w=um(w), l=um(l))


def via_stack(ly, bottom: str = "Metal1", top: str = "Metal2", columns: int = 1, rows: int = 1):
    """Via stack from `bottom` to `top` (layer names as in LAYERS), centred on the origin."""
    return pcell(ly, "via_stack", b_layer=bottom, t_layer=top, vn_columns=int(columns), vn_rows=int(rows),
                 vt1_columns=int(columns), vt1_rows=int(rows), vt2_columns=int(columns), vt2_rows=int(rows))


@dataclass(frozen=True)
class MosGeometry:
    """Where a MOS PCell put its parts (cell coordinates, dbu).

    gates: the gate poly fingers, left to right; sd: the source/drain Metal1 columns, left
    to right (sd[0], sd[2], ... are sources, sd[1], sd[3], ... drains, by the kit's convention
    for ng fingers); active: the active area.
    """

    gates: tuple
    sd: tuple
    active: object

    @property
    def sources(self):
        return self.sd[0::2]

    @property
    def drains(self):
        return self.sd[1::2]


def mos_geometry(cell) -> MosGeometry:
    """Read gate fingers and S/D columns from a MOS PCell variant (drawn layers only)."""
    ly = cell.layout()
    _db = db()

    def boxes(name):
        reg = _db.Region(cell.begin_shapes_rec(layer(ly, name)))
        return sorted((p.bbox() for p in reg.merged().each()), key=lambda b: b.left)

    active = _db.Region(cell.begin_shapes_rec(layer(ly, "Activ"))).bbox()
    gates = tuple(boxes("GatPoly"))
    sd = tuple(b for b in boxes("Metal1") if b.top > active.bottom and b.bottom < active.top)
    if len(sd) != len(gates) + 1:
        raise PdkError(f"unexpected MOS geometry in {cell.name}: {len(gates)} gates, {len(sd)} S/D columns")
    return MosGeometry(gates, sd, active)


def write_gds(ly, path: Path | str, top=None) -> Path:
    """Write a GDS of static cells (no PCell context), so every reader sees the same shapes."""
    _db = db()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = _db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    if top is not None:
        opt.select_cell(top.cell_index())
    ly.write(str(path), opt)
    return path
