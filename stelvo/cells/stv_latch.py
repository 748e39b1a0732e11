"""stv_latch: clock-steered latch, transparent while CK low.

Q1/Q2 (D, D_N) and Q5 (CK) on tail_d; the cross-coupled Q3/Q4 and Q6 (CK_N) on tail_h.
The core wires all but the bases of Q3 and Q4: here Q3's base goes to Q and Q4's base to Q_N.
"""
from stelvo import spec, template as slice_template
from stelvo.layout import core

NAME = "stv_latch"


def cross_couple(cell, plan):
    """Q3 base to the Q vertical, Q4 base to the Q_N vertical, on the two Metal2 lanes below row B."""
    q3, q4 = core.base_taps(cell, plan)
    v_n, v_true = plan.v_out
    low, high = core.UPPER_LANES
    core.lane(cell, q3[0], q3[1], v_true, low)
    core.lane(cell, q4[0], q4[1], v_n, high)


def build(layout):
    data = spec.load()
    ports = spec.cell(data, NAME)["ports"]
    template = slice_template.load()
    cell = layout.create_cell(NAME)
    plan = core.build(cell, template, data, ports[:6])
    cross_couple(cell, plan)
    return cell
