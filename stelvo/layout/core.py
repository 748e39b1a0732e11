"""The clock-steered core shared by stv_latch and stv_mux2: six npn13G2, two sg13_lv_nmos tails and three
rppd, with everything wired that both cells wire alike.

Placement (x to the right, y up):
- two rows of three npn13G2 whose substrate rings overlap (npnG2.f): row A (Q5 Q2 Q1) on tail 0, row B
  (Q6 Q4 Q3) on tail 1. Column 0 holds the clock pair (collectors on VCC), column 1 the devices whose collectors
  are the true output, column 2 those of the complement output.
- the tails under row A, fingers vertical, sources on the VEE rail, gates joined by one Metal1 strip and
  taken to VBIAS at the middle; tail 1 left, tail 0 right.
- the two output nets each rise on one Metal3 vertical between columns 1 and 2, 2.5 um apart, from the
  collectors to the load heads over row B. The true output pin sits on its vertical and the complement pin
  on the next track, so the output wires run side by side only at the two pins. The loads lie head to head
  over the verticals, their far ends joined (node p) to the level-shift resistor over column 0.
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
DRAIN_VIAS = 2          # Via1 on each drain strip, at its top (a via carries 0.40 mA)
DRAIN_PAD_WIDTH = 0.21  # Metal1 under a Via1: the via and 0.01 um on each side (V1.c)
LOAD_Y = 22.40          # bottom of the load bodies (horizontal)
SHIFT_Y = 22.60         # bottom of the level-shift body (vertical); its top head lands on the VCC rail
P_JOIN_BOTTOM = 21.75   # bottom of the Metal1 of node p, clear of the ring's Metal1 below (M1.e)
LOAD_GAP = 0.35         # EXTBlock gap between a load and the level-shift resistor (EXTB.b)
TOP_JOG_Y = 21.90       # Metal2 jogs from the collector verticals to the load heads
TAIL_WIDTH = 0.50       # Metal2 of the tail wires
DROP_OFFSET = 0.75      # tail 0's drop beside the ring line between columns 1 and 2, not on it
TAIL_LINE_WIDTH = 0.40  # Metal2 along a row's emitters: 0.8 mA allowed (process spec 2.15) for a 0.4 mA tail
TAIL_M3_WIDTH = 0.80    # Metal3 of tail 1, wide enough for two Via2 side by side
VIA_PITCH = draw.VIA_SIZE + draw.VIA_SPACE
DATA_LANE_Y = 9.90      # Metal3 lane from the data pin to Q1's base, under the collector verticals
OUT_N_LANE_Y = 12.73    # Metal2 lane from the complement vertical to its pin, at the row A collector jogs
UPPER_LANE_Y = 15.60    # Metal2 lane to Q3's base, 1.07 um below the row B base taps and clear of the ring
P_WIRE_Y = 23.90        # Metal2 of node p over the loads, clear of the VCC rail's Metal2 pads
P_WIRE_WIDTH = 0.40
COMP_OFFSET = 1.60      # complement vertical this far left of column 2
VCC_OFFSET = 1.70       # VCC vertical of the clock collectors this far right of column 0
EDGE_PSD = 0.16         # a load's pSD stays this far inside the box: pSD.b (0.31) holds across an abutment
RPPD_HEAD = 0.28        # via of an rppd head beyond the end of its body
RPPD_PSD = 0.61         # pSD and EXTBlock of an rppd beyond the end of its body
RPPD_SIDE = 0.20        # EXTBlock of an rppd beside its body


@dataclasses.dataclass
class Core:
    width: float
    cx: tuple            # column centres: clock, true collectors, complement collectors
    cy: tuple            # row centres (A, B)
    tracks: dict         # pin track of each role
    v_out: tuple         # x of the Metal3 verticals of the output nets (true, complement)
    v_vcc: float         # x of the Metal3 vertical from the clock collectors to the VCC rail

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
    clock = nearest_track(template, cx[0] - 0.2)
    out = nearest_track(template, cx[1] + COMP_OFFSET)
    # Inputs left of outputs, the data pair one track clear of the true output (its drop would otherwise cross
    # Q2's collector jog) and the mux's second pair left of it.
    tracks = {"clock": clock, "clock_n": clock + 1, "out": out, "out_n": out + 1,
              "data": out - 3, "data_n": out - 2, "upper": out - 5, "upper_n": out - 4}
    for role, column in (("clock", 0), ("clock_n", 0), ("data_n", 1)):
        check_on_base(template, tracks[role], cx[column], role)
    v_out = (template.pin_track_x(out), round(cx[2] - COMP_OFFSET, 3))
    return Core(width=width, cx=cx, cy=cy, tracks=tracks, v_out=v_out, v_vcc=round(cx[0] + VCC_OFFSET, 3))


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
            drain_top(cell, x, top)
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


def drain_top(cell, x, top):
    """Two Via1 at the top of a drain strip on a short Metal1 pad, Metal2 up to the drain join. The kit's
    0.16 um drain strip carries its half of a tail (0.36 mA allowed, process spec 2.15), so the strip is
    widened only under the vias, to keep the drain's Metal1 and Metal2 off the gates and the VBIAS rail."""
    pitch = VIA_PITCH
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    upper = top - reach
    lower = upper - pitch
    draw.vwire(cell, "Metal1", x, lower - reach, top, width=DRAIN_PAD_WIDTH)
    draw.via(cell, "Via1", x, (upper + lower) / 2, rows=DRAIN_VIAS, pitch=pitch)
    draw.vwire(cell, "Metal2", x, lower - reach, DRAIN_JOIN_Y + 0.14, width=draw.WIRE_WIDTH)


