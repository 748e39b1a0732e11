"""A minimal slice drawn straight from the template numbers, for the template and LEF tests.

It holds the frame only (rails, via stacks, VBIAS, a p+ strip, pins, labels, boundary), no devices. Each
keyword moves one number so that a test can step just past a limit.
"""
import klayout.db as db

from stelvo import template

PORTS_ON_TRACKS = ["D", "D_N", "CK", "CK_N", "Q", "Q_N"]


def rect(cell, layout, name, x0, y0, x1, y1):
    index = layout.layer(*template.LAYERS[name])
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def label(cell, layout, name, text, x, y):
    index = layout.layer(*template.LAYERS[name])
    cell.shapes(index).insert(db.DText(text, x, y))


def draw_stack(cell, layout, x, y0, y1):
    yc = (y0 + y1) / 2
    for via in ("Via1", "Via2", "Via3", "Via4"):
        rect(cell, layout, via, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    for pad in ("Metal2", "Metal4"):
        rect(cell, layout, pad, x - 0.15, yc - 0.3, x + 0.15, yc + 0.3)


def build(path, width=9.60, rail_top=None, metal3_rail_right=None, vbias_width=None, stack_xs=None,
          pin_shift=0.0, outside=False, extra_metal3_y=None, stray_metal4=False, name="stv_latch"):
    tpl = template.load()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    height = tpl.height
    rect(cell, layout, "prBoundary", 0, 0, width, height)
    for (y0, y1), net in ((tpl.vee_band(), "VEE"), (tpl.vcc_band(), "VCC")):
        for layer in tpl.rail_layers:
            top = y1 if rail_top is None or net == "VCC" or layer != "Metal1" else rail_top
            right = width if metal3_rail_right is None or layer != "Metal3" else metal3_rail_right
            rect(cell, layout, layer, 0, y0, right, top)
        rect(cell, layout, "Metal5.pin", 0, y0, width, y1)
        label(cell, layout, "Metal5.text", net, width / 2, (y0 + y1) / 2)
        for x in (stack_xs if stack_xs is not None else tpl.rail_pad_xs(width)):
            draw_stack(cell, layout, x, y0, y1)
    half = (vbias_width or tpl.vbias_width) / 2
    rect(cell, layout, "Metal3", 0, tpl.vbias_y - half, width, tpl.vbias_y + half)
    rect(cell, layout, "Metal3.pin", 0, tpl.vbias_y - half, width, tpl.vbias_y + half)
    label(cell, layout, "Metal3.text", "VBIAS", width / 2, tpl.vbias_y)
    rect(cell, layout, "Activ", 0.30, 0.60, width - 0.30, 1.40)
    rect(cell, layout, "pSD", 0.10, 0.40, width - 0.10, 1.60)
    for track, port in enumerate(PORTS_ON_TRACKS):
        x0, y0, x1, y1 = tpl.pin_box(track)
        shift = pin_shift if port == "D" else 0.0
        for layer in ("Metal4", "Metal4.pin"):
            rect(cell, layout, layer, x0 + shift, y0, x1 + shift, y1)
        label(cell, layout, "Metal4.text", port, (x0 + x1) / 2 + shift, (y0 + y1) / 2)
    if outside:
        rect(cell, layout, "Metal1", -0.01, 5.0, 1.0, 5.5)
    if extra_metal3_y is not None:
        rect(cell, layout, "Metal3", 1.0, extra_metal3_y, 2.0, extra_metal3_y + 0.2)
    if stray_metal4:
        rect(cell, layout, "Metal4", 1.0, 6.0, 1.3, 6.6)
    layout.write(str(path))
    return path
