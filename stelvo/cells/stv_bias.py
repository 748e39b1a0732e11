"""stv_bias: VBIAS for every tail (docs/stv_bias.md). Sizes from spec [devices.bias].

Placement (x to the right, y up), in five columns:
- reference resistors: RA1..RA5, RB5..RB1 and R2 as vertical rppd strips joined head to head in Metal1, so that
  RA and RB stand side by side in the same direction with their far ends a and b next to each other.
- OTA column: MSU2, MSU3 and MOT on the VEE rail, above them MOA/MOB as two rows of four fingers (B A A B under
  A B B A, common centroid), at the top in the NWell MSU1 lying across the column and MOL1/MOL2.
- npn block: QB QB QA QB QB in two rows with overlapped substrate rings, the lower ring line on the VEE rail;
  above it in the NWell the PMOS row on pg, MP4 MP4 MP2 MP4 MP1 MP4 MP4 by drain pairs with MP1 and MP2
  about the centre, then MRL and MRO.
- replica column: MRT, MD, MREF, QR and MLS on the VEE rail (MD and MREF drawn as tail fingers), MRA/MRB lying
  across the column on a shared source, at the top MP3 (its 9 um fingers are too tall to stand over the npn
  block) at the PMOS row's right end and MRC.
- level resistors: RL2 and RL1 as strips, with rb and cref at the bottom next to QR and MLS.
Metal2 runs mostly horizontally and Metal3 vertically, never in the VBIAS keep-out band; Metal4 holds only
the rail pads.
"""
import dataclasses

import klayout.db as db

from stelvo import spec, template as slice_template
from stelvo.layout import draw, frame, kit

NAME = "stv_bias"

REACH = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP   # a wire end past a via centre
CONT = 0.16
EXTBLOCK = (111, 0)      # the kit's EXTBlock layer (not in stelvo.template.LAYERS)

# npn13G2 as the kit draws it (checked by ring_check): substrate-ring Activ relative to the device centre
RING_OUTER = {1: (-3.15, -3.13, 3.15, 3.58), 4: (-3.15, -3.13, 8.70, 3.58)}
RING_WIDTH = 0.50
BASE_Y = -1.14           # base strip centre
COLLECTOR_Y = {1: 1.13, 4: 1.24}
COLLECTOR_TOP = {1: 1.25, 4: 1.46}
EMITTER_BAR = (-0.925, -0.785, 0.77)   # the PCell's Metal2 over the emitters: left x, bottom and top y
EMITTER_PITCH = 1.85
TRANS_IN = 0.70          # TRANS edge inside the ring's outer edge

# rows (y)
RING_Y = 2.00            # npn rings' lower edge on the VEE rail's top: an npn ring that met the ptap1 strip
#                          would make the whole strip an npn substrate tie, whose pSD must reach past the box
NPN_Y = round(RING_Y - RING_OUTER[1][1], 3)
TAIL_Y = 2.40            # MD, MREF and the other replica NMOS, as the tails of core.py
SMALL_Y = 2.60           # MSU2, MSU3, MOT: 0.18 above the e lane
OTA_Y = 4.70             # lower OTA row
ROW_GAP = 1.50           # lower OTA row top to upper row Activ: the outer bar clears the upper row's poly ends
NWELL_TRANS = 1.22       # npnG2.d: NWell 1.21 from TRANS
NWELL_ENCLOSURE = 0.31   # NW.c
NWELL_N_CLEAR = 0.35     # NW.d: NWell to N+ Activ 0.31
MOL_GAP = 0.96           # MSU1's Activ top to MOL's: MOL's gate bar below it, 0.18 over MSU1's poly
MP3_Y = 14.90            # over MRA/MRB, clear of any TRANS
NTAP_Y = 24.47           # ntap1 Activ under the VCC rail; its PCell's nBuLay reaches 1.24 above this
NWELL_TOP = 25.71        # 0.75 inside the box, with the ntap1's nBuLay: half of NBL.b (1.50) against a slice
#                          mirrored above (docs/template.md, rows that share a rail)
MRA_Y = 9.30             # MRA/MRB Activ: npnG2.d 1.21 over QR's TRANS
MRC_Y = 13.40
R_Y = 2.70               # bottom of every rppd body
HEAD_Y = 0.28            # rppd head centre beyond the body end

# GatPoly bars beyond an Activ edge (offsets from the edge); the Metal1 strip lies 0.10 and 0.06 inside
GATE_BAR = (0.10, 0.52)
OUTER_BAR = (0.72, 1.14)     # lower OTA row: its outer gates and the upper row's middle gates
TOP_BAR = (0.40, 0.82)       # upper OTA row: its outer gates, clear of the middle gates' poly ends

# columns (x)
R_X = 0.41               # first rppd body; its SalBlock 0.21 inside the box, half of Sal.b
R_PITCH = 1.20           # strips of one resistor: Metal1 heads 0.24 apart, SalBlocks overlap and merge
R_PITCH_APART = 1.40     # between two resistors (strips of unequal length): Sal.d 0.20 to the other's head
NWELL_X = 14.56          # OTA column NWell, 0.56 from the reference resistors' EXTBlock; sets TAPN to 80.6 um,
#                          whose perimeter the schematic's LVS line prints exactly (four digits)
OTA_X = 14.90
MSU1_X = round(NWELL_X + 0.31, 3)   # its PCell's NWell on the column's edge
MOT_X = 17.90            # drain under the OTA's second diffusion (V_OT)
MSU2_X = 25.69           # gate under V_A_OTA
MSU3_X = 28.97           # drain under V_PG
MOL_X = 25.59            # diffusions on V_OM, VCC, V_PG
NPN_X = 33.30            # left edge of the npn block's ring
NWELL_OTA_RIGHT = 32.80  # the OTA column's NWell below the npn block's NWell: npnG2.d to QB1's TRANS corner
LOOP_OUT_GAP = 0.70      # MRL to MRO, MRO to MP3: pSD.b between the PCells' pSD
NWELL_INSET = 0.40       # ntap1 Activ inside the NWell at each end
REPLICA_X = 86.20        # MRT: 1.9 past the npn block's TRANS
TAIL_GAP = 0.92          # Activ gap between the replica NMOS
TRANS_CLEAR = 1.25       # npnG2.d: N+ Activ to TRANS 1.21
MRA_X = 86.80
MRA_PAD = 0.70           # gate pads of MRA/MRB past the Activ's right end
RL_CLEAR = 0.52          # N+ Activ to the first level resistor body

