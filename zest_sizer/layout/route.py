"""Small routing helpers on klayout.db cells: metal rectangles, vias, pins.

Coordinates are database units (1 nm) throughout, as integers.  A pin is a shape on the
layer's pin purpose (datatype 2) plus a text label on its label purpose (datatype 25):
that is what the kit's LVS deck reads as a named net (see docs of the kit's layer map).
"""

from __future__ import annotations

from . import cells

PIN_DT = 2
LABEL_DT = 25
# Kit minimum width (nm) of the routing layers, used to refuse thin wires early.
MIN_WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200,
             "TopMetal1": 1640, "TopMetal2": 2000, "GatPoly": 130}


def box(x0: int, y0: int, x1: int, y1: int):
    db = cells.db()
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def rect(cell, layer: str, x0: int, y0: int, x1: int, y1: int):
    """Draw a rectangle on a kit layer (drawing purpose); returns the Box."""
    b = box(x0, y0, x1, y1)
    w = min(b.width(), b.height())
    if layer in MIN_WIDTH and w < MIN_WIDTH[layer]:
        raise ValueError(f"{layer} rectangle {b} is {w} nm wide, below {MIN_WIDTH[layer]} nm")
    cell.shapes(cells.layer(cell.layout(), layer)).insert(b)
    return b


def hwire(cell, layer: str, x0: int, x1: int, y: int, width: int):
    """Horizontal wire centred on y."""
    return rect(cell, layer, x0, y - width // 2, x1, y + width - width // 2)


def vwire(cell, layer: str, x: int, y0: int, y1: int, width: int):
    """Vertical wire centred on x."""
    return rect(cell, layer, x - width // 2, y0, x + width - width // 2, y1)


def via(cell, x: int, y: int, bottom: str = "Metal1", top: str = "Metal2", columns: int = 1, rows: int = 1):
    """Place a kit via_stack centred on (x, y); returns the placed bounding box."""
    db = cells.db()
    vs = cells.via_stack(cell.layout(), bottom, top, columns, rows)
    inst = cell.insert(db.CellInstArray(vs.cell_index(), db.Trans(x, y)))
    return inst.bbox()


def place(cell, child, x: int = 0, y: int = 0, rot: int = 0, mirror: bool = False):
    """Place `child` in `cell` at (x, y), rotated by rot*90 degrees, optionally mirrored about x."""
    db = cells.db()
    return cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rot, mirror, x, y)))


def pin(cell, layer: str, b, name: str):
    """A pin: the shape `b` on <layer>/2 and the label `name` on <layer>/25 at its centre.

    The drawing shape itself must be drawn separately (the pin marks existing metal)."""
    db = cells.db()
    num, _ = cells.LAYERS[layer]
    ly = cell.layout()
    cell.shapes(ly.layer(num, PIN_DT)).insert(b)
    c = b.center()
    cell.shapes(ly.layer(num, LABEL_DT)).insert(db.Text(name, db.Trans(c.x, c.y)))
    return b


def pins_of(cell) -> dict[str, tuple[str, object]]:
    """Pins of a cell as {name: (layer, box of the pin shape under the label)} (top cell only)."""
    ly = cell.layout()
    out = {}
    for lname in cells.METALS:
        num, _ = cells.LAYERS[lname]
        li_lab = ly.find_layer(num, LABEL_DT)
        li_pin = ly.find_layer(num, PIN_DT)
        if li_lab is None:
            continue
        for sh in cell.shapes(li_lab).each():
            if not sh.is_text():
                continue
            p = sh.text.trans.disp
            hit = None
            if li_pin is not None:
                for ps in cell.shapes(li_pin).each():
                    if ps.bbox().contains(cells.db().Point(p.x, p.y)):
                        hit = ps.bbox()
                        break
            out[sh.text.string] = (lname, hit)
    return out
