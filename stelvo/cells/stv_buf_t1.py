"""stv_buf_t1: clock buffer, one npn13G2 pair, Y = A.

Q2 (A_N, collector Y) in row A over the tail and Q1 (A, collector Y_N) in row B above it, with overlapped
substrate rings as in the core. The loads stand upright on either side of the tail, RL2 (Y) left and RL1 (Y_N)
right, and their lower heads reach VCC on Metal3 verticals along the sides. Y rises on the left from RL2 to
Q2's collector and runs along it to its pin. Y_N runs down its own pin track from Q1's collector to RL1, so the
two output wires come close only at the pins. The tail rises on one Metal3 vertical through both emitters,
between the input and the output pins.
"""
import dataclasses

from stelvo import spec, template as slice_template
from stelvo.layout import core, draw, frame, kit

NAME = "stv_buf_t1"

REACH = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
PSD_SIDE = 0.18         # an rppd's pSD beside its body
PSD_TO_NACTIV = 0.18    # pSD.d: a load's pSD to the tail's Activ
EXTB_TO_PSD = 0.31      # EXTB.c: a load's EXTBlock to the ring's pSD
SAL_EDGE = 0.21         # a load's SalBlock this far inside the box: Sal.b (0.42) holds across an abutment
VCC_EDGE = 0.40         # the loads' VCC verticals this far inside the box
RISER_WIDTH = 0.40      # Metal3 of the tail and of the VCC verticals: 0.8 mA allowed for a 0.4 mA tail


@dataclasses.dataclass
class Plan:
    width: float
    cx: tuple           # the npn column (one entry, as core.tie_rings reads it)
    cy: tuple           # row centres (A, B)
    tail_x: float       # left edge of the tail's Activ
    load_x: tuple       # left edges of the load bodies (RL2, RL1)
    load_y: float       # bottom of the load bodies
    tracks: dict
    v_true: float       # x of the Metal3 vertical from RL2 to Q2's collector

    def base_y(self, row):
        return draw.snap(self.cy[row] + core.BASE_Y)

    def collector_y(self, row):
        return draw.snap(self.cy[row] + core.COLLECTOR_Y)


