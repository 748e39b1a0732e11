"""Write the GDS of each named cell: python3 -m stelvo.generate --out build/gds CELL [CELL ...]

A width off the template's pitch, a shape outside the box (0, 0, W, H) or an unknown cell is an error.
"""
import argparse
import importlib
import pathlib
import sys

import klayout.db as db

from stelvo import template as slice_template
from stelvo.layout import draw

SLICES = ("stv_bias", "stv_latch", "stv_mux2", "stv_buf_t1")
# The abutment arrays (stelvo/arrays.py), a whole number of slice rows tall. stv_abut_all is checked only at a
# release (signoff/stelvo_abut.toml).
ARRAYS = ("stv_abut", "stv_stack", "stv_abut_all")
CELLS = SLICES + ARRAYS
DBU = 0.001


class GenerateError(Exception):
    pass


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def boundary_box(cell):
    layout = cell.layout()
    # The cell's own boundary: an array holds its slices' boundaries too.
    shapes = db.Region(cell.shapes(draw.layer(layout, "prBoundary")))
    if shapes.count() != 1:
        raise GenerateError(f"{cell.name}: expected one prBoundary box, found {shapes.count()}")
    return shapes.bbox().to_dtype(layout.dbu)


def check_cell(cell, template, rows=1):
    """The boundary starts at the origin, its height is `rows` times the template's, its width on the pitch,
    and no shape of any layer leaves it."""
    box = boundary_box(cell)
    if abs(box.left) > 1e-9 or abs(box.bottom) > 1e-9:
        raise GenerateError(f"{cell.name}: boundary starts at ({box.left}, {box.bottom}), not the origin")
    if abs(box.height() - rows * template.height) > 1e-6:
        raise GenerateError(f"{cell.name}: height {box.height():.3f} um, the template says "
                            f"{rows} x {template.height} um")
    if not template.legal_width(box.width()):
        raise GenerateError(f"{cell.name}: width {box.width():.3f} um is off the {template.width_pitch} um pitch")
    drawn = cell.dbbox()
    if not box.contains(drawn.p1) or not box.contains(drawn.p2):
        raise GenerateError(f"{cell.name}: shapes reach {drawn}, outside the box {box}")


def build(name, layout):
    if name not in CELLS:
        raise GenerateError(f"unknown cell {name!r}; this generator knows {', '.join(CELLS)}")
    return cell_module(name).build(layout)


def cell_module(name):
    return importlib.import_module(f"stelvo.cells.{name}")


def write(name, out_dir):
    template = slice_template.load()
    layout = new_layout()
    cell = build(name, layout)
    check_cell(cell, template, getattr(cell_module(name), "ROWS", 1))
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False  # the same source gives the same bytes
    layout.write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.generate", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds (default build/gds)")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        print(f"error: unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}", file=sys.stderr)
        return 2
    for name in args.cells:
        try:
            path = write(name, args.out)
        except GenerateError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
