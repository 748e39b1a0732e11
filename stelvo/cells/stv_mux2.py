"""stv_mux2: clock-steered 2:1 multiplexer, Y = S ? B : A.

Q5 (S), Q2 (A_N) and Q1 (A) on tail_a; Q6 (S_N), Q4 (B_N) and Q3 (B) on tail_b.
The core wires all but the bases of Q3 and Q4: here they go to the B and B_N pins.
"""
from stelvo import spec, template as slice_template
from stelvo.layout import core, draw

NAME = "stv_mux2"


def second_input(cell, plan, template, names):
    """Q4's base left along its row to the B_N pin; Q3's base down to a lane and along it to the B pin."""
    true_name, comp_name = names
    base_y = plan.base_y(1)
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    q4_x = plan.cx[1] - core.TAP_IN
    core.tap(cell, q4_x, base_y)
    bn_x = template.pin_track_x(plan.tracks["upper_n"])
    draw.hwire(cell, "Metal2", bn_x - reach, q4_x + reach, base_y)
    draw.via(cell, "Via2", bn_x, base_y)
    core.pin_drop(cell, template, plan.tracks["upper_n"], comp_name, base_y)
    q3_x = plan.cx[2] - core.TAP_IN
    core.tap(cell, q3_x, base_y)
    b_x = template.pin_track_x(plan.tracks["upper"])
    core.lane(cell, q3_x, base_y, b_x, core.UPPER_LANE_Y)
    core.pin_drop(cell, template, plan.tracks["upper"], true_name, core.UPPER_LANE_Y)


def build(layout):
    data = spec.load()
    ports = spec.cell(data, NAME)["ports"]
    template = slice_template.load()
    cell = layout.create_cell(NAME)
    # Core roles: data = A, clock = S, outputs = Y; B is this cell's own.
    plan = core.build(cell, template, data, ports[0:2] + ports[4:8])
    second_input(cell, plan, template, ports[2:4])
    return cell
