"""stv_stack: three rows of every slice sharing VCC and VEE, the middle row mirrored top to bottom.

The middle row holds the slices in reverse order, so that across each shared rail a slice meets other slices as
well as itself.
"""
from stelvo import arrays

NAME = "stv_stack"
ROWS = 3


def placements(slices, widths):
    """[Placement] of rows 0 and 2 in library order and row 1 reversed and mirrored."""
    arrays.check_slices(slices, widths)
    found = []
    for row in range(ROWS):
        mirrored = row % 2 == 1
        x = 0.0
        for cell in (reversed(slices) if mirrored else slices):
            found.append(arrays.Placement(f"x{len(found)}", cell, x, row, flip_y=mirrored))
            x = round(x + widths[cell], 3)
    return found


def build(layout):
    return arrays.build(layout, NAME, placements, ROWS)
