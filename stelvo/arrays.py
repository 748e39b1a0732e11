"""The abutment arrays: the library's slices placed as a block places them, listed as cells under signoff.

    python3 -m stelvo.arrays --gds build/gds --netlist build/netlist --lef build/arrays [ARRAY ...]

The layout comes from `python3 -m stelvo.generate` (stelvo/cells/stv_abut.py, stv_stack.py and
stv_abut_all.py), which builds every slice into the array's own layout and places it. This module writes the
array's schematic netlist from the slices' xschem netlists and its LEF from its GDS, and counts its junctions.
"""
import argparse
import dataclasses
import importlib
import pathlib
import re
import sys

import klayout.db as db

from stelvo import composer, generate, lef, spec, template, template_check
from stelvo.layout import draw, frame

ARRAYS = generate.ARRAYS
# Every input of every slice joins one of four nets by its type and sense; outputs stay inside.
INPUT_NETS = {"type1": "T1", "type2": "T2"}
PORTS = ["VCC", "VEE", "VBIAS", "T1", "T1_N", "T2", "T2_N"]
SUPPLY_USE = {"VCC": "POWER", "VEE": "GROUND"}


class ArrayError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Placement:
    name: str
    cell: str
    x: float
    row: int
    flip_x: bool = False    # mirrored left to right, in place
    flip_y: bool = False    # mirrored top to bottom, in place


def slices(data):
    """Every slice of the library, in the spec file's order; each slice that stelvo/generate.py draws must be
    listed there, or no array would place it."""
    names = list(data["cells"])
    missing = [name for name in generate.SLICES if name not in names]
    if missing:
        raise ArrayError(f"slices missing from the cell list of spec/electrical.toml, so no array would place "
                         f"them: {', '.join(missing)}")
    unknown = [name for name in names if name not in generate.SLICES]
    if unknown:
        raise ArrayError(f"cells of spec/electrical.toml that stelvo/generate.py draws as no slice: "
                         f"{', '.join(unknown)}")
    return names


def check_names(slices):
    if not slices:
        raise ArrayError("no slices to place")
    repeated = sorted({name for name in slices if slices.count(name) > 1})
    if repeated:
        raise ArrayError(f"slices named twice: {', '.join(repeated)}")


def check_slices(slices, widths):
    check_names(slices)
    for name in slices:
        width = widths.get(name)
        if width is None:
            raise ArrayError(f"no width for slice {name}")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
            raise ArrayError(f"slice {name} has a garbled width {width!r}")


def module(name):
    if name not in ARRAYS:
        raise ArrayError(f"unknown array {name!r}; known: {', '.join(ARRAYS)}")
    return importlib.import_module(f"stelvo.cells.{name}")


def input_net(cell_spec, port):
    """The array net of an input port: T1 or T2 by its type, with _N for the complement pin."""
    net = INPUT_NETS[cell_spec["pin_types"][port]]
    return net + "_N" if port.endswith("_N") else net


def signal_inputs(cell_spec):
    return [port for port in cell_spec["inputs"] if cell_spec["pin_types"][port] in INPUT_NETS]


# --- layout ---------------------------------------------------------------------------------------------------

def lay_out(order, widths):
    """[Placement] of [(cell, mirrored)] side by side in row 0, from x = 0."""
    found = []
    x = 0.0
    for cell, mirrored in order:
        found.append(Placement(f"x{len(found)}", cell, x, 0, flip_x=mirrored))
        x = round(x + widths[cell], 3)
    return found


def transform(placement, width, height):
    """The placement's transformation of a slice of this size: mirrored in place, then moved to its x and row."""
    x, y = placement.x, placement.row * height
    if placement.flip_x and placement.flip_y:
        return db.DTrans(db.DTrans.R180, db.DVector(x + width, y + height))
    if placement.flip_x:
        return db.DTrans(db.DTrans.M90, db.DVector(x + width, y))
    if placement.flip_y:
        return db.DTrans(db.DTrans.M0, db.DVector(x, y + height))
    return db.DTrans(db.DVector(x, y))


