"""stv_stack: three rows of every slice sharing VCC and VEE, the middle row mirrored top to bottom.

Rows 0 and 1 hold the slices in the same order, so across VCC each slice meets its own mirror image. Row 2
holds them in reverse order, so across VEE a slice meets other slices.
"""
from stelvo import arrays

NAME = "stv_stack"
ROWS = 3


def placements(slices, widths):
    """[Placement] of rows 0 and 1 (mirrored) in library order and row 2 reversed."""
    arrays.check_slices(slices, widths)
    found = []
    for row in range(ROWS):
        x = 0.0
        for cell in (reversed(slices) if row == 2 else slices):
            found.append(arrays.Placement(f"x{len(found)}", cell, x, row, flip_y=row == 1))
            x = round(x + widths[cell], 3)
    return found


def build(layout):
    return arrays.build(layout, NAME, placements, ROWS)
