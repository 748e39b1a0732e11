"""stv_mux2: clock-steered 2:1 multiplexer, Y = S ? B : A.

Q1/Q2 (A, A_N) and Q5 (S) on tail_a; Q3/Q4 (B, B_N) and Q6 (S_N) on tail_b.
The core wires all but the bases of Q3 and Q4: here they go to the B and B_N pins.
"""
from stelvo import spec, template as slice_template
from stelvo.layout import core, draw

NAME = "stv_mux2"


def second_input(cell, plan, template, names):
    """Q3 base along the upper Metal2 lane to the B pin; Q4 base straight down to the B_N pin."""
    true_name, comp_name = names
    base_y = plan.base_y(1)
    q3_x = plan.cx[0] + core.TAP_IN
    core.tap(cell, q3_x, base_y)
    b_x = template.pin_track_x(plan.tracks["upper"])
    lane_y = core.UPPER_LANES[1]
    core.lane(cell, q3_x, base_y, b_x, lane_y)
    core.pin_drop(cell, template, plan.tracks["upper"], true_name, lane_y)
    bn_x = template.pin_track_x(plan.tracks["upper_n"])
    core.tap(cell, bn_x, base_y)
    draw.via(cell, "Via2", bn_x, base_y)
    core.pin_drop(cell, template, plan.tracks["upper_n"], comp_name, base_y)


def build(layout):
    data = spec.load()
    ports = spec.cell(data, NAME)["ports"]
    template = slice_template.load()
    cell = layout.create_cell(NAME)
    # Core roles: data = A, clock = S, outputs = Y; B is this cell's own.
    plan = core.build(cell, template, data, ports[0:2] + ports[4:8])
    second_input(cell, plan, template, ports[2:4])
    return cell