def row_width(placements, widths):
    """The common width of the rows; rows of unequal width are an error."""
    ends = {}
    for p in placements:
        ends[p.row] = max(ends.get(p.row, 0.0), round(p.x + widths[p.cell], 3))
    if len(set(ends.values())) != 1:
        raise ArrayError(f"rows of unequal width: {ends}")
    return next(iter(ends.values()))


def row_flipped(placements, rows):
    """{row: mirrored top to bottom}; a row whose slices disagree is an error."""
    flipped = {}
    for p in placements:
        if flipped.setdefault(p.row, p.flip_y) != p.flip_y:
            raise ArrayError(f"row {p.row} mixes mirrored and unmirrored slices")
    if sorted(flipped) != list(range(rows)):
        raise ArrayError(f"rows {sorted(flipped)} placed, want 0..{rows - 1}")
    return flipped


def rail_bands(tpl, flipped, width):
    """{net: Region} of the rail bands, pieces of two rows that meet merged into one."""
    dbu = 0.001
    bands = {"VCC": db.Region(), "VEE": db.Region()}
    for row, mirrored in flipped.items():
        base = row * tpl.height
        low, high = ("VCC", "VEE") if mirrored else ("VEE", "VCC")
        bands[low].insert(db.DBox(0, base, width, base + tpl.rail_band).to_itype(dbu))
        bands[high].insert(db.DBox(0, base + tpl.height - tpl.rail_band, width, base + tpl.height).to_itype(dbu))
    return {net: region.merged() for net, region in bands.items()}


def pin_box(cell, layout, port):
    shapes = lef.pin_shapes(layout, cell, "Metal4.pin", "Metal4.text").get(port, [])
    if len(shapes) != 1:
        raise ArrayError(f"{cell.name}: {len(shapes)} Metal4 pin shapes labelled {port}, want 1")
    return db.DBox(*shapes[0])


def draw_port(top, layer, box, text):
    """Metal, pin shape and label of one piece of a port, in the array's own cell."""
    draw.box(top, layer, box.left, box.bottom, box.right, box.top)
    draw.box(top, f"{layer}.pin", box.left, box.bottom, box.right, box.top)
    frame.label(top, f"{layer}.text", text, box.center().x, box.center().y)


def build(layout, name, place, rows):
    """The array cell: every slice built into `layout`, placed by `place(slices, widths)`, with its ports labelled
    on each piece in the array's own cell."""
    data = spec.load()
    tpl = template.load()
    names = slices(data)
    cells = {n: generate.build(n, layout) for n in names}
    widths = {n: lef.read_box(layout, c)[0] for n, c in cells.items()}
    placements = place(names, widths)
    flipped = row_flipped(placements, rows)
    width = row_width(placements, widths)
    top = layout.create_cell(name)
    for p in placements:
        trans = transform(p, widths[p.cell], tpl.height)
        top.insert(db.DCellInstArray(cells[p.cell].cell_index(), trans))
        cell_spec = spec.cell(data, p.cell)
        for port in signal_inputs(cell_spec):
            draw_port(top, tpl.pin_layer, trans * pin_box(cells[p.cell], layout, port), input_net(cell_spec, port))
    for net, region in rail_bands(tpl, flipped, width).items():
        for piece in region.each():
            draw_port(top, tpl.rail_pin_layer, piece.bbox().to_dtype(layout.dbu), net)
    half = tpl.vbias_width / 2
    for row, mirrored in flipped.items():
        y = row * tpl.height + (tpl.height - tpl.vbias_y if mirrored else tpl.vbias_y)
        draw_port(top, tpl.vbias_layer, db.DBox(0, y - half, width, y + half), "VBIAS")
    draw.box(top, "prBoundary", 0, 0, width, rows * tpl.height)
    return top


# --- a GDS read back --------------------------------------------------------------------------------------------

def read_cell(gds_path, name):
    """The layout and top cell of a GDS, which must be the named cell."""
    layout, top = template_check.read_gds(gds_path)
    if top.name != name:
        raise ArrayError(f"{gds_path}: top cell {top.name}, want {name}")
    return layout, top


