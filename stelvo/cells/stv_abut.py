"""stv_abut: every ordered pair of slices side by side, as drawn and with the right-hand slice mirrored.

The pairs follow one another in a single row, so the row also holds the junctions between pairs.
"""
import itertools

from stelvo import arrays

NAME = "stv_abut"
ROWS = 1


def placements(slices, widths):
    """[Placement] of the pairs (left, right) over every ordered pair of slices, each pair twice: the
    right-hand slice as drawn, then mirrored left to right."""
    arrays.check_slices(slices, widths)
    found = []
    x = 0.0
    for left, right in itertools.product(slices, repeat=2):
        for mirrored in (False, True):
            found.append(arrays.Placement(f"x{len(found)}", left, x, 0))
            x = round(x + widths[left], 3)
            found.append(arrays.Placement(f"x{len(found)}", right, x, 0, flip_x=mirrored))
            x = round(x + widths[right], 3)
    return found


def build(layout):
    return arrays.build(layout, NAME, placements, ROWS)