def wire_tail_lines(cell, core, drains):
    """Row A emitters to tail 0 (Metal2 drop), row B emitters to tail 1 (Metal3 on the left)."""
    half = TAIL_WIDTH / 2
    drop_x = round((core.cx[1] + core.cx[2]) / 2 + DROP_OFFSET, 3)
    v_tail1 = round(core.cx[0] - 1.96, 3)
    row_a, row_b = core.cy
    draw.hwire(cell, "Metal2", core.cx[0], core.cx[2], row_a, width=TAIL_LINE_WIDTH)
    draw.vwire(cell, "Metal2", drop_x, DRAIN_JOIN_Y, row_a, width=TAIL_WIDTH)
    draw.hwire(cell, "Metal2", min(drop_x - half, min(drains[1]) - 0.13), max(drop_x + half, max(drains[1]) + 0.13),
               DRAIN_JOIN_Y, width=0.40)
    m3_half = TAIL_M3_WIDTH / 2
    draw.hwire(cell, "Metal2", v_tail1 - m3_half, core.cx[2], row_b, width=TAIL_LINE_WIDTH)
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
    """x of the load bodies' left ends (RL2 of the true output, RL1 of the complement) and of the level-shift
    body's left side. Each load's output head lies on its vertical, its p head outwards."""
    v_true, v_comp = core.v_out
    length = sizes_load["l_um"]
    rl2_x = round(v_true - RPPD_HEAD - length, 3)
    rl1_x = round(v_comp + RPPD_HEAD, 3)
    if rl1_x + length + RPPD_PSD > core.width - EDGE_PSD + 1e-9:
        raise ValueError(f"load RL1 reaches x = {rl1_x + length + RPPD_PSD:.3f} um with its pSD, past the box")
    shift_x = round(rl2_x - RPPD_PSD - LOAD_GAP - sizes_shift["w_um"] - RPPD_SIDE, 3)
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
    heads = {"rl1_out": (round(rl1_x - RPPD_HEAD, 3), head_y), "rl1_p": (round(rl1_x + l + RPPD_HEAD, 3), head_y),
             "rl2_p": (round(rl2_x - RPPD_HEAD, 3), head_y), "rl2_out": (round(rl2_x + l + RPPD_HEAD, 3), head_y)}
    # Node p: RL2's far head and the level shift's lower head on one Metal1 piece, at least 0.5 um wide where
    # a whole tail's current passes (Metal1 carries 1 mA/um, process spec 2.15); RL1's far head over the loads
    # on Metal2, with two Via1 at each end (a via carries 0.40 mA at most).
    draw.box(cell, "Metal1", shift_x + 0.02, P_JOIN_BOTTOM, rl2_x, SHIFT_Y - 0.05)
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    for name in ("rl1_p", "rl2_p"):
        x, y = heads[name]
        draw.via(cell, "Via1", x, y, rows=2)
        draw.vwire(cell, "Metal2", x, y - VIA_PITCH / 2 - reach, P_WIRE_Y + P_WIRE_WIDTH / 2)
    draw.hwire(cell, "Metal2", heads["rl2_p"][0] - draw.WIRE_WIDTH / 2, heads["rl1_p"][0] + draw.WIRE_WIDTH / 2,
               P_WIRE_Y, width=P_WIRE_WIDTH)
    return heads