def plan(template, devices):
    load = devices["r_load"]
    tail = core.nmos_geometry(devices["tail_nmos"])["width"]
    column = 2 * (core.EDGE_MARGIN + core.RING_PSD + core.RING_OUTER[2])
    side = SAL_EDGE + core.RPPD_SIDE + load["w_um"] + PSD_SIDE + PSD_TO_NACTIV
    need = max(column, tail + 2 * side)
    width = round(-(-round(need / template.width_pitch, 6) // 1) * template.width_pitch, 3)

    centre = round(width / 2, 3)
    pitch_y = core.RING_OUTER[3] - core.RING_OUTER[1] - core.RING_WIDTH
    cy = (core.ROW_A_Y, round(core.ROW_A_Y + pitch_y, 3))
    edge = SAL_EDGE + core.RPPD_SIDE
    load_x = (round(edge, 3), round(width - edge - load["w_um"], 3))
    # The loads overlap the rings' pSD in x, so their EXTBlock ends below it.
    ring_psd = cy[0] + core.RING_OUTER[1] - core.RING_PSD
    load_y = round(ring_psd - EXTB_TO_PSD - core.RPPD_PSD - load["l_um"], 3)

    # The tail vertical on the centre line takes the two tracks beside it; inputs left, outputs right.
    left = int((centre - template.pin_track_first) // template.pin_track_pitch)
    tracks = {"a": left - 2, "a_n": left - 1, "y": left + 2, "y_n": left + 3}
    return Plan(width=width, cx=(centre,), cy=cy, tail_x=round(centre - tail / 2, 3), load_x=load_x,
                load_y=load_y, tracks=tracks, v_true=template.pin_track_x(tracks["a"] - 1))


# --- devices -------------------------------------------------------------------------------------

def place_devices(cell, plan, devices):
    layout = cell.layout()
    npn = kit.npn13g2(layout, devices["npn_nx"])
    core.npn_ring_check(npn)
    for y in plan.cy:
        core.place(cell, npn, plan.cx[0], y)

    sizes = devices["tail_nmos"]
    tail = kit.nmos(layout, sizes["w_um"], sizes["l_um"], sizes["ng"])
    core.nmos_check(tail, sizes)
    core.place(cell, tail, plan.tail_x, core.NMOS_Y)

    load = kit.rppd(layout, devices["r_load"]["w_um"], devices["r_load"]["l_um"])
    for x in plan.load_x:
        core.place(cell, load, x, plan.load_y)


def load_heads(plan, sizes):
    """(x, lower head y, upper head y) of RL2 and RL1."""
    lower = round(plan.load_y - core.RPPD_HEAD, 3)
    upper = round(plan.load_y + sizes["l_um"] + core.RPPD_HEAD, 3)
    return [(round(x + sizes["w_um"] / 2, 3), lower, upper) for x in plan.load_x]


# --- tail -----------------------------------------------------------------------------------------

def wire_tail(cell, plan, sizes, vee_top, vbias_y):
    """Sources to VEE, gates to VBIAS, drains joined and taken up to both emitters."""
    geometry = core.nmos_geometry(sizes)
    x0 = plan.tail_x
    top = core.NMOS_Y + geometry["finger"]
    strips = [x0 + s for s in geometry["strips"]]
    for x in strips[0::2]:
        draw.vwire(cell, "Metal1", x, vee_top - 0.1, core.NMOS_Y + 0.2, width=0.16)
    drains = strips[1::2]
    for x in drains:
        core.drain_top(cell, x, top)

    g0, g1 = geometry["gate_x"]
    draw.box(cell, "GatPoly", x0 + g0, top + core.GATE_BAR[0], x0 + g1, top + core.GATE_BAR[1])
    cont_y = top + (core.GATE_BAR[0] + core.GATE_BAR[1]) / 2
    for g in geometry["gates"]:
        draw.box(cell, "Cont", x0 + g - 0.08, cont_y - 0.08, x0 + g + 0.08, cont_y + 0.08)
    # The gate strip ends at the outer gate contacts: the ring ties come down over the outer source strips.
    gates = geometry["gates"]
    strip_y = (top + core.GATE_STRIP[0], top + core.GATE_STRIP[1])
    draw.box(cell, "Metal1", x0 + gates[0] - 0.13, strip_y[0], x0 + gates[-1] + 0.13, strip_y[1])
    gate_x = plan.cx[0]
    gate_y = (strip_y[0] + strip_y[1]) / 2
    draw.via(cell, "Via1", gate_x, gate_y)
    draw.vwire(cell, "Metal2", gate_x, vbias_y - 0.15, gate_y + 0.15)
    draw.via(cell, "Via2", gate_x, vbias_y)

    draw.hwire(cell, "Metal2", min(drains) - 0.13, max(drains) + 0.13, core.DRAIN_JOIN_Y, width=0.40)
    x = plan.cx[0]
    core.double_via2(cell, x, core.DRAIN_JOIN_Y + core.VIA_PITCH)
    for y in plan.cy:
        draw.via(cell, "Via2", x, y, rows=2)
    draw.vwire(cell, "Metal3", x, core.DRAIN_JOIN_Y - REACH, plan.cy[1] + core.VIA_PITCH / 2 + REACH,
               width=RISER_WIDTH)


# --- loads and outputs ------------------------------------------------------------------------------

def head_vias(cell, hx, y, x):
    """Two Via1 side by side on a load head at (hx, y) and Metal2 along the head to x."""
    draw.via(cell, "Via1", hx, y, columns=2)
    half = core.VIA_PITCH / 2 + REACH
    draw.hwire(cell, "Metal2", min(hx - half, x - draw.WIRE_WIDTH / 2), max(hx + half, x + draw.WIRE_WIDTH / 2), y)


def wire_vcc(cell, plan, template, heads):
    """The lower heads to VCC: Metal2 up past the VBIAS keep-out, then Metal3 along each side to the rail."""
    y_low = template.vbias_keepout[1] + REACH + 0.05
    for (hx, lower, _), x in zip(heads, (VCC_EDGE, round(plan.width - VCC_EDGE, 3))):
        head_vias(cell, hx, lower, x)
        draw.vwire(cell, "Metal2", x, lower, y_low + core.VIA_PITCH + REACH)
        core.double_via2(cell, x, y_low + core.VIA_PITCH)
        draw.vwire(cell, "Metal3", x, y_low - REACH, template.vcc_band()[0] + 0.5, width=RISER_WIDTH)


def wire_outputs(cell, plan, template, heads, names):
    """Y: RL2 up the left side to Q2's collector, along it to the Y pin. Y_N: Q1's collector along to the Y_N
    track and down it to RL1, the pin on the way."""
    out_true, out_comp = names
    (rl2_x, _, rl2_y), (rl1_x, _, rl1_y) = heads
    y_a = plan.collector_y(0)
    y_b = plan.collector_y(1)
    centre = plan.cx[0]

    head_vias(cell, rl2_x, rl2_y, plan.v_true)
    core.double_via2(cell, plan.v_true, rl2_y + core.VIA_PITCH)
    core.vertical(cell, plan.v_true, rl2_y, y_a)
    q2 = centre - core.TAP_IN
    core.tap(cell, q2, y_a, core.VIA_PITCH)
    core.current_jog(cell, q2, plan.v_true, y_a)
    x_pin = template.pin_track_x(plan.tracks["y"])
    draw.hwire(cell, "Metal2", q2, x_pin + REACH, y_a, width=draw.PAD_WIDTH)
    draw.via(cell, "Via2", x_pin, y_a)
    core.pin_drop(cell, template, plan.tracks["y"], out_true, y_a)

    v_comp = template.pin_track_x(plan.tracks["y_n"])
    head_vias(cell, rl1_x, rl1_y, v_comp)
    core.double_via2(cell, v_comp, rl1_y + core.VIA_PITCH)
    q1 = centre + core.TAP_IN
    core.tap(cell, q1, y_b, -core.VIA_PITCH)
    core.current_jog(cell, q1, v_comp, y_b)
    core.vertical(cell, v_comp, rl1_y, y_b)
    draw.via(cell, "Via3", v_comp, template.height / 2)
    frame.signal_pin(cell, template, plan.tracks["y_n"], out_comp)


# --- inputs ---------------------------------------------------------------------------------------

def wire_inputs(cell, plan, template, names):
    """Each base from its left end along its own row to the pin track, and up or down to the pin."""
    true_name, comp_name = names
    for row, role, name in ((1, "a", true_name), (0, "a_n", comp_name)):
        y = plan.base_y(row)
        q = plan.cx[0] - core.TAP_IN
        core.tap(cell, q, y)
        x = template.pin_track_x(plan.tracks[role])
        draw.hwire(cell, "Metal2", x - REACH, q + REACH, y)
        draw.via(cell, "Via2", x, y)
        core.pin_drop(cell, template, plan.tracks[role], name, y)


# --- the cell ---------------------------------------------------------------------------------------

def build(layout):
    data = spec.load()
    ports = spec.cell(data, NAME)["ports"]
    template = slice_template.load()
    devices = data["devices"]
    cell = layout.create_cell(NAME)
    layout_plan = plan(template, devices)
    frame.frame(cell, template, layout_plan.width)
    place_devices(cell, layout_plan, devices)
    vee_top = template.vee_band()[1]
    core.tie_rings(cell, layout_plan, vee_top)
    wire_tail(cell, layout_plan, devices["tail_nmos"], vee_top, template.vbias_y)
    heads = load_heads(layout_plan, devices["r_load"])
    wire_vcc(cell, layout_plan, template, heads)
    wire_outputs(cell, layout_plan, template, heads, ports[2:4])
    wire_inputs(cell, layout_plan, template, ports[0:2])
    return cell
