"""A minimal slice drawn straight from the template numbers, for the template and LEF tests.

It holds the frame only (rails, via stacks, VBIAS, a p+ strip, pins, labels, boundary), no devices. Each
keyword moves one number so that a test can step just past a limit. The pin keywords (pin_shift, pin_lift,
pin_size) move pin D only. ports_on_tracks names the port on each track from the left, with None for an empty
track. missing_via is (net, via, x), and an x of None leaves the via out of every stack of that rail. tap_gap
(x0, x1) cuts a gap out of the p+ strip, and pad_width sets the width of every Metal4 rail pad. edge_shape
(layer, edge, distance) adds a 1.00 um box of that layer at that distance from the "top" or "bottom" edge (in x
2 to 6) or the "left" or "right" one (in y 8 to 10), and rail_lift lifts the VEE rail of one rail layer off the
bottom edge by that many um.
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


def draw_stack(cell, layout, x, y0, y1, skip=(), pad_width=0.30):
    yc = (y0 + y1) / 2
    for via in ("Via1", "Via2", "Via3", "Via4"):
        if via in skip:
            continue
        rect(cell, layout, via, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    rect(cell, layout, "Metal2", x - 0.15, yc - 0.3, x + 0.15, yc + 0.3)
    rect(cell, layout, "Metal4", x - pad_width / 2, yc - 0.3, x + pad_width / 2, yc + 0.3)


def build(path, width=9.60, rail_top=None, metal3_rail_right=None, vbias_width=None, stack_xs=None,
          pin_shift=0.0, outside=False, extra_metal3_y=None, stray_metal4=False, name="stv_latch",
          boundary_height=None, tap_left=0.30, tap_right=0.30, pin_size=None, pin_lift=0.0,
          ports_on_tracks=None, missing_via=None, stray_top_cell=None, tap_gap=None, pad_width=0.30,
          edge_shape=None, rail_lift=None):
    tpl = template.load()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    height = tpl.height
    rect(cell, layout, "prBoundary", 0, 0, width, boundary_height or height)
    for (y0, y1), net in ((tpl.vee_band(), "VEE"), (tpl.vcc_band(), "VCC")):
        for layer in tpl.rail_layers:
            top = y1 if rail_top is None or net == "VCC" or layer != "Metal1" else rail_top
            right = width if metal3_rail_right is None or layer != "Metal3" else metal3_rail_right
            bottom = y0
            if rail_lift is not None and net == "VEE" and layer == rail_lift[0]:
                bottom = y0 + rail_lift[1]
            rect(cell, layout, layer, 0, bottom, right, top)
        rect(cell, layout, "Metal5.pin", 0, y0, width, y1)
        label(cell, layout, "Metal5.text", net, width / 2, (y0 + y1) / 2)
        for x in (stack_xs if stack_xs is not None else tpl.rail_pad_xs(width)):
            skip = ()
            if missing_via is not None and missing_via[0] == net and missing_via[2] in (None, x):
                skip = (missing_via[1],)
            draw_stack(cell, layout, x, y0, y1, skip, pad_width)
    half = (vbias_width or tpl.vbias_width) / 2
    rect(cell, layout, "Metal3", 0, tpl.vbias_y - half, width, tpl.vbias_y + half)
    rect(cell, layout, "Metal3.pin", 0, tpl.vbias_y - half, width, tpl.vbias_y + half)
    label(cell, layout, "Metal3.text", "VBIAS", width / 2, tpl.vbias_y)
    if tap_gap is None:
        rect(cell, layout, "Activ", tap_left, 0.60, width - tap_right, 1.40)
    else:
        rect(cell, layout, "Activ", tap_left, 0.60, tap_gap[0], 1.40)
        rect(cell, layout, "Activ", tap_gap[1], 0.60, width - tap_right, 1.40)
    rect(cell, layout, "pSD", 0.16, 0.40, width - 0.16, 1.60)
    for track, port in enumerate(ports_on_tracks or PORTS_ON_TRACKS):
        if port is None:
            continue
        x0, y0, x1, y1 = tpl.pin_box(track)
        if port == "D":
            x0, x1 = x0 + pin_shift, x1 + pin_shift
            y0, y1 = y0 + pin_lift, y1 + pin_lift
            if pin_size is not None:
                xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
                x0, x1 = xc - pin_size[0] / 2, xc + pin_size[0] / 2
                y0, y1 = yc - pin_size[1] / 2, yc + pin_size[1] / 2
        for layer in ("Metal4", "Metal4.pin"):
            rect(cell, layout, layer, x0, y0, x1, y1)
        label(cell, layout, "Metal4.text", port, (x0 + x1) / 2, (y0 + y1) / 2)
    if outside:
        rect(cell, layout, "Metal1", -0.01, 5.0, 1.0, 5.5)
    if extra_metal3_y is not None:
        rect(cell, layout, "Metal3", 1.0, extra_metal3_y, 2.0, extra_metal3_y + 0.2)
    if stray_metal4:
        rect(cell, layout, "Metal4", 1.0, 6.0, 1.3, 6.6)
    if edge_shape is not None:
        layer, edge, distance = edge_shape
        if edge in ("bottom", "top"):
            y0 = distance if edge == "bottom" else height - distance - 1.00
            rect(cell, layout, layer, 2.00, y0, 6.00, y0 + 1.00)
        else:
            x0 = distance if edge == "left" else width - distance - 1.00
            rect(cell, layout, layer, x0, 8.00, x0 + 1.00, 10.00)
    if stray_top_cell is not None:
        stray = layout.create_cell(stray_top_cell)
        rect(stray, layout, "prBoundary", 0, 0, tpl.width_pitch, height)
    layout.write(str(path))
    return path