# --- junctions ------------------------------------------------------------------------------------------------

def side_junctions(placements, widths):
    """[(left, right)] of the slices that abut side by side in a row, each as (cell, mirrored)."""
    found = []
    by_row = {}
    for p in placements:
        by_row.setdefault(p.row, []).append(p)
    for row in sorted(by_row):
        ordered = sorted(by_row[row], key=lambda p: p.x)
        for left, right in zip(ordered, ordered[1:]):
            if abs(left.x + widths[left.cell] - right.x) < 1e-6:
                found.append(((left.cell, left.flip_x), (right.cell, right.flip_x)))
    return found


def junction_key(left, right):
    """One name for a side junction and its mirror image, which puts the same two edges together."""
    mirror = ((right[0], not right[1]), (left[0], not left[1]))
    return min((left, right), mirror)


def missing_junctions(found, wanted):
    """The junctions of `wanted` that `found` lacks, either way round."""
    present = {junction_key(left, right) for left, right in found}
    return [(left, right) for left, right in wanted if junction_key(left, right) not in present]


def rail_junctions(placements, widths):
    """[(lower, upper)] of the slices that meet across a shared rail, overlapping in x."""
    found = []
    for lower in placements:
        for upper in placements:
            if upper.row != lower.row + 1:
                continue
            overlap = min(lower.x + widths[lower.cell], upper.x + widths[upper.cell]) - max(lower.x, upper.x)
            if overlap > 1e-6:
                found.append((lower.cell, upper.cell))
    return found


# --- netlist --------------------------------------------------------------------------------------------------

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def slice_subckt(netlist_dir, cell):
    """The .subckt of a slice from its xschem netlist, as exported."""
    path = pathlib.Path(netlist_dir) / f"{cell}.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ArrayError(f"missing slice netlist {path}: run `make netlists`") from None
    names = SUBCKT.findall(text)
    if names != [cell]:
        raise ArrayError(f"{path}: holds subcircuits {names}, want exactly [{cell!r}]")
    return text.strip() + "\n"


def block_of(name, placements, data):
    block = composer.Block(name, data)
    for p in placements:
        block.add(p.name, p.cell)
    for net in ("VCC", "VEE", "VBIAS"):
        block.connect(net, *[(p.name, net) for p in placements])
    for net in PORTS[3:]:
        ends = [(p.name, port) for p in placements for port in signal_inputs(spec.cell(data, p.cell))
                if input_net(spec.cell(data, p.cell), port) == net]
        if not ends:
            raise ArrayError(f"{name}: no slice has an input on {net}")
        block.connect(net, *ends)
    return block


def netlist_text(name, placements, data, netlist_dir):
    block = block_of(name, placements, data)
    used = list(dict.fromkeys(p.cell for p in placements))
    parts = [f"** {name}: generated by stelvo/arrays.py from the placements of stelvo/cells/{name}.py and the "
             f"slices' xschem netlists; do not edit", block.spice(PORTS).strip() + "\n"]
    parts += [slice_subckt(netlist_dir, cell) for cell in used]
    return "\n".join(parts)


def placements_of(name, data, widths):
    return module(name).placements(slices(data), widths)


def slice_widths(data, gds_dir):
    """{slice: width} from the slices' GDS."""
    widths = {}
    for cell in slices(data):
        layout, top = read_cell(pathlib.Path(gds_dir) / f"{cell}.gds", cell)
        widths[cell] = lef.read_box(layout, top)[0]
    return widths


# --- LEF ------------------------------------------------------------------------------------------------------