# Metal3 verticals and Metal2 lanes
V_OT = 19.43
V_OM = 25.74
V_A_OTA = 27.03
V_SU = 29.20
V_PG = 30.50
LAND_Y = 4.50            # lowest Via2 of a vertical: its Metal3 stays above the VBIAS keep-out band
ROW1_LANES = {"ot": 5.30, "om": 6.50, "pg": 7.70}
ROW2_LANES = {"ot": 10.80, "om": 12.00, "pg": 13.20}
PG_DROP_DX = 0.20        # pg from the OTA column up onto the PMOS row's gate strip, past its left end
SWITCH_X = 34.30         # a and b from Metal2 to Metal3 before the npn block
QA_TAP = 0.75            # a taps of QA1, QA2 right of their centre
QB_TAP = -0.60           # e taps of the QBs left of their centre
DRAIN_TAP = 0.86         # MP1, MP2 drains: taps above the row's Activ bottom
PG_LANE = 0.56           # pg on to MP3: lane above the row's Activ bottom
VBIAS_LANE = 1.46        # VBIAS lane above the row's Activ bottom
C_LANE = 0.84            # c lane below the row's Activ top
V_VBIAS = 85.50          # VBIAS down between the npn block and the replica column
QR_C_TAP = 0.60          # c tap right of QR's centre
RB_TAP = 1.60            # rb tap on QR's base strip, extended right
RB_LANE_Y = 2.45
V_VCC_MRB = 92.00
MRC_GATE_TAP = 1.20      # c onto MRC's gate strip, right of its left end
OL_X = 84.60
OL_TAP_DX = 0.30         # ol Via1 on MRA's drain strip past its left end
PG_MP3_DX = 0.70         # pg onto MP3's gate strip past MP3's left end
CREF_X = 103.80
CREF_TAP_Y = 3.35


@dataclasses.dataclass
class Mos:
    """A kit MOS placed with its Activ's lower left corner at (x, y); fingers along x."""
    x: float
    y: float
    finger: float
    l: float
    ng: int

    @property
    def pitch(self):
        return round(self.l + 0.38, 3)

    def strip(self, i):
        """x of the Metal1 strip over diffusion i (0 .. ng)."""
        return round(self.x + 0.15 + i * self.pitch, 3)

    def gate(self, i):
        """(x0, x1) of gate i."""
        x0 = round(self.x + 0.34 + i * self.pitch, 3)
        return x0, round(x0 + self.l, 3)

    def gate_x(self, i):
        return round(sum(self.gate(i)) / 2, 3)

    @property
    def top(self):
        return round(self.y + self.finger, 3)

    @property
    def right(self):
        return round(self.x + 0.30 + self.ng * self.pitch, 3)


@dataclasses.dataclass
class Npn:
    x: float
    y: float
    nx: int

    @property
    def base_y(self):
        return round(self.y + BASE_Y, 3)

    @property
    def collector_y(self):
        return round(self.y + COLLECTOR_Y[self.nx], 3)

    def ring(self):
        x0, y0, x1, y1 = RING_OUTER[self.nx]
        return round(self.x + x0, 3), round(self.y + y0, 3), round(self.x + x1, 3), round(self.y + y1, 3)


@dataclasses.dataclass
class Strip:
    """One rppd strip: body from (x, R_Y), w wide and l long."""
    x: float
    l: float
    w: float

    def head(self, top):
        y = R_Y + self.l + HEAD_Y if top else R_Y - HEAD_Y
        return round(self.x + self.w / 2, 3), round(y, 3)


# --- drawing helpers ---------------------------------------------------------------------------------------

def place(cell, device, x, y, rotation=0):
    trans = db.DCplxTrans(1.0, rotation, False, draw.snap(x), draw.snap(y))
    cell.insert(db.DCellInstArray(device.cell_index(), trans))


def path(cell, metal, *points, width=draw.WIRE_WIDTH):
    """An orthogonal wire through via centres; every segment reaches REACH past its ends."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if abs(x0 - x1) < 1e-9:
            draw.vwire(cell, metal, x0, min(y0, y1) - REACH, max(y0, y1) + REACH, width=width)
        elif abs(y0 - y1) < 1e-9:
            draw.hwire(cell, metal, min(x0, x1) - REACH, max(x0, x1) + REACH, y0, width=width)
        else:
            raise ValueError(f"{metal} segment ({x0}, {y0}) to ({x1}, {y1}) is not orthogonal")


def pad(cell, metal, x, y, horizontal=True):
    """A pad of wire width and minimum area around a via at (x, y)."""
    if horizontal:
        draw.box(cell, metal, x - 0.26, y - 0.14, x + 0.26, y + 0.14)
    else:
        draw.box(cell, metal, x - 0.14, y - 0.26, x + 0.14, y + 0.26)


def stack(cell, x, y, high="Metal3", horizontal=True):
    """Via1 (and Via2) at (x, y) from Metal1 up to `high`, with pads."""
    draw.via(cell, "Via1", x, y)
    pad(cell, "Metal2", x, y, horizontal)
    if high == "Metal3":
        draw.via(cell, "Via2", x, y)
        pad(cell, "Metal3", x, y, horizontal)


def via2(cell, x, y):
    draw.via(cell, "Via2", x, y)


def strip_tap(cell, x, y, high="Metal2", rows=1):
    """Via1 on a device's vertical 0.16 um Metal1 strip, widened to 0.26 um under it (V1.c), up to `high`."""
    span = (rows - 1) * (draw.VIA_SIZE + draw.VIA_SPACE) / 2
    draw.box(cell, "Metal1", x - 0.13, y - span - 0.2, x + 0.13, y + span + 0.2)
    draw.via(cell, "Via1", x, y, rows=rows)
    draw.vwire(cell, "Metal2", x, y - span - 0.26, y + span + 0.26)
    if high == "Metal3":
        draw.via(cell, "Via2", x, y)
        pad(cell, "Metal3", x, y, horizontal=False)


