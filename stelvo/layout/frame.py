"""The slice template drawn into a cell (architecture section 2): rails, rail via stacks, VBIAS,
the ptap1 strip, signal pins, labels and the boundary. Every number comes from stelvo.template.
"""
import klayout.db as db

from stelvo.layout import draw, kit
from stelvo.template import VIA_ABOVE

RAIL_PAD_WIDTH = 0.30      # Metal2 and Metal4 pads of the rail stacks, between pin tracks
RAIL_PAD_MARGIN = 0.24     # pad ends stay this far inside the rail band
PTAP_MARGIN = 0.24         # ptap1 Activ ends this far inside the box
PTAP_LENGTH = 0.50         # ptap1 l (y extent); one row of Cont


def label(cell, name, text, x, y):
    cell.shapes(draw.layer(cell.layout(), name)).insert(db.DText(text, db.DTrans(draw.snap(x), draw.snap(y))))


def boundary(cell, template, width):
    draw.box(cell, "prBoundary", 0, 0, width, template.height)


def rail(cell, template, width, band, name):
    """One supply rail: Metal1, Metal3 and Metal5 over the full width, via stacks at each pad x, pin and label."""
    y0, y1 = band
    for metal in template.rail_layers:
        draw.box(cell, metal, 0, y0, width, y1)
    for x in template.rail_pad_xs(width):
        rail_stack(cell, x, y0 + RAIL_PAD_MARGIN, y1 - RAIL_PAD_MARGIN)
    pin_layer = template.rail_pin_layer
    draw.box(cell, f"{pin_layer}.pin", 0, y0, width, y1)
    label(cell, f"{pin_layer}.text", name, width / 2, (y0 + y1) / 2)


def rail_stack(cell, x, y0, y1):
    """Via1..Via4 between the rail metals with narrow Metal2 and Metal4 pads, as many vias as fit."""
    pitch = draw.VIA_SIZE + draw.VIA_SPACE
    usable = (y1 - y0) - 2 * draw.VIA_ENDCAP
    rows = int((usable - draw.VIA_SIZE) / pitch + 1e-9) + 1
    for metal in ("Metal2", "Metal4"):
        draw.box(cell, metal, x - RAIL_PAD_WIDTH / 2, y0, x + RAIL_PAD_WIDTH / 2, y1)
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        draw.via(cell, VIA_ABOVE[metal], x, (y0 + y1) / 2, rows=rows)


def vbias(cell, template, width):
    y0, y1 = template.vbias_band()
    name = template.vbias_layer
    draw.box(cell, name, 0, y0, width, y1)
    draw.box(cell, f"{name}.pin", 0, y0, width, y1)
    label(cell, f"{name}.text", "VBIAS", width / 2, template.vbias_y)


def ptap_strip(cell, template, width):
    """A ptap1 strip under the VEE rail over nearly the full width; its Metal1 merges with the rail."""
    strip = kit.ptap1(cell.layout(), round(width - 2 * PTAP_MARGIN, 3), PTAP_LENGTH)
    y0, y1 = template.vee_band()
    place = db.DTrans(draw.snap(PTAP_MARGIN), draw.snap((y0 + y1 - PTAP_LENGTH) / 2))
    cell.insert(db.DCellInstArray(strip.cell_index(), place))


def signal_pin(cell, template, track, name):
    """A Metal4 pin on track k with its pin shape and label; the caller lands Via3 under it."""
    x0, y0, x1, y1 = template.pin_box(track)
    pin = template.pin_layer
    draw.box(cell, pin, x0, y0, x1, y1)
    draw.box(cell, f"{pin}.pin", x0, y0, x1, y1)
    label(cell, f"{pin}.text", name, (x0 + x1) / 2, (y0 + y1) / 2)


def frame(cell, template, width):
    """Everything of the template except the signal pins."""
    boundary(cell, template, width)
    rail(cell, template, width, template.vee_band(), "VEE")
    rail(cell, template, width, template.vcc_band(), "VCC")
    vbias(cell, template, width)
    ptap_strip(cell, template, width)

