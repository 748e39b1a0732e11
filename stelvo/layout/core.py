"""The clock-steered core shared by stv_latch and stv_mux2: six npn13G2, two sg13_lv_nmos tails and three
rppd, with everything wired that both cells wire alike.

Placement (x to the right, y up):
- two rows of three npn13G2 whose substrate rings overlap (npnG2.f): row A (Q1 Q2 Q5) on tail 0, row B
  (Q3 Q4 Q6) on tail 1; columns c0 (Q1 Q3), c1 (Q2 Q4), c2 (Q5 Q6).
- the tails under row A, fingers vertical, sources on the VEE rail, gates joined by one Metal1 strip and
  taken to VBIAS at the middle; tail 1 left, tail 0 right.
- the loads over row B, horizontal, with the level-shift resistor standing between them on the VCC rail.
Metal2 runs horizontally (tail lines, short jogs and lanes), Metal3 vertically; Metal4 holds only pins.

Each cell's own wiring is the bases of Q3 and Q4 (base_taps, tap and lane help with it).
"""
import dataclasses

import klayout.db as db

from stelvo.layout import draw, frame, kit

# npn13G2, Nx = 1, as the kit's PCell draws it (checked by npn_ring_check): substrate-ring Activ is the box
# (-3.15, -3.13; 3.15, 3.58) and 0.50 wide; pSD reaches 0.20 further.
RING_OUTER = (-3.15, -3.13, 3.15, 3.58)
RING_WIDTH = 0.50
RING_PSD = 0.20
BASE_Y = -1.14          # centre of the base Metal1 strip; it spans x -0.975..0.975
COLLECTOR_Y = 1.13      # centre of the collector Metal1 strip; it spans x -0.925..0.925
BASE_HALF = 0.975       # half length of the base strip
TAP_IN = 0.70           # a tap at the end of a strip sits this far from the device centre

EDGE_MARGIN = 0.21      # box edge to the npn pSD: pSD.b (0.31) holds across an abutment
NMOS_EDGE = 1.80        # box edge to a tail's Activ, beside the VEE Metal1 drop on the ring line
NMOS_Y = 2.40           # bottom of the tails' Activ
ROW_A_Y = 11.60         # centre of row A; its TRANS stays 1.21 um (npnG2.d) above the tails' Activ
GATE_BAR = (0.10, 0.52) # GatPoly bar joining a tail's fingers, above its Activ (y from Activ top)
GATE_STRIP = (0.20, 0.46)  # its Metal1 strip, same reference
DRAIN_JOIN_Y = 8.30     # Metal2 joining a tail's drains
LOAD_Y = 22.40          # bottom of the load bodies (horizontal)
SHIFT_Y = 22.60         # bottom of the level-shift body (vertical); its top head lands on the VCC rail
P_JOIN_BOTTOM = 21.75   # bottom of the Metal1 of node p, clear of the ring's Metal1 below (M1.e)
LOAD_GAP = 0.35         # EXTBlock gap between a load and the level-shift resistor (EXTB.b)
TOP_JOG_Y = 21.90       # Metal2 jogs from the collector verticals to the load heads
TAIL_WIDTH = 0.50       # Metal2 of the tail wires
TAIL_M3_WIDTH = 0.80    # Metal3 of tail 1, wide enough for two Via2 side by side
VIA_PITCH = draw.VIA_SIZE + draw.VIA_SPACE
OUT_LANES = (13.60, 14.10)  # Metal2 lanes from the collector verticals to the output pins (_N, true)
DATA_LANE_Y = 9.90      # Metal2 lane from Q2's base to the complement data pin
UPPER_LANES = (15.45, 16.00)  # Metal2 lanes below row B for the cells' own Q3/Q4 base wiring


@dataclasses.dataclass
class Core:
    width: float
    cx: tuple            # column centres
    cy: tuple            # row centres (A, B)
    tracks: dict         # pin track of each role
    v_out: tuple         # x of the Metal3 verticals of the collector nets (_N net, true net)

    def npn_centre(self, column, row):
        return self.cx[column], self.cy[row]

    def base_y(self, row):
        return draw.snap(self.cy[row] + BASE_Y)

    def collector_y(self, row):
        return draw.snap(self.cy[row] + COLLECTOR_Y)


