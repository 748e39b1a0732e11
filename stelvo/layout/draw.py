"""Small drawing helpers in um: boxes, wires, via arrays and landing pads on Metal1..Metal5.

Via sizes and enclosures are the kit's layout rules (V1.a..Vn.c1, Mn.d), not spec numbers.
"""
import klayout.db as db

from stelvo.template import GRID_UM, LAYERS

VIA_SIZE = 0.19          # V1.a, Vn.a
VIA_SPACE = 0.22         # V1.b, Vn.b
VIA_ENDCAP = 0.05        # V1.c1, Vn.c1
METAL_MIN_AREA = 0.144   # Mn.d (Metal1: 0.09)
PAD_WIDTH = 0.20         # Mn.a; a pad of this width encloses a via by 0.005 on its sides
WIRE_WIDTH = 0.28


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    """A rectangle on layer `name`, corners in um (any order)."""
    layout = cell.layout()
    xa, xb = sorted((snap(x0), snap(x1)))
    ya, yb = sorted((snap(y0), snap(y1)))
    cell.shapes(layer(layout, name)).insert(db.DBox(xa, ya, xb, yb))


def hwire(cell, name, x0, x1, y, width=WIRE_WIDTH):
    """Horizontal wire from x0 to x1 at centre y; the ends stop at x0 and x1."""
    box(cell, name, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, name, x, y0, y1, width=WIRE_WIDTH):
    box(cell, name, x - width / 2, y0, x + width / 2, y1)


def via(cell, name, x, y, columns=1, rows=1, pitch=VIA_SIZE + VIA_SPACE):
    """A via array centred on (x, y)."""
    x0 = x - pitch * (columns - 1) / 2
    y0 = y - pitch * (rows - 1) / 2
    half = VIA_SIZE / 2
    for i in range(columns):
        for j in range(rows):
            cx, cy = snap(x0 + i * pitch), snap(y0 + j * pitch)
            box(cell, name, cx - half, cy - half, cx + half, cy + half)


def pad(cell, name, x, y, horizontal=True):
    """A landing pad of minimum width and area around a single via at (x, y)."""
    length = max(VIA_SIZE + 2 * VIA_ENDCAP, METAL_MIN_AREA / PAD_WIDTH + 0.02)
    if horizontal:
        box(cell, name, x - length / 2, y - PAD_WIDTH / 2, x + length / 2, y + PAD_WIDTH / 2)
    else:
        box(cell, name, x - PAD_WIDTH / 2, y - length / 2, x + PAD_WIDTH / 2, y + length / 2)
