"""stv_abut_all: every ordered pair of slices side by side, as drawn and with the right-hand slice mirrored.

The pairs follow one another in a single row, so the row also holds the junctions between pairs. It grows with
the square of the slice count, so only a release checks it (signoff/stelvo_abut.toml).
"""
import itertools

from stelvo import arrays

NAME = "stv_abut_all"
ROWS = 1


def plan(slices):
    """[(cell, mirrored)] from left to right: the pairs (left, right) over every ordered pair of slices, each
    pair twice, the right-hand slice as drawn and then mirrored."""
    arrays.check_names(slices)
    found = []
    for left, right in itertools.product(slices, repeat=2):
        for mirrored in (False, True):
            found += [(left, False), (right, mirrored)]
    return found


def placements(slices, widths):
    arrays.check_slices(slices, widths)
    return arrays.lay_out(plan(slices), widths)


def build(layout):
    return arrays.build(layout, NAME, placements, ROWS)