def width_for(template):
    pitch_x = RING_OUTER[2] - RING_OUTER[0] - RING_WIDTH
    need = 2 * (EDGE_MARGIN + RING_PSD + RING_OUTER[2]) + 2 * pitch_x
    steps = -(-round(need / template.width_pitch, 6) // 1)
    return round(steps * template.width_pitch, 3)


def nearest_track(template, x):
    return round((x - template.pin_track_first) / template.pin_track_pitch)


def plan(template):
    width = width_for(template)
    pitch_x = RING_OUTER[2] - RING_OUTER[0] - RING_WIDTH
    pitch_y = RING_OUTER[3] - RING_OUTER[1] - RING_WIDTH
    c0 = EDGE_MARGIN + RING_PSD + RING_OUTER[2]
    cx = tuple(round(c0 + i * pitch_x, 3) for i in range(3))
    cy = (ROW_A_Y, round(ROW_A_Y + pitch_y, 3))
    data = nearest_track(template, cx[0] - 0.2)
    clock = nearest_track(template, cx[2] - 0.28)
    tracks = {"data": data, "data_n": data + 1, "clock": clock, "clock_n": clock + 1,
              "out": clock + 2, "out_n": clock + 3,
              "upper_n": nearest_track(template, cx[1] + 0.72)}
    tracks["upper"] = tracks["upper_n"] - 1
    v_out = (round(cx[0] + 1.60, 3), round(cx[1] + 1.60, 3))
    for role, column in (("data", 0), ("clock", 2), ("clock_n", 2), ("upper_n", 1)):
        check_on_base(template, tracks[role], cx[column], role)
    return Core(width=width, cx=cx, cy=cy, tracks=tracks, v_out=v_out)


def check_on_base(template, track, centre, role):
    """A pin that drops straight onto a base needs its Via1 inside the strip with an endcap (V1.c1)."""
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    x = template.pin_track_x(track)
    if abs(x - centre) > BASE_HALF - reach + 1e-9:
        raise ValueError(f"{role} pin track {track} at x = {x} um misses the base strip centred at {centre} um")


# --- devices -------------------------------------------------------------------------------------

def place(cell, device, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1.0, rotation, mirror, draw.snap(x), draw.snap(y))
    cell.insert(db.DCellInstArray(device.cell_index(), trans))


def npn_ring_check(npn):
    """The ring numbers above must match the kit's PCell; a changed kit fails here, not in DRC."""
    layout = npn.layout()
    activ = db.Region(npn.begin_shapes_rec(draw.layer(layout, "Activ")))
    bbox = activ.bbox().to_dtype(layout.dbu)
    seen = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    if any(abs(a - b) > 1e-6 for a, b in zip(seen, RING_OUTER)):
        raise kit.KitError(f"npn13G2 ring Activ is {seen}, the layout expects {RING_OUTER}")


def place_npns(cell, core, nx):
    npn = kit.npn13g2(cell.layout(), nx)
    npn_ring_check(npn)
    for row in range(2):
        for column in range(3):
            place(cell, npn, *core.npn_centre(column, row))


def tail_origins(core, nmos_width):
    """x of the left Activ edge of tail 1 (left) and tail 0 (right)."""
    return NMOS_EDGE, round(core.width - NMOS_EDGE - nmos_width, 3)


def place_tails(cell, core, sizes):
    device = kit.nmos(cell.layout(), sizes["w_um"], sizes["l_um"], sizes["ng"])
    nmos_check(device, sizes)
    for x in tail_origins(core, nmos_geometry(sizes)["width"]):
        place(cell, device, x, NMOS_Y)
    return device


def nmos_check(device, sizes):
    """The finger geometry below must match the kit's PCell: its Metal1 strips' centres."""
    layout = device.layout()
    metal1 = db.Region(device.begin_shapes_rec(draw.layer(layout, "Metal1"))).merged()
    seen = sorted(round(p.bbox().center().x * layout.dbu, 3) for p in metal1.each())
    if seen != nmos_geometry(sizes)["strips"]:
        raise kit.KitError(f"nmos Metal1 strips at {seen}, the layout expects {nmos_geometry(sizes)['strips']}")


def nmos_geometry(sizes):
    """Finger geometry of the kit's nmos PCell with fingers in x: Metal1 strips every l + 0.38 um."""
    finger = sizes["w_um"] / sizes["ng"]
    pitch = sizes["l_um"] + 0.38
    strips = [round(0.15 + i * pitch, 3) for i in range(sizes["ng"] + 1)]
    gates = [round(0.34 + i * pitch + sizes["l_um"] / 2, 3) for i in range(sizes["ng"])]
    return {"finger": finger, "strips": strips, "gates": gates,
            "width": round(strips[-1] + 0.15, 3), "gate_x": (0.34, round(0.34 + (sizes["ng"] - 1) * pitch
                                                                         + sizes["l_um"], 3))}


# --- substrate ---------------------------------------------------------------------------------

def ring_lines(core):
    """Centre lines of the overlapped substrate rings: (xs of vertical lines, ys of horizontal lines)."""
    half = RING_WIDTH / 2
    xs = [round(core.cx[0] + RING_OUTER[0] + half, 3)] + [round(x + RING_OUTER[2] - half, 3) for x in core.cx]
    ys = [round(core.cy[0] + RING_OUTER[1] + half, 3)] + [round(y + RING_OUTER[3] - half, 3) for y in core.cy]
    return xs, ys


def tie_rings(cell, core, vee_top):
    """Cont and Metal1 along every ring line, and Metal1 from the outer ring lines down to the VEE rail."""
    xs, ys = ring_lines(core)
    half = RING_WIDTH / 2
    step = 0.50
    cont = 0.16
    for y in ys:
        draw.box(cell, "Metal1", xs[0] - half, y - half, xs[-1] + half, y + half)
        count = int((xs[-1] - xs[0]) / step + 1e-9)
        for i in range(count + 1):
            x = draw.snap(xs[0] + (xs[-1] - xs[0]) * i / count)
            draw.box(cell, "Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
    for x in xs:
        draw.box(cell, "Metal1", x - half, ys[0] - half, x + half, ys[-1] + half)
        for y0, y1 in zip(ys, ys[1:]):
            count = int((y1 - y0) / step + 1e-9)
            for i in range(1, count):
                y = draw.snap(y0 + (y1 - y0) * i / count)
                draw.box(cell, "Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
    for x in (xs[0], xs[-1]):
        draw.box(cell, "Metal1", x - half, vee_top - 0.1, x + half, ys[0])


# --- tails ----------------------------------------------------------------------------------------

def wire_tails(cell, core, sizes, vee_top, vbias_y):
    """Sources to VEE, gates to VBIAS, drains of each tail joined on Metal2 at DRAIN_JOIN_Y."""
    geometry = nmos_geometry(sizes)
    top = NMOS_Y + geometry["finger"]
    drains = []
    for x0 in tail_origins(core, geometry["width"]):
        strips = [x0 + s for s in geometry["strips"]]
        for x in strips[0::2]:
            draw.vwire(cell, "Metal1", x, vee_top - 0.1, NMOS_Y + 0.2, width=0.16)
        tail_drains = strips[1::2]
        for x in tail_drains:
            draw.vwire(cell, "Metal1", x, NMOS_Y, top, width=0.26)
            rows = int((geometry["finger"] - 0.30) / 0.45) + 1
            draw.via(cell, "Via1", x, NMOS_Y + geometry["finger"] / 2, rows=rows, pitch=0.45)
            draw.vwire(cell, "Metal2", x, NMOS_Y, DRAIN_JOIN_Y + 0.14, width=0.26)
        drains.append(tail_drains)
        g0, g1 = geometry["gate_x"]
        draw.box(cell, "GatPoly", x0 + g0, top + GATE_BAR[0], x0 + g1, top + GATE_BAR[1])
        cont_y = top + (GATE_BAR[0] + GATE_BAR[1]) / 2
        for g in geometry["gates"]:
            draw.box(cell, "Cont", x0 + g - 0.08, cont_y - 0.08, x0 + g + 0.08, cont_y + 0.08)
    left, right = tail_origins(core, geometry["width"])
    strip_y = (top + GATE_STRIP[0], top + GATE_STRIP[1])
    draw.box(cell, "Metal1", left + geometry["gate_x"][0], strip_y[0], right + geometry["gate_x"][1], strip_y[1])
    gate_x = core.cx[1]
    gate_y = (strip_y[0] + strip_y[1]) / 2
    draw.via(cell, "Via1", gate_x, gate_y)
    draw.vwire(cell, "Metal2", gate_x, vbias_y - 0.15, gate_y + 0.15)
    draw.via(cell, "Via2", gate_x, vbias_y)
    return drains


def wire_tail_lines(cell, core, drains):
    """Row A emitters to tail 0 (Metal2 drop), row B emitters to tail 1 (Metal3 on the left)."""
    half = TAIL_WIDTH / 2
    drop_x = round((core.cx[1] + core.cx[2]) / 2, 3)
    v_tail1 = round(core.cx[0] - 1.96, 3)
    row_a, row_b = core.cy
    draw.hwire(cell, "Metal2", core.cx[0], core.cx[2], row_a, width=0.60)
    draw.vwire(cell, "Metal2", drop_x, DRAIN_JOIN_Y, row_a, width=TAIL_WIDTH)
    draw.hwire(cell, "Metal2", min(drop_x - half, min(drains[1]) - 0.13), max(drop_x + half, max(drains[1]) + 0.13),
               DRAIN_JOIN_Y, width=0.40)
    m3_half = TAIL_M3_WIDTH / 2
    draw.hwire(cell, "Metal2", v_tail1 - m3_half, core.cx[2], row_b, width=0.60)
    draw.vwire(cell, "Metal3", v_tail1, DRAIN_JOIN_Y - 0.20, row_b + 0.30, width=TAIL_M3_WIDTH)
    draw.hwire(cell, "Metal2", v_tail1 - m3_half, max(drains[0]) + 0.13, DRAIN_JOIN_Y, width=0.40)
    for y in (row_b, DRAIN_JOIN_Y):
        draw.via(cell, "Via2", v_tail1, y, columns=2)


# --- npn terminal taps ------------------------------------------------------------------------------

def tap(cell, x, y, step=0.0):
    """Via1 on an npn13G2 base or collector strip with a horizontal Metal2 pad; a second Via1 at x + step
    when step is not zero (a collector carries up to a whole tail, a via 0.40 mA at most)."""
    xs = [x, x + step] if step else [x]
    for xv in xs:
        draw.via(cell, "Via1", xv, y)
    draw.pad(cell, "Metal2", (min(xs) + max(xs)) / 2, y, horizontal=True)
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    draw.hwire(cell, "Metal2", min(xs) - reach, max(xs) + reach, y, width=draw.PAD_WIDTH)


def double_via2(cell, x, y):
    """Two Via2 on a Metal3 vertical at x, at y and one pitch below, with their Metal2 pad."""
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    draw.via(cell, "Via2", x, y - VIA_PITCH / 2, rows=2)
    draw.vwire(cell, "Metal2", x, y - VIA_PITCH - reach, y + reach)


def current_jog(cell, x_tap, x_v, y):
    """A collector's path: Metal2 from its tap to the vertical at x_v, two Via2 there."""
    jog_wire = sorted((x_tap, x_v))
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    draw.hwire(cell, "Metal2", jog_wire[0] - reach, jog_wire[1] + reach, y, width=draw.PAD_WIDTH)
    double_via2(cell, x_v, y)


def lane(cell, x_from, y_from, x_to, y_lane):
    """From a tap at (x_from, y_from) down or up a Metal2 stub to y_lane, along it to x_to, Via2 there."""
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    y0, y1 = sorted((y_from, y_lane))
    draw.vwire(cell, "Metal2", x_from, y0 - draw.WIRE_WIDTH / 2, y1 + 0.10)
    a, b = sorted((x_from, x_to))
    draw.hwire(cell, "Metal2", a - reach, b + reach, y_lane)
    draw.via(cell, "Via2", x_to, y_lane)


def vertical(cell, x, y0, y1):
    """A Metal3 vertical between two via centres, with endcaps."""
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    a, b = sorted((y0, y1))
    draw.vwire(cell, "Metal3", x, a - reach, b + reach)


def pin_drop(cell, template, track, name, y_from):
    """Metal3 from a Via2 at (track x, y_from) to the pin centre, Via3 and the Metal4 pin."""
    x = template.pin_track_x(track)
    y = template.height / 2
    vertical(cell, x, y_from, y)
    draw.via(cell, "Via3", x, y)
    frame.signal_pin(cell, template, track, name)


# --- collector nets, loads and outputs ------------------------------------------------------------

def load_positions(core, sizes_load, sizes_shift):
    """x of the load bodies' left ends (RL1, RL2) and of the level-shift body's left side."""
    shift_x = round(core.cx[1] - sizes_shift["w_um"] / 2, 3)
    rl1_right = shift_x - 0.20 - LOAD_GAP - 0.61
    rl1_x = round(rl1_right - sizes_load["l_um"], 3)
    rl2_x = round(2 * core.cx[1] - rl1_right, 3)
    return rl1_x, rl2_x, shift_x


def place_loads(cell, core, sizes_load, sizes_shift):
    """Loads horizontal (body along x), level shift vertical; returns the Metal1 head centres."""
    layout = cell.layout()
    load = kit.rppd(layout, sizes_load["w_um"], sizes_load["l_um"])
    shift = kit.rppd(layout, sizes_shift["w_um"], sizes_shift["l_um"])
    rl1_x, rl2_x, shift_x = load_positions(core, sizes_load, sizes_shift)
    w = sizes_load["w_um"]
    l = sizes_load["l_um"]
    # Rotated by 90 degrees the PCell's body (0, 0; w, l) lands on (x - l, y; x, y + w); placed at x + l.
    place(cell, load, rl1_x + l, LOAD_Y, rotation=90)
    place(cell, load, rl2_x + l, LOAD_Y, rotation=90)
    place(cell, shift, shift_x, SHIFT_Y)
    head_y = LOAD_Y + w / 2
    heads = {"rl1_out": (round(rl1_x - 0.28, 3), head_y), "rl1_p": (round(rl1_x + l + 0.28, 3), head_y),
             "rl2_p": (round(rl2_x - 0.28, 3), head_y), "rl2_out": (round(rl2_x + l + 0.28, 3), head_y)}
    # The common node p: both load heads and the level shift's lower head on one Metal1 piece, at least
    # 0.5 um wide wherever a whole tail's current passes (Metal1 carries 1 mA/um, process spec 2.15).
    draw.box(cell, "Metal1", heads["rl1_p"][0] - 0.15, P_JOIN_BOTTOM, heads["rl2_p"][0] + 0.15, SHIFT_Y - 0.05)
    for name, toward_body in (("rl1_p", -1), ("rl2_p", 1)):
        x = heads[name][0]
        draw.box(cell, "Metal1", x - 0.15 * toward_body, P_JOIN_BOTTOM, x + 0.35 * toward_body, LOAD_Y + w - 0.02)
    return heads


def wire_collectors(cell, core, template, heads, names):
    """Q1/Q3 collectors on the _N vertical, Q2/Q4 on the true vertical, Q5/Q6 on the VCC vertical;
    the verticals to the load heads, the VCC rail and the output pins."""
    v_n, v_true = core.v_out
    v_vcc = round(core.cx[2] - 1.70, 3)
    top = TOP_JOG_Y
    for row in range(2):
        y = core.collector_y(row)
        for x_tap, step, v in ((core.cx[0] + TAP_IN, -VIA_PITCH, v_n), (core.cx[1] + TAP_IN, -VIA_PITCH, v_true),
                               (core.cx[2] - TAP_IN, VIA_PITCH, v_vcc)):
            tap(cell, x_tap, y, step)
            current_jog(cell, x_tap, v, y)
    low = core.collector_y(0) - VIA_PITCH
    vertical(cell, v_n, low, top)
    vertical(cell, v_true, low, top)
    vcc_y0 = template.vcc_band()[0]
    vertical(cell, v_vcc, low, vcc_y0 + 0.5)
    for v, head in ((v_n, heads["rl1_out"]), (v_true, heads["rl2_out"])):
        jog_to_head(cell, v, top, head)
    n_lane, true_lane = OUT_LANES
    out_n, out_true = names
    for v, y, track, name in ((v_n, n_lane, core.tracks["out_n"], out_n),
                              (v_true, true_lane, core.tracks["out"], out_true)):
        x = template.pin_track_x(track)
        draw.via(cell, "Via2", v, y)
        reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
        draw.hwire(cell, "Metal2", v - reach, x + reach, y)
        draw.via(cell, "Via2", x, y)
        pin_drop(cell, template, track, name, y)


def jog_to_head(cell, v, y, head):
    """Two Via2 at the top of a collector vertical, Metal2 along to the load head and up, two Via1 onto it."""
    hx, hy = head
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    double_via2(cell, v, y)
    a, b = sorted((v, hx))
    draw.hwire(cell, "Metal2", a - reach, b + reach, y)
    draw.vwire(cell, "Metal2", hx, y - draw.WIRE_WIDTH / 2, hy + VIA_PITCH / 2 + reach)
    draw.via(cell, "Via1", hx, hy, rows=2)


# --- row A and clock inputs ----------------------------------------------------------------------

def wire_inputs(cell, core, template, names):
    """Q1 and Q2 bases to the data pins, Q5 and Q6 bases to the clock (select) pins."""
    data, data_n, clock, clock_n = names
    base_a = core.base_y(0)
    base_b = core.base_y(1)
    x = template.pin_track_x(core.tracks["data"])
    tap(cell, x, base_a)
    draw.via(cell, "Via2", x, base_a)
    pin_drop(cell, template, core.tracks["data"], data, base_a)
    q2 = core.cx[1] - TAP_IN
    tap(cell, q2, base_a)
    lane(cell, q2, base_a, template.pin_track_x(core.tracks["data_n"]), DATA_LANE_Y)
    pin_drop(cell, template, core.tracks["data_n"], data_n, DATA_LANE_Y)
    for track, name, y in ((core.tracks["clock"], clock, base_a), (core.tracks["clock_n"], clock_n, base_b)):
        x = template.pin_track_x(track)
        tap(cell, x, y)
        draw.via(cell, "Via2", x, y)
        pin_drop(cell, template, track, name, y)


def base_taps(cell, core):
    """Taps on the bases of Q3 (column 0, right end) and Q4 (column 1, left end), for the cell's wiring."""
    y = core.base_y(1)
    q3 = (round(core.cx[0] + TAP_IN, 3), y)
    q4 = (round(core.cx[1] - TAP_IN, 3), y)
    for x, yy in (q3, q4):
        tap(cell, x, yy)
    return q3, q4


# --- the whole core ---------------------------------------------------------------------------------

def build(cell, template, data, ports):
    """Frame and core into `cell`; `ports` names (data, data_n, clock, clock_n, out, out_n)."""
    core = plan(template)
    devices = data["devices"]
    frame.frame(cell, template, core.width)
    place_npns(cell, core, devices["npn_nx"])
    place_tails(cell, core, devices["tail_nmos"])
    vee_top = template.vee_band()[1]
    tie_rings(cell, core, vee_top)
    drains = wire_tails(cell, core, devices["tail_nmos"], vee_top, template.vbias_y)
    wire_tail_lines(cell, core, drains)
    heads = place_loads(cell, core, devices["r_load"], devices["r_shift"])
    wire_collectors(cell, core, template, heads, (ports[5], ports[4]))
    wire_inputs(cell, core, template, ports[:4])
    return core

