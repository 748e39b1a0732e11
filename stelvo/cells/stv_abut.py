"""stv_abut: every slice beside itself, beside its own mirror image and beside the next slice, in one row.

For each slice in library order the row holds the slice mirrored and then twice as drawn. The last slice of
these triples meets the first slice mirrored, which opens the closing group: the library in order, closed by
its first slice again, placed as one group mirrored left to right. Each junction of the row is one that we
want, so n slices give 4n junctions and 4n + 1 placed slices.
"""
from stelvo import arrays

NAME = "stv_abut"
ROWS = 1
JUNCTIONS_PER_SLICE = 4


def plan(slices):
    """[(cell, mirrored)] from left to right, a function of the list alone."""
    arrays.check_names(slices)
    triples = [(cell, mirrored) for cell in slices for mirrored in (True, False, False)]
    # The closing group is the library in order mirrored as a whole, so it reads backwards here.
    closing = [(cell, True) for cell in reversed(slices + slices[:1])]
    return triples + closing


def wanted(slices):
    """[(left, right)] of the junctions that the row must hold, each side as (cell, mirrored): each slice
    beside itself, their left sides meeting, and its right side against the next slice's left and right."""
    arrays.check_names(slices)
    following = slices[1:] + slices[:1]
    found = []
    for cell, after in zip(slices, following):
        found += [((cell, False), (cell, False)), ((cell, True), (cell, False)),
                  ((cell, False), (after, False)), ((cell, False), (after, True))]
    return found


def placements(slices, widths):
    arrays.check_slices(slices, widths)
    return arrays.lay_out(plan(slices), widths)


def build(layout):
    return arrays.build(layout, NAME, placements, ROWS)