def wire_collectors(cell, core, template, heads, names):
    """Column 0 collectors to the VCC vertical, column 1 to the true vertical, column 2 to the complement
    vertical; the verticals to the load heads, the VCC rail and the output pins."""
    v_true, v_comp = core.v_out
    top = TOP_JOG_Y
    for row in range(2):
        y = core.collector_y(row)
        for x_tap, step, v in ((core.cx[0] + TAP_IN, -VIA_PITCH, core.v_vcc),
                               (core.cx[1] + TAP_IN, -VIA_PITCH, v_true),
                               (core.cx[2] - TAP_IN, VIA_PITCH, v_comp)):
            tap(cell, x_tap, y, step)
            current_jog(cell, x_tap, v, y)
    low = core.collector_y(0) - VIA_PITCH
    vertical(cell, v_true, low, top)
    vertical(cell, v_comp, low, top)
    vertical(cell, core.v_vcc, low, template.vcc_band()[0] + 0.5)
    jog_to_head(cell, v_true, top, heads["rl2_out"])
    jog_to_head(cell, v_comp, top, heads["rl1_out"])
    out_true, out_comp = names
    draw.via(cell, "Via3", v_true, template.height / 2)
    frame.signal_pin(cell, template, core.tracks["out"], out_true)
    # The complement pin is one track right of the true vertical, reached by a short Metal2 lane.
    x = template.pin_track_x(core.tracks["out_n"])
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    draw.hwire(cell, "Metal2", x - reach, v_comp + reach, OUT_N_LANE_Y)
    draw.via(cell, "Via2", v_comp, OUT_N_LANE_Y)
    draw.via(cell, "Via2", x, OUT_N_LANE_Y)
    pin_drop(cell, template, core.tracks["out_n"], out_comp, OUT_N_LANE_Y)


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
    for track, name, y in ((core.tracks["data_n"], data_n, base_a), (core.tracks["clock"], clock, base_a),
                           (core.tracks["clock_n"], clock_n, base_b)):
        x = template.pin_track_x(track)
        tap(cell, x, y)
        draw.via(cell, "Via2", x, y)
        pin_drop(cell, template, track, name, y)

    # Q1's base in column 2: a Metal3 lane under the collector verticals, which start above row A.
    q1 = core.cx[2] - TAP_IN
    tap(cell, q1, base_a)
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    draw.vwire(cell, "Metal2", q1, DATA_LANE_Y - reach, base_a + 0.10)
    draw.via(cell, "Via2", q1, DATA_LANE_Y)
    x = template.pin_track_x(core.tracks["data"])
    draw.hwire(cell, "Metal3", x - reach, q1 + reach, DATA_LANE_Y)
    pin_drop(cell, template, core.tracks["data"], data, DATA_LANE_Y)


def base_taps(cell, core):
    """Taps on the bases of Q4 (column 1, right end) and Q3 (column 2, left end), for the cell's wiring."""
    y = core.base_y(1)
    q4 = (round(core.cx[1] + TAP_IN, 3), y)
    q3 = (round(core.cx[2] - TAP_IN, 3), y)
    for x, yy in (q4, q3):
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
    wire_collectors(cell, core, template, heads, (ports[4], ports[5]))
    wire_inputs(cell, core, template, ports[:4])
    return core