def array_pins(layout, top, tpl):
    """[(port, direction, use, [(layer, boxes)])] from the labelled pieces in the array's own cell, with the
    rail via stacks' Metal4 pads inside each rail piece."""
    found = {
        tpl.rail_pin_layer: lef.pin_shapes(layout, top, f"{tpl.rail_pin_layer}.pin", f"{tpl.rail_pin_layer}.text"),
        tpl.vbias_layer: lef.pin_shapes(layout, top, f"{tpl.vbias_layer}.pin", f"{tpl.vbias_layer}.text"),
        tpl.pin_layer: lef.pin_shapes(layout, top, f"{tpl.pin_layer}.pin", f"{tpl.pin_layer}.text"),
    }
    metal4 = lef.layer_region(layout, top, tpl.rail_pad_layer)
    pins = []
    for port in PORTS:
        if port in SUPPLY_USE:
            pieces = found[tpl.rail_pin_layer].get(port)
            if not pieces:
                raise ArrayError(f"{top.name}: no {tpl.rail_pin_layer} pin labelled {port}")
            pads = []
            for piece in pieces:
                band = template_check.band_box(*piece, layout.dbu)
                pads += lef.boxes_um(metal4.inside(band), layout.dbu)
            pins.append((port, "INOUT", SUPPLY_USE[port], [(tpl.rail_pin_layer, pieces), (tpl.rail_pad_layer, pads)]))
        elif port == "VBIAS":
            pieces = found[tpl.vbias_layer].get(port)
            if not pieces:
                raise ArrayError(f"{top.name}: no {tpl.vbias_layer} pin labelled VBIAS")
            pins.append((port, "OUTPUT", "ANALOG", [(tpl.vbias_layer, pieces)]))
        else:
            pieces = found[tpl.pin_layer].get(port)
            if not pieces:
                raise ArrayError(f"{top.name}: no {tpl.pin_layer} pin labelled {port}")
            pins.append((port, "INPUT", "SIGNAL", [(tpl.pin_layer, pieces)]))
    return pins


def lef_text(layout, top, tpl):
    width, height = lef.read_box(layout, top)
    pins = array_pins(layout, top, tpl)
    in_pins = db.Region()
    for _, _, _, layer_boxes in pins:
        for layer, boxes in layer_boxes:
            if layer == tpl.pin_layer:
                for b in boxes:
                    in_pins.insert(db.DBox(*b).to_itype(layout.dbu))
    # The outputs' Metal4 pins are no ports of the array: they go in OBS, as the template's Metal1..Metal3 do.
    loose = lef.layer_region(layout, top, tpl.pin_layer) - in_pins
    obs = [(tpl.pin_layer, lef.boxes_um(loose, layout.dbu))]
    return lef.lef_text(top.name, width, height, pins, tpl.obs_layers, obs)


def write_lef(gds_path, lef_path, name):
    layout, top = read_cell(gds_path, name)
    header = f"# Generated by stelvo/arrays.py from {pathlib.Path(gds_path).name}; do not edit.\n"
    pathlib.Path(lef_path).write_text(header + lef_text(layout, top, template.load()))


# --- command line ---------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.arrays", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", help="folder of the slices' xschem netlists; writes ARRAY.spice there")
    parser.add_argument("--gds", default="build/gds", help="folder of the slices' and arrays' GDS (default build/gds)")
    parser.add_argument("--lef", help="writes ARRAY.lef there from ARRAY.gds")
    parser.add_argument("arrays", nargs="*", default=list(ARRAYS), metavar="ARRAY")
    args = parser.parse_args(argv)
    if not args.netlist and not args.lef:
        parser.error("give --netlist, --lef or both")
    try:
        data = spec.load()
        for name in args.arrays:
            module(name)
            if args.netlist:
                placements = placements_of(name, data, slice_widths(data, args.gds))
                path = pathlib.Path(args.netlist) / f"{name}.spice"
                path.write_text(netlist_text(name, placements, data, args.netlist))
                print(f"wrote {path}: {len(placements)} slices")
            if args.lef:
                out = pathlib.Path(args.lef)
                out.mkdir(parents=True, exist_ok=True)
                write_lef(pathlib.Path(args.gds) / f"{name}.gds", out / f"{name}.lef", name)
                print(f"wrote {out / name}.lef")
    except (ArrayError, composer.ComposerError, lef.LefError, spec.SpecError) as error:
        print(f"arrays: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
