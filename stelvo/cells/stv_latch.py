"""stv_latch: clock-steered latch, transparent while CK low.

Q5 (CK), Q2 (D_N) and Q1 (D) on tail_d; Q6 (CK_N) and the cross-coupled Q4 and Q3 on tail_h.
The core wires all but the bases of Q3 and Q4: here Q3's base goes to Q and Q4's base to Q_N.
"""
from stelvo import spec, template as slice_template
from stelvo.layout import core, draw

NAME = "stv_latch"


def cross_couple(cell, plan):
    """Q4's base along its own row to the Q_N vertical; Q3's base down to a lane 1.07 um lower and along it to
    the Q vertical, so that the two cross only where each passes the other's vertical."""
    q3, q4 = core.base_taps(cell, plan)
    v_true, v_comp = plan.v_out
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    draw.hwire(cell, "Metal2", q4[0] - reach, v_comp + reach, q4[1])
    draw.via(cell, "Via2", v_comp, q4[1])
    core.lane(cell, q3[0], q3[1], v_true, core.UPPER_LANE_Y)


def build(layout):
    data = spec.load()
    ports = spec.cell(data, NAME)["ports"]
    template = slice_template.load()
    cell = layout.create_cell(NAME)
    plan = core.build(cell, template, data, ports[:6])
    cross_couple(cell, plan)
    return cell