def cross_tap(cell, x, y):
    """Via1 on a horizontal 0.16 um Metal1 strip (a device turned by 90 degrees), widened under it."""
    draw.box(cell, "Metal1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
    draw.via(cell, "Via1", x, y)
    pad(cell, "Metal2", x, y)


def cont(cell, x, y):
    draw.box(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def gate_bar(cell, m, gates, side, bar=GATE_BAR, strip_x=None):
    """A GatPoly bar joining `gates` beyond the Activ (side +1 above, -1 below), a Cont on each gate and a
    Metal1 strip over them. Returns the strip's centre y."""
    x0 = m.gate(gates[0])[0]
    x1 = m.gate(gates[-1])[1]
    edge = m.top if side > 0 else m.y
    draw.box(cell, "GatPoly", x0, edge + side * bar[0], x1, edge + side * bar[1])
    centre = round(edge + side * (bar[0] + bar[1]) / 2, 3)
    for g in gates:
        cont(cell, m.gate_x(g), centre)
    sx0, sx1 = strip_x or (x0, x1)
    draw.box(cell, "Metal1", sx0, centre - 0.13, sx1, centre + 0.13)
    return centre


def extend_gate(cell, m, g, y0, y1):
    x0, x1 = m.gate(g)
    draw.box(cell, "GatPoly", x0, y0, x1, y1)


def to_rail(cell, x, y_from, y_rail):
    """Metal1 from a strip end into a rail (VEE below, VCC above)."""
    if y_rail < y_from:
        draw.vwire(cell, "Metal1", x, y_rail - 0.1, y_from + 0.2, width=0.16)
    else:
        draw.vwire(cell, "Metal1", x, y_from - 0.2, y_rail + 0.1, width=0.16)


def mos(cell, kind, sizes, x, y, ng=None, finger=None):
    """A kit nmos or pmos of `sizes` (w, l, ng); with ng (and finger) given, ng fingers of that width."""
    finger = finger or sizes["w_um"] / sizes["ng"]
    ng = ng or sizes["ng"]
    maker = kit.nmos if kind == "nmos" else kit.pmos
    device = maker(cell.layout(), round(finger * ng, 3), sizes["l_um"], ng)
    shape = Mos(x, y, finger, sizes["l_um"], ng)
    check_strips(device, shape)
    place(cell, device, x, y)
    return shape


def check_strips(device, shape):
    """The strip pitch above must match the kit's PCell; a changed kit fails here, not in DRC."""
    layout = device.layout()
    metal1 = db.Region(device.begin_shapes_rec(draw.layer(layout, "Metal1"))).merged()
    seen = sorted(round(p.bbox().center().x * layout.dbu + shape.x, 3) for p in metal1.each())
    want = [shape.strip(i) for i in range(shape.ng + 1)]
    if seen != want:
        raise kit.KitError(f"MOS Metal1 strips at {seen}, the layout expects {want}")


def ring_check(device, nx):
    layout = device.layout()
    bbox = db.Region(device.begin_shapes_rec(draw.layer(layout, "Activ"))).bbox().to_dtype(layout.dbu)
    seen = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    if any(abs(a - b) > 1e-6 for a, b in zip(seen, RING_OUTER[nx])):
        raise kit.KitError(f"npn13G2 Nx={nx} ring Activ is {seen}, the layout expects {RING_OUTER[nx]}")


def npn(cell, nx, x, y):
    device = kit.npn13g2(cell.layout(), nx)
    ring_check(device, nx)
    place(cell, device, x, y)
    return Npn(x, y, nx)


def tie_ring_lines(cell, xs, ys):
    """Cont and Metal1 along the ring lines of overlapped npn rings: horizontal lines at ys from xs[0] to
    xs[-1], vertical lines at xs from ys[0] to ys[-1]. The lowest line lies on the VEE rail's Metal1."""
    half = RING_WIDTH / 2
    step = 0.50
    for y in ys:
        draw.box(cell, "Metal1", xs[0] - half, y - half, xs[-1] + half, y + half)
        count = int((xs[-1] - xs[0]) / step + 1e-9)
        for i in range(count + 1):
            cont(cell, draw.snap(xs[0] + (xs[-1] - xs[0]) * i / count), y)
    for x in xs:
        draw.box(cell, "Metal1", x - half, ys[0] - half, x + half, ys[-1] + half)
        for y0, y1 in zip(ys, ys[1:]):
            count = int((y1 - y0) / step + 1e-9)
            for i in range(1, count):
                cont(cell, x, draw.snap(y0 + (y1 - y0) * i / count))


def diode(cell, q, side):
    """Base and collector strips of an npn joined in Metal1 at one end (side -1 left, +1 right)."""
    top = q.y + COLLECTOR_TOP[q.nx]
    if side < 0:
        draw.box(cell, "Metal1", q.x - 1.25, q.y - 1.26, q.x - 0.70, top)
    else:
        end = q.x + (q.nx - 1) * EMITTER_PITCH
        draw.box(cell, "Metal1", end + 0.70, q.y - 1.26, end + 1.25, top)


# --- resistors ----------------------------------------------------------------------------------------------

def strip_array(cell, groups, x0):
    """groups: (name, sizes, count, backwards) in x order. Places every strip, one pSD and one EXTBlock over
    the array (the neighbours' layers merge: pSD.b, EXTB.b). Returns {name: [Strip]}, strip 0 first (the
    rightmost for a backwards group)."""
    layout = cell.layout()
    strips = {}
    x = x0
    top = 0.0
    previous = None
    for name, sizes, count, backwards in groups:
        length = round(sizes["l_um"] / count, 3)
        row = []
        for _ in range(count):
            if previous is not None:
                x = round(x + (R_PITCH if previous == name else R_PITCH_APART), 3)
            place(cell, kit.rppd(layout, sizes["w_um"], length), x, R_Y)
            row.append(Strip(x, length, sizes["w_um"]))
            previous = name
        strips[name] = row[::-1] if backwards else row
        top = max(top, R_Y + length)
    last = max(s.x + s.w for row in strips.values() for s in row)
    # the PCell draws pSD 0.18 and EXTBlock 0.20 beyond the body, both 0.61 beyond its ends
    draw.box(cell, "pSD", x0 - 0.18, R_Y - 0.61, last + 0.18, top + 0.61)
    extblock = layout.layer(*EXTBLOCK)
    cell.shapes(extblock).insert(db.DBox(draw.snap(x0 - 0.20), draw.snap(R_Y - 0.61), draw.snap(last + 0.20),
                                         draw.snap(top + 0.61)))
    return strips


def join_series(cell, strips, start_top):
    """Strip 0 starts at its top or bottom head; each strip's far head is joined in Metal1 to the next
    strip's near head. Returns the heads (x, y) of the resistor's two ends."""
    for i in range(len(strips) - 1):
        a, b = strips[i], strips[i + 1]
        _, y = a.head((i % 2 == 0) != start_top)
        draw.box(cell, "Metal1", min(a.x, b.x) + 0.02, y - 0.15, max(a.x + a.w, b.x + b.w) - 0.02, y + 0.15)
    return strips[0].head(start_top), strips[-1].head(((len(strips) - 1) % 2 == 0) != start_top)


def head_to_rail(cell, strip, y_rail):
    _, y = strip.head(y_rail > R_Y)
    y0, y1 = sorted((y, y_rail))
    draw.box(cell, "Metal1", strip.x + 0.02, y0 - 0.15, strip.x + strip.w - 0.02, y1 + 0.15)


# --- the OTA column ----------------------------------------------------------------------------------------

def ota(cell, sizes):
    """MOA/MOB as two four-finger rows: B A A B below, A B B A above. Diffusions of the lower row om ot pg ot
    om, of the upper row pg ot om ot pg. Returns the rows and the y of the a, b and top gate strips."""
    low = mos(cell, "nmos", sizes, OTA_X, OTA_Y)
    high = mos(cell, "nmos", sizes, OTA_X, round(low.top + ROW_GAP, 3))

    # lower row: inner bar on its A gates; outer bar on its B gates and the upper row's B gates
    a_y = gate_bar(cell, low, [1, 2], +1)
    for g in (0, 3):
        extend_gate(cell, low, g, low.top, low.top + OUTER_BAR[1])
    for g in (1, 2):
        extend_gate(cell, high, g, low.top + OUTER_BAR[0], high.y)
    b_y = gate_bar(cell, low, [0, 3], +1, bar=OUTER_BAR)
    # upper row: its outer (A) gates on a bar above
    for g in (0, 3):
        extend_gate(cell, high, g, high.top, high.top + TOP_BAR[1])
    top_y = gate_bar(cell, high, [0, 3], +1, bar=TOP_BAR)

    roles_low = {0: "om", 1: "ot", 2: "pg", 3: "ot", 4: "om"}
    roles_high = {0: "pg", 1: "ot", 2: "om", 3: "ot", 4: "pg"}
    verticals = {"ot": V_OT, "om": V_OM, "pg": V_PG}
    for row, roles, lanes in ((low, roles_low, ROW1_LANES), (high, roles_high, ROW2_LANES)):
        for i, role in roles.items():
            strip_tap(cell, row.strip(i), lanes[role])
        for role, y in lanes.items():
            xs = [row.strip(i) for i, r in roles.items() if r == role] + [verticals[role]]
            path(cell, "Metal2", (min(xs), y), (max(xs), y))
            via2(cell, verticals[role], y)
    return low, high, a_y, b_y, top_y


def small_nmos(cell, sizes, vee_top, vbias_y):
    """MOT (gate VBIAS, drain ot), MSU2 (gate a, drain su) and MSU3 (gate su, drain pg) on the VEE rail."""
    mot = mos(cell, "nmos", sizes["ota_tail"], MOT_X, SMALL_Y)
    msu2 = mos(cell, "nmos", sizes["startup_sense"], MSU2_X, SMALL_Y)
    msu3 = mos(cell, "nmos", sizes["startup_kick"], MSU3_X, SMALL_Y)
    for x, want in ((mot.strip(1), V_OT), (msu2.gate_x(0), V_A_OTA), (msu3.strip(1), V_PG)):
        if abs(x - want) > 1e-9:
            raise ValueError(f"a small NMOS terminal at x = {x} um is off its vertical at {want} um")
    for m in (mot, msu2, msu3):
        to_rail(cell, m.strip(0), m.y, vee_top)
    tap_y = round(SMALL_Y + 0.5, 3)

    # MOT: gate to the VBIAS strip, drain up to the lower row's ot lane
    y = gate_bar(cell, mot, [0], +1)
    gx = mot.gate_x(0)
    draw.via(cell, "Via1", gx, y)
    path(cell, "Metal2", (gx, y), (gx, vbias_y))
    via2(cell, gx, vbias_y)
    strip_tap(cell, V_OT, tap_y)
    path(cell, "Metal2", (V_OT, tap_y), (V_OT, ROW1_LANES["ot"]))

    # MSU2 and MSU3: su joined in Metal1 above the Activ
    g2 = msu2.gate_x(0)
    su_y = gate_bar(cell, msu2, [0], +1, strip_x=(g2 - 0.75, g2 + 0.75))
    gate_bar(cell, msu3, [0], +1)
    draw.vwire(cell, "Metal1", msu2.strip(1), msu2.top - 0.1, su_y + 0.13, width=0.26)
    draw.box(cell, "Metal1", msu2.strip(1) - 0.13, su_y - 0.13, msu3.gate(0)[1], su_y + 0.13)

    # a onto MSU2's gate, su onto the join, MSU3's drain (pg): each up to its vertical
    for x, y in ((V_A_OTA, su_y), (V_SU, su_y)):
        draw.via(cell, "Via1", x, y)
        path(cell, "Metal2", (x, y), (x, LAND_Y))
        via2(cell, x, LAND_Y)
    strip_tap(cell, V_PG, tap_y)
    path(cell, "Metal2", (V_PG, tap_y), (V_PG, LAND_Y))
    via2(cell, V_PG, LAND_Y)


def ota_top(cell, sizes, vcc_bottom, msu1_y, ring_top_y):
    """MSU1 (gate VEE, source VCC on the left, drain su on the right) and MOL1/MOL2 (diffusions om VCC pg,
    gates om). MSU1 reaches over the npn block, so it lies on the PMOS row's level. Returns MOL's tap y."""
    msu1 = mos(cell, "pmos", sizes["startup_pull_up"], MSU1_X, msu1_y)
    to_rail(cell, msu1.strip(0), msu1.top, vcc_bottom)
    # gate tab below the gate's right end (npnG2.d1: 0.9 over the TRANS below), Metal1 down to the npn block's
    # upper ring line (VEE)
    gx = round(msu1.gate(0)[1] - 0.45, 3)
    tab_y = round(msu1.y - 0.46, 3)
    draw.box(cell, "GatPoly", gx - 0.15, tab_y - 0.15, gx + 0.15, msu1.y)
    cont(cell, gx, tab_y)
    draw.box(cell, "Metal1", gx - 0.13, ring_top_y, gx + 0.13, tab_y + 0.13)
    # drain: Metal2 left to V_SU
    su_y = round(msu1.y + msu1.finger / 2, 3)
    strip_tap(cell, msu1.strip(1), su_y)
    path(cell, "Metal2", (msu1.strip(1), su_y), (V_SU, su_y))
    via2(cell, V_SU, su_y)
    path(cell, "Metal3", (V_SU, LAND_Y), (V_SU, su_y))

    mol = mos(cell, "pmos", sizes["ota_load"], MOL_X, round(msu1.top + MOL_GAP, 3), ng=2 * sizes["ota_load"]["ng"])
    if (mol.strip(0), mol.strip(2)) != (V_OM, V_PG):
        raise ValueError(f"MOL drains at {mol.strip(0)}, {mol.strip(2)} um, off V_OM and V_PG")
    om_y = gate_bar(cell, mol, [0, 1], -1, strip_x=(mol.strip(0) - 0.13, mol.gate(1)[1]))
    draw.vwire(cell, "Metal1", mol.strip(0), om_y, mol.y + 0.1, width=0.26)
    to_rail(cell, mol.strip(1), mol.top, vcc_bottom)
    tap_y = round(mol.y + 0.6, 3)
    for x in (V_OM, V_PG):
        strip_tap(cell, x, tap_y, high="Metal3")
    return tap_y


def ota_verticals(cell, top_y, mol_tap_y):
    """ot between the rows, om and pg from the rows up to MOL, a from MSU2's gate up to the upper row's gate
    bar (su comes down with MSU1)."""
    path(cell, "Metal3", (V_OT, ROW1_LANES["ot"]), (V_OT, ROW2_LANES["ot"]))
    path(cell, "Metal3", (V_OM, ROW1_LANES["om"]), (V_OM, mol_tap_y))
    path(cell, "Metal3", (V_PG, LAND_Y), (V_PG, mol_tap_y))
    path(cell, "Metal3", (V_A_OTA, LAND_Y), (V_A_OTA, top_y))
    stack(cell, V_A_OTA, top_y)


# --- the npn block and the PMOS row --------------------------------------------------------------------------

def npn_block(cell, sizes):
    """Two rows QB QB QA QB QB, rings overlapped. Returns the rows and the ring lines (xs, ys)."""
    order = ["b", "b", "a", "b", "b"]
    nx = {"a": sizes["npn_a_nx"], "b": sizes["npn_b_nx"]}
    want = {"a": sizes["npn_a_count"], "b": sizes["npn_b_count"]}
    if {k: 2 * order.count(k) for k in want} != want:
        raise ValueError(f"the npn block holds 2 x {order}, [devices.bias] asks for {want}")
    pitch_y = RING_OUTER[1][3] - RING_OUTER[1][1] - RING_WIDTH
    rows = []
    for r in range(2):
        y = round(NPN_Y + r * pitch_y, 3)
        x_left = NPN_X
        row = []
        for kind in order:
            n = nx[kind]
            x = round(x_left - RING_OUTER[n][0], 3)
            row.append(npn(cell, n, x, y))
            x_left = round(x + RING_OUTER[n][2] - RING_WIDTH, 3)
        rows.append(row)
    half = RING_WIDTH / 2
    xs = [round(NPN_X + half, 3)] + [round(q.ring()[2] - half, 3) for q in rows[0]]
    ys = [round(RING_Y + half, 3)] + [round(row[0].ring()[3] - half, 3) for row in rows]
    tie_ring_lines(cell, xs, ys)
    return rows, xs, ys


def wire_npn_block(cell, rows, xs, ys):
    """Emitters on one Metal2 bar a row, tied to the inner ring lines; every QB a diode on the e lane along
    the middle ring line; QA1 and QA2 diodes stacked up to the a vertical. Returns the a vertical's x and
    its lowest tap."""
    e_y = ys[1]
    for row in rows:
        y = row[0].y
        right = row[-1].x + (row[-1].nx - 1) * EMITTER_PITCH - EMITTER_BAR[0]
        draw.box(cell, "Metal2", row[0].x + EMITTER_BAR[0], y + EMITTER_BAR[1], right, y + EMITTER_BAR[2])
        for x in xs[1:-1]:
            draw.via(cell, "Via1", x, y, rows=3)
    taps = []
    for r, row in enumerate(rows):
        for q in row:
            if q.nx == 1:
                diode(cell, q, +1)
                continue
            diode(cell, q, -1)
            y = q.collector_y if r == 0 else q.base_y
            x = round(q.x + QB_TAP, 3)
            draw.via(cell, "Via1", x, y)
            path(cell, "Metal2", (x, y), (x, e_y))
            taps.append(x)
    path(cell, "Metal2", (xs[0], e_y), (max(taps), e_y))
    qa_low, qa_high = (row[[q.nx for q in row].index(1)] for row in rows)
    a_x = round(qa_low.x + QA_TAP, 3)
    for y in (qa_low.collector_y, qa_high.base_y):
        stack(cell, a_x, y)
    return a_x, qa_low.collector_y


def main_row(cell, sizes, vcc_bottom, y, centre_x):
    """MP4 MP4 MP2 MP4 MP1 MP4 MP4 by drain pairs on one pg strip, centred on centre_x, and MRL, MRO at its
    right end, sources to VCC. Returns the drains of each net, the strips' ys and the PCells."""
    src, rep = sizes["pmos_src"], sizes["pmos_replica_feed"]
    finger = src["w_um"] / src["ng"]
    if rep["w_um"] / rep["ng"] != finger or rep["l_um"] != src["l_um"]:
        raise ValueError("MP1, MP2 and MP4 need one finger to share a row")
    ng = 2 * src["ng"] + rep["ng"]
    pitch = round(src["l_um"] + 0.38, 3)
    x = round(centre_x - 0.15 - ng // 2 * pitch, 3)
    centre = mos(cell, "pmos", src, x, y, ng=ng, finger=finger)
    # drain pairs on the odd diffusions, sources on the even ones
    roles = {1: "c", 3: "c", 5: "b", 7: "c", 9: "a", 11: "c", 13: "c"}
    if 2 * list(roles.values()).count("c") != rep["ng"] or 2 * len(roles) != ng:
        raise ValueError("the PMOS row's drain pairs do not match [devices.bias]")
    pg_y = gate_bar(cell, centre, list(range(ng)), -1,
                    strip_x=(round(centre.gate(0)[0] - 0.5, 3), centre.gate(ng - 1)[1]))
    for i in range(0, ng + 1, 2):
        to_rail(cell, centre.strip(i), centre.top, vcc_bottom)
    drains = {"c": [centre.strip(i) for i, r in roles.items() if r == "c"],
              "a": [centre.strip(i) for i, r in roles.items() if r == "a"][0],
              "b": [centre.strip(i) for i, r in roles.items() if r == "b"][0]}
    return centre, drains, pg_y


def loop_loads(cell, sizes, vcc_bottom, y, right):
    """MRL (diode on ol) and MRO (gate ol, drain VBIAS) ending at `right`, gates on one bar below."""
    out_w = 0.30 + sizes["loop_out"]["l_um"] + 0.38
    load_w = 0.30 + sizes["loop_load"]["l_um"] + 0.38
    loop_out = mos(cell, "pmos", sizes["loop_out"], round(right - out_w, 3), y)
    loop_load = mos(cell, "pmos", sizes["loop_load"], round(loop_out.x - LOOP_OUT_GAP - load_w, 3), y)
    for m in (loop_load, loop_out):
        to_rail(cell, m.strip(0), m.top, vcc_bottom)
    ol_y = gate_bar(cell, loop_load, [0], -1, strip_x=(loop_load.gate(0)[0], loop_out.gate(0)[1]))
    draw.box(cell, "GatPoly", loop_load.gate(0)[0], y - GATE_BAR[1], loop_out.gate(0)[1], y - GATE_BAR[0])
    cont(cell, loop_out.gate_x(0), ol_y)
    draw.vwire(cell, "Metal1", loop_load.strip(1), ol_y, loop_load.y + 0.1, width=0.26)
    return loop_load, loop_out, ol_y


def mp3(cell, sizes, vcc_bottom, x):
    """MP3 (VBIAS feed): sources on the even diffusions to VCC, drains on the odd ones, gates on a pg bar
    below."""
    m = mos(cell, "pmos", sizes["pmos_diode_feed"], x, MP3_Y)
    pg_y = gate_bar(cell, m, list(range(m.ng)), -1)
    for i in range(0, m.ng + 1, 2):
        to_rail(cell, m.strip(i), m.top, vcc_bottom)
    return m, pg_y, [m.strip(i) for i in range(1, m.ng + 1, 2)]


# --- the replica column ------------------------------------------------------------------------------------

def replica_row(cell, sizes, vee_top, vbias_y):
    """MRT, MD, MREF, QR and MLS on the VEE rail. MD and MREF are tail fingers (5 um, l 1 um, fingers
    vertical, gate bar above, sources on the rail); MD is the VBIAS diode."""
    mrt = mos(cell, "nmos", sizes["loop_tail"], REPLICA_X, TAIL_Y)
    md = mos(cell, "nmos", sizes["diode"], round(mrt.right + TAIL_GAP, 3), TAIL_Y)
    mref = mos(cell, "nmos", sizes["replica"], round(md.right + TAIL_GAP, 3), TAIL_Y)
    if md.finger != mref.finger:
        raise ValueError("MD and MREF need one finger width, the tail's")
    qr_ring_x = round(mref.right + TRANS_CLEAR - TRANS_IN, 3)
    qr = npn(cell, sizes["npn_replica_nx"], round(qr_ring_x - RING_OUTER[1][0], 3), NPN_Y)
    mls = mos(cell, "nmos", sizes["level_sink"], round(qr.ring()[2] - TRANS_IN + TRANS_CLEAR, 3), TAIL_Y)
    for m in (mrt, md, mref, mls):
        for i in range(0, m.ng + 1, 2):
            to_rail(cell, m.strip(i), m.y, vee_top)
    ring = qr.ring()
    half = RING_WIDTH / 2
    tie_ring_lines(cell, [ring[0] + half, ring[2] - half], [ring[1] + half, ring[3] - half])

    # MD and MREF: one gate strip, MD's drain up to it (diode) and down onto the VBIAS strip
    strip_x = (md.gate(0)[0], mref.gate(mref.ng - 1)[1])
    gate_y = gate_bar(cell, md, [0], +1, strip_x=strip_x)
    gate_bar(cell, mref, list(range(mref.ng)), +1, strip_x=strip_x)
    draw.vwire(cell, "Metal1", md.strip(1), md.y, gate_y + 0.13, width=0.26)
    strip_tap(cell, md.strip(1), vbias_y)
    via2(cell, md.strip(1), vbias_y)

    # rt: MREF's drain to QR's emitter bar
    strip_tap(cell, mref.strip(1), qr.y, rows=2)
    path(cell, "Metal2", (mref.strip(1), qr.y), (qr.x - 0.7, qr.y))

    # MRT's gate strip reaches V_VBIAS; MLS's gate drops onto the VBIAS strip
    mrt_gate_y = gate_bar(cell, mrt, [0], +1, strip_x=(V_VBIAS - 0.20, mrt.gate(0)[1]))
    mls_gate_y = gate_bar(cell, mls, [0], +1)
    for gx, gy in ((V_VBIAS, mrt_gate_y), (mls.gate_x(0), mls_gate_y)):
        draw.via(cell, "Via1", gx, gy)
        path(cell, "Metal2", (gx, gy), (gx, vbias_y))
        via2(cell, gx, vbias_y)
    via2(cell, V_VBIAS, mrt_gate_y)
    pad(cell, "Metal3", V_VBIAS, mrt_gate_y, horizontal=False)

    # ort tap on MRT's drain
    strip_tap(cell, mrt.strip(1), mrt.top - 0.4)
    return {"mrt": mrt, "md": md, "mref": mref, "qr": qr, "mls": mls, "mrt_gate_y": mrt_gate_y}


def loop_pair(cell, sizes):
    """MRA and MRB as one two-finger PCell turned by 90 degrees: diffusions ol (bottom), ort, VCC (top);
    each gate contacted on a poly pad past the right end. Returns the strip ys, the gate ys and the pad x."""
    size = sizes["loop_in"]
    if size["ng"] != 1:
        raise ValueError("MRA and MRB share one two-finger PCell of single fingers")
    device = kit.nmos(cell.layout(), 2 * size["w_um"], size["l_um"], 2)
    shape = Mos(0.0, 0.0, size["w_um"], size["l_um"], 2)
    check_strips(device, shape)
    right = round(MRA_X + size["w_um"], 3)
    # turned by 90 degrees about the origin and moved: (x, y) -> (right - y, MRA_Y + x)
    place(cell, device, right, MRA_Y, rotation=90)
    strip_ys = [round(MRA_Y + shape.strip(i), 3) for i in range(3)]
    gate_ys = [round(MRA_Y + shape.gate_x(g), 3) for g in range(2)]
    pad_x = round(right + 0.42, 3)
    for g, gy in enumerate(gate_ys):
        y0, y1 = (round(MRA_Y + v, 3) for v in shape.gate(g))
        draw.box(cell, "GatPoly", right, y0, right + MRA_PAD, y1)
        cont(cell, pad_x, gy)
        draw.box(cell, "Metal1", pad_x - 0.16, gy - 0.16, pad_x + 0.16, gy + 0.16)
        draw.via(cell, "Via1", pad_x, gy)
    return {"strip_ys": strip_ys, "gate_ys": gate_ys, "pad_x": pad_x}


def loop_cap(cell, sizes, x, ring_x):
    """MRC: gate c on a bar above; drain and source on VEE through a Metal1 loop under it to the npn block's
    right ring line. Returns the MOS and its gate strip's y."""
    m = mos(cell, "nmos", sizes["loop_cap"], x, MRC_Y)
    gate_y = gate_bar(cell, m, [0], +1)
    loop_y = round(m.y - 0.37, 3)
    draw.box(cell, "Metal1", ring_x, loop_y - 0.13, m.strip(1) + 0.08, loop_y + 0.13)
    for i in range(2):
        draw.vwire(cell, "Metal1", m.strip(i), loop_y, m.y + 0.2, width=0.16)
    return m, gate_y


# --- the cell ---------------------------------------------------------------------------------------------

def nwell_and_tap(cell, sizes, boxes):
    """One NWell (the union of `boxes`) over the OTA column's top, the PMOS row and MP3, tied to VCC by the
    ntap1 strip TAPN under the VCC rail."""
    left = min(b[0] for b in boxes)
    right = max(b[2] for b in boxes)
    room = round(right - left - 2 * NWELL_INSET, 3)
    if abs(sizes["w_um"] - room) > 1e-9:
        raise ValueError(f"ntap1 of [devices.bias] is {sizes['w_um']} um wide; the NWell holds {room} um")
    tap = kit.ntap1(cell.layout(), sizes["w_um"], sizes["l_um"])
    place(cell, tap, left + NWELL_INSET, NTAP_Y)
    for box in boxes:
        draw.box(cell, "NWell", *box)


def level_strips(cell, sizes, x0):
    """RL2 (four strips, rb to cref) and RL1 (three strips, VCC to rb); returns their end heads."""
    groups = [("r_level_low", sizes["r_level_low"], 4, True), ("r_level_high", sizes["r_level_high"], 3, True)]
    strips = strip_array(cell, groups, x0)
    rb_low, cref = join_series(cell, strips["r_level_low"], start_top=False)
    _, rb_high = join_series(cell, strips["r_level_high"], start_top=True)
    draw.box(cell, "Metal1", rb_low[0] - 0.48, rb_low[1] - 0.15, rb_high[0] + 0.48, rb_low[1] + 0.15)
    last = max(s.x + s.w for row in strips.values() for s in row)
    return {"rb": rb_low, "cref": cref, "vcc_strip": strips["r_level_high"][0], "right": last}


def width_for(template, right):
    # the last rppd's pSD (0.18 beyond its body) stays 0.16 inside the box: pSD.b 0.31 across an abutment
    steps = -(-round((right + 0.18 + 0.16) / template.width_pitch, 6) // 1)
    return round(steps * template.width_pitch, 3)


def build(layout):
    data = spec.load()
    sizes = data["devices"]["bias"]
    template = slice_template.load()
    vee_top = template.vee_band()[1]
    vcc_bottom = template.vcc_band()[0]
    vbias_y = template.vbias_y
    if abs(vee_top - RING_Y) > 1e-9:
        raise ValueError(f"the npn rings start at {RING_Y} um, the VEE rail ends at {vee_top} um")
    cell = layout.create_cell(NAME)

    # reference resistors
    ref = strip_array(cell, [("r_a", sizes["r_a"], 5, False), ("r_b", sizes["r_b"], 5, True),
                             ("r_2", sizes["r_2"], 1, False)], R_X)
    _, a_head = join_series(cell, ref["r_a"], start_top=False)
    _, b_head = join_series(cell, ref["r_b"], start_top=False)
    e_head, b2_head = join_series(cell, ref["r_2"], start_top=False)
    for name in ("r_a", "r_b"):
        head_to_rail(cell, ref[name][0], vee_top)

    # npn block and the PMOS row over it
    rows, ring_xs, ring_ys = npn_block(cell, sizes)
    trans_top = rows[1][0].y + RING_OUTER[1][3] - TRANS_IN
    trans_right = rows[0][-1].ring()[2] - TRANS_IN
    nwell_y = round(trans_top + NWELL_TRANS, 3)
    main_y = round(nwell_y + NWELL_ENCLOSURE, 3)
    a_x, a_low_y = wire_npn_block(cell, rows, ring_xs, ring_ys)
    qa_x = rows[0][[q.nx for q in rows[0]].index(1)].x
    centre, drains, pg_y = main_row(cell, sizes, vcc_bottom, main_y, qa_x)
    mp3_x = round(trans_right + NWELL_TRANS + NWELL_ENCLOSURE, 3)
    loop_load, loop_out, ol_y = loop_loads(cell, sizes, vcc_bottom, main_y, round(mp3_x - LOOP_OUT_GAP, 3))
    feed, mp3_pg_y, vbias_drains = mp3(cell, sizes, vcc_bottom, mp3_x)

    # OTA column
    low, high, a_y, b_y, top_y = ota(cell, sizes["ota_in"])
    small_nmos(cell, sizes, vee_top, vbias_y)
    mol_tap_y = ota_top(cell, sizes, vcc_bottom, main_y, ring_ys[-1])
    ota_verticals(cell, top_y, mol_tap_y)

    # replica column
    replica = replica_row(cell, sizes, vee_top, vbias_y)
    pair = loop_pair(cell, sizes)
    mrc_x = round(feed.right + NWELL_ENCLOSURE + NWELL_N_CLEAR, 3)
    mrc, mrc_gate_y = loop_cap(cell, sizes, mrc_x, ring_xs[-1])

    # level resistors
    level_x = round(max(replica["mls"].right, mrc.right) + RL_CLEAR, 3)
    level = level_strips(cell, sizes, level_x)
    head_to_rail(cell, level["vcc_strip"], vcc_bottom)

    nwell_and_tap(cell, sizes["ntap"], [
        (NWELL_X, round(high.top + NWELL_N_CLEAR, 3), NWELL_OTA_RIGHT, NWELL_TOP),
        (NWELL_OTA_RIGHT - 0.30, nwell_y, feed.x, NWELL_TOP),
        (round(feed.x - NWELL_ENCLOSURE, 3), round(feed.y - NWELL_ENCLOSURE, 3),
         round(feed.right + NWELL_ENCLOSURE, 3), NWELL_TOP)])

    width = width_for(template, level["right"])
    frame.frame(cell, template, width)

    # a: RA's far end down to its Metal2 lane, through the OTA (inner bar, V_A_OTA) to the npn block, on
    # Metal3 to QA and up to MP1's drain
    drain_tap_y = round(main_y + DRAIN_TAP, 3)
    stack(cell, *a_head)
    path(cell, "Metal3", a_head, (a_head[0], a_y))
    via2(cell, a_head[0], a_y)
    path(cell, "Metal2", (a_head[0], a_y), (SWITCH_X, a_y))
    draw.via(cell, "Via1", low.gate_x(1), a_y)
    via2(cell, V_A_OTA, a_y)
    via2(cell, SWITCH_X, a_y)
    path(cell, "Metal3", (SWITCH_X, a_y), (a_x, a_y))
    path(cell, "Metal3", (a_x, a_low_y), (a_x, drain_tap_y))
    via2(cell, a_x, drain_tap_y)
    path(cell, "Metal2", (a_x, drain_tap_y), (drains["a"], drain_tap_y))
    strip_tap(cell, drains["a"], drain_tap_y)

    # b: RB's far end and R2's top, down to the b lane, through the OTA (outer bar) and up to MP2's drain
    stack(cell, *b_head)
    draw.via(cell, "Via1", *b2_head)
    path(cell, "Metal2", b_head, (b2_head[0], b_head[1]), b2_head)
    path(cell, "Metal3", b_head, (b_head[0], b_y))
    via2(cell, b_head[0], b_y)
    path(cell, "Metal2", (b_head[0], b_y), (SWITCH_X, b_y))
    draw.via(cell, "Via1", low.gate_x(1), b_y)
    via2(cell, SWITCH_X, b_y)
    path(cell, "Metal3", (SWITCH_X, b_y), (drains["b"], b_y), (drains["b"], drain_tap_y))
    strip_tap(cell, drains["b"], drain_tap_y, high="Metal3")

    # e: R2's lower head along the bottom of the OTA column to the npn block's e lane
    draw.via(cell, "Via1", *e_head)
    path(cell, "Metal2", e_head, (ring_xs[0], e_head[1]), (ring_xs[0], ring_ys[1]))

    # pg: the upper OTA row's pg lane on over the npn block and up onto the PMOS row's gate strip; from its
    # right end over MRL and MRO onto MP3's
    pg_drop_x = round(centre.gate(0)[0] - 0.5 + PG_DROP_DX, 3)
    path(cell, "Metal2", (high.strip(4), ROW2_LANES["pg"]), (pg_drop_x, ROW2_LANES["pg"]), (pg_drop_x, pg_y))
    draw.via(cell, "Via1", pg_drop_x, pg_y)
    pg_lane_y = round(main_y + PG_LANE, 3)
    pg_end_x = round(centre.gate(centre.ng - 1)[1] - 0.2, 3)
    pg_mp3_x = round(feed.x + PG_MP3_DX, 3)
    draw.via(cell, "Via1", pg_end_x, pg_y)
    path(cell, "Metal2", (pg_end_x, pg_y), (pg_end_x, pg_lane_y), (pg_mp3_x, pg_lane_y), (pg_mp3_x, mp3_pg_y))
    draw.via(cell, "Via1", pg_mp3_x, mp3_pg_y)

    # VBIAS: MRO and MP3 drains on a lane, down V_VBIAS onto MRT's gate strip
    vbias_lane_y = round(main_y + VBIAS_LANE, 3)
    vbias_xs = [loop_out.strip(1)] + vbias_drains
    for x in vbias_xs:
        strip_tap(cell, x, vbias_lane_y)
    path(cell, "Metal2", (min(vbias_xs), vbias_lane_y), (max(vbias_xs), vbias_lane_y))
    via2(cell, V_VBIAS, vbias_lane_y)
    path(cell, "Metal3", (V_VBIAS, vbias_lane_y), (V_VBIAS, replica["mrt_gate_y"]))

    # c: MP4 drains on a lane over the row, on to MRC's gate and down to QR's collector and MRA's gate
    qr = replica["qr"]
    c_x = round(qr.x + QR_C_TAP, 3)
    c_lane_y = round(centre.top - C_LANE, 3)
    for x in drains["c"]:
        strip_tap(cell, x, c_lane_y)
    path(cell, "Metal2", (drains["c"][0], c_lane_y), (c_x, c_lane_y))
    mrc_tap_x = round(mrc.x + MRC_GATE_TAP, 3)
    draw.via(cell, "Via1", mrc_tap_x, mrc_gate_y)
    path(cell, "Metal2", (mrc_tap_x, mrc_gate_y), (mrc_tap_x, c_lane_y))
    via2(cell, c_x, c_lane_y)
    path(cell, "Metal3", (c_x, qr.collector_y), (c_x, c_lane_y))
    stack(cell, c_x, qr.collector_y)
    mra_gate_y = pair["gate_ys"][0]
    via2(cell, c_x, mra_gate_y)
    path(cell, "Metal2", (c_x, mra_gate_y), (pair["pad_x"], mra_gate_y))

    # ol: MRL/MRO gate strip down to MRA's drain strip
    ol_strip_y = pair["strip_ys"][0]
    draw.via(cell, "Via1", OL_X, ol_y)
    path(cell, "Metal2", (OL_X, ol_y), (OL_X, ol_strip_y), (MRA_X + OL_TAP_DX, ol_strip_y))
    cross_tap(cell, MRA_X + OL_TAP_DX, ol_strip_y)

    # ort: MRT's drain up to the shared source strip
    mrt = replica["mrt"]
    ort_x = mrt.strip(1)
    path(cell, "Metal2", (ort_x, mrt.top - 0.4), (ort_x, pair["strip_ys"][1]))
    cross_tap(cell, ort_x, pair["strip_ys"][1])

    # VCC: MRB's drain strip up to the rail on Metal3
    vcc_strip_y = pair["strip_ys"][2]
    cross_tap(cell, V_VCC_MRB, vcc_strip_y)
    via2(cell, V_VCC_MRB, vcc_strip_y)
    path(cell, "Metal3", (V_VCC_MRB, vcc_strip_y), (V_VCC_MRB, vcc_bottom + 0.5))

    # rb: QR's base strip, extended right inside the ring, along the bottom to the level resistors
    rb_x = round(qr.x + RB_TAP, 3)
    draw.box(cell, "Metal1", qr.x + 0.9, qr.base_y - 0.12, rb_x + 0.15, qr.base_y + 0.12)
    draw.via(cell, "Via1", rb_x, qr.base_y)
    path(cell, "Metal2", (rb_x, qr.base_y), (rb_x, RB_LANE_Y), (level["rb"][0], RB_LANE_Y))
    draw.via(cell, "Via1", level["rb"][0], RB_LANE_Y)

    # cref: MLS's drain to RL2's lower end in Metal1, and up to MRB's gate pad
    mls = replica["mls"]
    cref = level["cref"]
    draw.box(cell, "Metal1", mls.strip(1) - 0.08, cref[1] - 0.15, cref[0], cref[1] + 0.15)
    draw.box(cell, "Metal1", mls.strip(1) - 0.13, CREF_TAP_Y - 0.2, mls.strip(1) + 0.13, CREF_TAP_Y + 0.2)
    draw.via(cell, "Via1", mls.strip(1), CREF_TAP_Y)
    path(cell, "Metal2", (mls.strip(1), CREF_TAP_Y), (CREF_X, CREF_TAP_Y), (CREF_X, pair["gate_ys"][1]),
         (pair["pad_x"], pair["gate_ys"][1]))
    return cell
