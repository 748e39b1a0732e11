"""Write a LEF abstract (CLASS BLOCK) of a slice from its GDS.

Pins come from the labelled pin shapes of the GDS: signal pins on Metal4, VCC and VEE on Metal5 with the Metal4
landing pads of their rail via stacks, VBIAS on Metal3. OBS covers Metal1 to Metal3 over the whole box, as the
template says. Usage: python3 -m stelvo.lef --gds build/gds --out build/lef CELL [CELL ...]
"""
import argparse
import pathlib
import sys

import klayout.db as db

from stelvo import spec, template

DIRECTIONS = {"type1": "INPUT", "type2": "INPUT", "bias": "INPUT", "supply": "INOUT"}
SUPPLY_USE = {"VCC": "POWER", "VEE": "GROUND"}


class LefError(Exception):
    pass


def layer_region(layout, cell, name):
    layer, datatype = template.LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, name):
    """{text: [position in um]} of the labels on one text layer, in the top cell."""
    layer, datatype = template.LAYERS[name]
    index = layout.find_layer(layer, datatype)
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            found.setdefault(shape.text.string, []).append((point.x * layout.dbu, point.y * layout.dbu))
    return found


def boxes_um(region, dbu):
    return [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu) for b in region.each()
            for b in [b.bbox()]]


def pin_shapes(layout, cell, pin_layer, text_layer):
    """{port: [boxes]} of the pin-layer shapes that hold a label of that port."""
    region = layer_region(layout, cell, pin_layer)
    result = {}
    for name, points in labels(layout, cell, text_layer).items():
        for x, y in points:
            probe = db.Box(round(x / layout.dbu) - 1, round(y / layout.dbu) - 1,
                           round(x / layout.dbu) + 1, round(y / layout.dbu) + 1)
            touched = region.interacting(db.Region(probe))
            result.setdefault(name, []).extend(boxes_um(touched, layout.dbu))
    return result


def rail_pads(layout, cell, tpl, width):
    """Metal4 pads inside each rail band: {"VEE": [boxes], "VCC": [boxes]}."""
    metal4 = layer_region(layout, cell, tpl.rail_pad_layer)
    dbu = layout.dbu
    pads = {}
    for net, (y0, y1) in (("VEE", tpl.vee_band()), ("VCC", tpl.vcc_band())):
        band = db.Region(db.Box(0, round(y0 / dbu), round(width / dbu), round(y1 / dbu)))
        pads[net] = boxes_um(metal4.inside(band), dbu)
    return pads


def read_box(layout, cell):
    """(width, height) from prBoundary."""
    boundary = layer_region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise LefError(f"{cell.name}: no prBoundary shape")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary does not start at the origin")
    return box.width() * layout.dbu, box.height() * layout.dbu


def fmt(value):
    return f"{value:.3f}"


def rect_line(box):
    return f"        RECT {fmt(box[0])} {fmt(box[1])} {fmt(box[2])} {fmt(box[3])} ;"


def pin_block(port, direction, use, layer_boxes):
    lines = [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    if use in ("POWER", "GROUND"):
        lines.append("    SHAPE ABUTMENT ;")
    lines.append("    PORT")
    for layer, boxes in layer_boxes:
        lines.append(f"      LAYER {layer} ;")
        lines.extend(rect_line(b) for b in sorted(boxes))
    lines += ["    END", f"  END {port}"]
    return lines


def collect_pins(layout, cell, cell_spec, tpl, width):
    """[(port, direction, use, [(layer, boxes)])] in the spec's port order."""
    signal = pin_shapes(layout, cell, "Metal4.pin", "Metal4.text")
    rails = pin_shapes(layout, cell, "Metal5.pin", "Metal5.text")
    bias = pin_shapes(layout, cell, "Metal3.pin", "Metal3.text")
    pads = rail_pads(layout, cell, tpl, width)
    pins = []
    for port in cell_spec["ports"]:
        pin_type = cell_spec["pin_types"][port]
        if pin_type == "supply":
            if not rails.get(port):
                raise LefError(f"{cell.name}: no Metal5 pin shape labelled {port}")
            layer_boxes = [(tpl.rail_pin_layer, rails[port]), (tpl.rail_pad_layer, pads[port])]
            pins.append((port, "INOUT", SUPPLY_USE[port], layer_boxes))
        elif pin_type == "bias":
            if not bias.get(port):
                raise LefError(f"{cell.name}: no Metal3 pin shape labelled {port}")
            direction = "OUTPUT" if port in cell_spec["outputs"] else "INPUT"
            pins.append((port, direction, "ANALOG", [(tpl.vbias_layer, bias[port])]))
        else:
            if not signal.get(port):
                raise LefError(f"{cell.name}: no Metal4 pin shape labelled {port}")
            direction = "OUTPUT" if port in cell_spec["outputs"] else "INPUT"
            pins.append((port, direction, "SIGNAL", [(tpl.pin_layer, signal[port])]))
    return pins


def lef_text(name, width, height, pins, obs_layers, obs_rects=()):
    """The macro: its pins, OBS over the whole box on obs_layers, and more OBS as (layer, boxes) in obs_rects."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {fmt(width)} BY {fmt(height)} ;", "  SYMMETRY X Y ;"]
    for pin in pins:
        lines += pin_block(*pin)
    lines.append("  OBS")
    for layer in obs_layers:
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {fmt(width)} {fmt(height)} ;"]
    for layer, boxes in obs_rects:
        if boxes:
            lines.append(f"    LAYER {layer} ;")
            lines.extend(rect_line(b) for b in sorted(boxes))
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, lef_path, name, data=None):
    data = data or spec.load()
    cell_spec = spec.cell(data, name)
    tpl = template.load()
    gds_path = pathlib.Path(gds_path)
    if not gds_path.exists():
        raise LefError(f"{name}: missing GDS {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: unreadable GDS: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell named {name}")
    width, height = read_box(layout, cell)
    pins = collect_pins(layout, cell, cell_spec, tpl, width)
    header = f"# Generated by stelvo/lef.py from {gds_path.name}; do not edit.\n"
    pathlib.Path(lef_path).write_text(header + lef_text(name, width, height, pins, tpl.obs_layers))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts of Stelvo slices from their GDS.")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="build/lef", help="folder for CELL.lef")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        data = spec.load()
        for name in args.cells:
            write_lef(pathlib.Path(args.gds) / f"{name}.gds", out / f"{name}.lef", name, data)
    except (LefError, spec.SpecError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
