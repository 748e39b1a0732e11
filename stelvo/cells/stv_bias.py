"""stv_bias: VBIAS for every tail (docs/stv_bias.md). Sizes from spec [devices.bias].

Placement (x to the right, y up), left part:
- NMOS row on the VEE rail, Activ at y = 2.40 like the tails: MREF (one tail finger, source on the VEE rail),
  MOT, the OTA pair MOA/MOB as one four-finger device A B B A (common centroid), MSU2, MSU3.
- npn row: QA (Nx = 1) and QB (Nx = 8) side by side, substrate rings overlapped and tied to VEE.
- PMOS rows in one NWell tied to VCC by an ntap1 strip under the VCC rail: MSU1 (l = 20 um) lying along the
  bottom of the well, its gate tied to the npn ring; above it MOL1/MOL2 as one two-finger device on a shared
  source and MP1/MP2/MP3 as one nine-finger row on pg, MP3 MP3 MP3 MP1 MP1 MP2 MP2 MP3 MP3: MP1 and MP2
  side by side about the row's centre, MP3 around them.
Right part: the three rppd as vertical strips joined head to head by Metal1: R2, RB1..RB5, RA5..RA1, so that
RB and RA stand side by side in the same direction with their top ends b and a next to each other.
Metal2 runs horizontally, Metal3 vertically (never in the VBIAS keep-out band); Metal4 holds only rail pads.
"""
import dataclasses

import klayout.db as db

from stelvo import spec, template as slice_template
from stelvo.layout import draw, frame, kit

NAME = "stv_bias"

# Strips per resistor; each strip is l / count long. Five fit the slice height; R2 is one strip.
STRIPS = {"r_a": 5, "r_b": 5, "r_2": 1}

# --- floor plan (um); the comments give the rule each number keeps ---------------------------------------
NMOS_Y = 2.40            # bottom of every NMOS Activ, as the tails in core.py
MREF_X = 1.80
MOT_X = 4.40
OTA_X = 7.00
MSU2_X = 18.00
MSU3_X = 21.40
NPN_Y = 11.60            # centre of the npn row; its TRANS stays 1.21 um (npnG2.d) above the NMOS Activ
QA_X = 3.56              # ring pSD 0.21 inside the box, as in core.py
RING_OUTER = {1: (-3.15, -3.13, 3.15, 3.58), 8: (-3.15, -3.13, 16.10, 3.58)}
RING_WIDTH = 0.50
NWELL_Y = 15.70          # npnG2.d: 1.22 above the TRANS (1.21)
NWELL_X = (0.60, 22.05)
MSU1_X = 1.00
MSU1_Y = 16.02           # NW.c: 0.32 inside the NWell
MSU1_GATE_X = 10.00      # MSU1's gate contact, below its Activ, dropped onto the npn ring's top line
PMOS_Y = 17.45           # bottom of the MOL and MP Activ: pSD.b 0.33 over MSU1's pSD; gate bars below
MOL_X = 2.00
MP_X = 5.80
NTAP_Y = 24.90           # ntap1 Activ, 1 um tall, under the VCC rail
NTAP_INSET = 0.40        # ntap1 Activ inside the NWell at each end
R_X = 26.42              # left side of the first rppd body; its EXTBlock 0.56 from QB's pSD
R_PITCH = 1.20           # strips of one resistor: Metal1 heads 0.24 apart, SalBlocks overlap and merge
R_PITCH_APART = 1.40     # between two resistors (strips of unequal length): Sal.d 0.20 to the other's head
R_Y = 2.70               # bottom of every rppd body; a VEE head reaches down to the rail
GATE_BAR = (0.10, 0.52)  # GatPoly bar beyond the Activ edge (from the edge)
GATE_STRIP = (0.20, 0.46)
SECOND_BAR = (0.72, 1.14)  # the OTA's A gates: a second bar beyond the B bar (Gat.b 0.18)
SECOND_STRIP = (0.80, 1.06)
CONT = 0.16
HEAD_Y = 0.28            # rppd head centre beyond the body end
EXTBLOCK = (111, 0)      # the kit's EXTBlock layer (not in stelvo.template.LAYERS)

# Metal3 verticals (x) and Metal2 lanes (y)
V_OM = 2.15
V_VBIAS = 3.33
V_A = 7.60
V_B = 13.60
V_PG = 17.70
V_SU = 21.53
X_E = 25.95
LANE_OT = 2.90
LANE_A_LOW = 4.30
LANE_OM = 4.90
LANE_PG = 5.90
LANE_B = 22.40
LANE_A = 23.00
VIA_LOW = 17.90          # Via1 on the MP3 drains and the VBIAS lane joining them
VIA_HIGH = 20.90         # Via1 on the MP1, MP2 drains
MREF_LAND = 6.50         # Via2 of the VBIAS vertical on MREF's drain, above the om lane
LAND_Y = 4.40            # lowest Via2 of a vertical: Metal3 ends above the keep-out band (y 4.00)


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

    @property
    def top(self):
        return round(self.y + self.finger, 3)


def place(cell, device, x, y):
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(draw.snap(x), draw.snap(y))))


def mos(cell, kind, sizes, x, y, ng=None):
    """A kit nmos or pmos of `sizes` (w, l, ng), or of ng fingers of sizes' finger width when ng is given."""
    ng = ng or sizes["ng"]
    finger = sizes["w_um"] / sizes["ng"]
    w = round(finger * ng, 3)
    maker = kit.nmos if kind == "nmos" else kit.pmos
    device = maker(cell.layout(), w, sizes["l_um"], ng)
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


# --- MOS wiring helpers -------------------------------------------------------------------------------------

def widen(cell, m, i):
    """The Metal1 strip over diffusion i widened to 0.26 um so a Via1 fits (V1.c)."""
    draw.vwire(cell, "Metal1", m.strip(i), m.y, m.top, width=0.26)


def via1_on(cell, m, i, y, rows=1):
    widen(cell, m, i)
    draw.via(cell, "Via1", m.strip(i), y, rows=rows)
    if rows > 1:
        half = (rows - 1) * (draw.VIA_SIZE + draw.VIA_SPACE) / 2
        vertical(cell, "Metal2", m.strip(i), y - half, y + half)


def to_rail(cell, m, i, rail_y, up=False):
    """Metal1 from diffusion i's strip to a rail edge (VEE below, VCC above)."""
    if up:
        draw.vwire(cell, "Metal1", m.strip(i), m.top - 0.2, rail_y + 0.1, width=0.16)
    else:
        draw.vwire(cell, "Metal1", m.strip(i), rail_y - 0.1, m.y + 0.2, width=0.16)


def gate_bar(cell, m, gates, side, bar=GATE_BAR, strip=GATE_STRIP, cont_xs=None, strip_x=None):
    """A GatPoly bar joining `gates` beyond the Activ (side +1 above, -1 below), Cont on it and a Metal1
    strip over the Cont. Returns the strip's centre y."""
    x0 = m.gate(gates[0])[0]
    x1 = m.gate(gates[-1])[1]
    edge = m.top if side > 0 else m.y
    draw.box(cell, "GatPoly", x0, edge + side * bar[0], x1, edge + side * bar[1])
    cont_y = edge + side * (bar[0] + bar[1]) / 2
    if cont_xs is None:
        cont_xs = [sum(m.gate(g)) / 2 for g in gates]
    for x in cont_xs:
        draw.box(cell, "Cont", x - CONT / 2, cont_y - CONT / 2, x + CONT / 2, cont_y + CONT / 2)
    sx0, sx1 = strip_x or (x0, x1)
    draw.box(cell, "Metal1", sx0, edge + side * strip[0], sx1, edge + side * strip[1])
    return round(edge + side * (strip[0] + strip[1]) / 2, 3)


def stack(cell, x, y, vias=("Via1", "Via2")):
    """Vias stacked at (x, y) with the Metal2 pad between them."""
    for name in vias:
        draw.via(cell, name, x, y)
    draw.pad(cell, "Metal2", x, y, horizontal=False)


def vertical(cell, name, x, y0, y1, width=draw.WIRE_WIDTH):
    """A wire between two via centres, with endcaps."""
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    a, b = sorted((y0, y1))
    draw.vwire(cell, name, x, a - reach, b + reach, width=width)


def horizontal(cell, name, x0, x1, y, width=draw.WIRE_WIDTH):
    reach = draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    a, b = sorted((x0, x1))
    draw.hwire(cell, name, a - reach, b + reach, y, width=width)


# --- NMOS row -----------------------------------------------------------------------------------------------

def nmos_row(cell, sizes, vee_top, vbias_y):
    """MREF, MOT, MOA/MOB, MSU2, MSU3 with their local wiring; returns the Mos records and the y of the
    gate strips that the routes land on."""
    mref = mos(cell, "nmos", sizes["replica"], MREF_X, NMOS_Y)
    mot = mos(cell, "nmos", sizes["ota_tail"], MOT_X, NMOS_Y)
    ota = mos(cell, "nmos", sizes["ota_in"], OTA_X, NMOS_Y, ng=2 * sizes["ota_in"]["ng"])
    msu2 = mos(cell, "nmos", sizes["startup_sense"], MSU2_X, NMOS_Y)
    msu3 = mos(cell, "nmos", sizes["startup_kick"], MSU3_X, NMOS_Y)
    for m in (mref, mot, msu2, msu3):
        to_rail(cell, m, 0, vee_top)

    # MREF: gate bar above, joined to the drain in Metal1 (diode); the drain to the VBIAS strip.
    gate_bar(cell, mref, [0], +1, strip_x=(mref.gate(0)[0], mref.strip(1) + 0.13))
    draw.vwire(cell, "Metal1", mref.strip(1), mref.y, mref.top + GATE_STRIP[1], width=0.26)
    via1_on(cell, mref, 1, vbias_y)
    stack(cell, mref.strip(1), vbias_y, vias=("Via2",))
    draw.via(cell, "Via1", mref.strip(1), MREF_LAND, rows=2)
    stack(cell, mref.strip(1), MREF_LAND, vias=("Via2",))

    # MOT: gate (VBIAS) to the strip, drain (ot) on the ot lane.
    y = gate_bar(cell, mot, [0], +1)
    gx = sum(mot.gate(0)) / 2
    draw.via(cell, "Via1", gx, y)
    draw.vwire(cell, "Metal2", gx, vbias_y - 0.145, y + 0.145, width=0.20)
    draw.via(cell, "Via2", gx, vbias_y)
    via1_on(cell, mot, 1, LANE_OT)

    # MOA/MOB: diffusions pg ot om ot pg, gates A B B A. B bar first, A bar beyond it.
    for i in (1, 3):
        via1_on(cell, ota, i, LANE_OT)
    horizontal(cell, "Metal2", mot.strip(1), ota.strip(3), LANE_OT)
    for i in (0, 4):
        via1_on(cell, ota, i, LANE_PG)
    via1_on(cell, ota, 2, LANE_OM)
    b_y = gate_bar(cell, ota, [1, 2], +1, cont_xs=[V_B], strip_x=(V_B - 0.30, V_B + 0.30))
    for g in (0, 3):
        x0, x1 = ota.gate(g)
        draw.box(cell, "GatPoly", x0, ota.top, x1, ota.top + SECOND_BAR[1])
    a_y = gate_bar(cell, ota, [0, 3], +1, bar=SECOND_BAR, strip=SECOND_STRIP, cont_xs=[V_A],
                   strip_x=(V_A - 0.30, V_A + 0.30))

    # MSU2 (gate a, drain su) and MSU3 (gate su, drain pg): su joined in Metal1 above the Activ.
    g2 = sum(msu2.gate(0)) / 2
    su_y = gate_bar(cell, msu2, [0], +1, strip_x=(g2 - 0.75, g2 + 0.75))
    gate_bar(cell, msu3, [0], +1)
    widen(cell, msu2, 1)
    draw.vwire(cell, "Metal1", msu2.strip(1), msu2.top - 0.1, su_y + 0.13, width=0.26)
    draw.box(cell, "Metal1", msu2.strip(1) - 0.13, su_y - 0.13, msu3.gate(0)[1], su_y + 0.13)
    via1_on(cell, msu3, 1, LANE_OT)
    return {"mref": mref, "mot": mot, "ota": ota, "msu2": msu2, "msu3": msu3,
            "a_y": a_y, "b_y": b_y, "su_y": su_y, "g2": g2}


# --- npn row ------------------------------------------------------------------------------------------------

def npn_row(cell, sizes, vee_top):
    """QA and QB with overlapped rings tied to VEE; each a diode (base and collector joined in Metal1);
    both emitters on one Metal2 bar to the shared ring line. Returns (QA x, QB x, ring line xs, ys)."""
    layout = cell.layout()
    nx_a, nx_b = sizes["npn_a_nx"], sizes["npn_b_nx"]
    qa = kit.npn13g2(layout, nx_a)
    qb = kit.npn13g2(layout, nx_b)
    for device, nx in ((qa, nx_a), (qb, nx_b)):
        ring_check(device, nx)
    ra, rb = RING_OUTER[nx_a], RING_OUTER[nx_b]
    qb_x = round(QA_X + ra[2] - RING_WIDTH - rb[0], 3)
    place(cell, qa, QA_X, NPN_Y)
    place(cell, qb, qb_x, NPN_Y)
    half = RING_WIDTH / 2
    xs = [QA_X + ra[0] + half, QA_X + ra[2] - half, qb_x + rb[2] - half]
    ys = [NPN_Y + ra[1] + half, NPN_Y + ra[3] - half]
    tie_rings(cell, [round(x, 3) for x in xs], [round(y, 3) for y in ys], vee_top)
    # Diodes: a Metal1 jumper from the base strip (y -1.26..-1.02) to the collector strip (1.02..).
    draw.box(cell, "Metal1", QA_X + 0.70, NPN_Y - 1.26, QA_X + 1.25, NPN_Y + 1.25)
    draw.box(cell, "Metal1", qb_x - 1.25, NPN_Y - 1.26, qb_x - 0.70, NPN_Y + 1.25)
    # Emitters: Metal2 from QA's emitter bar to QB's, Via1 onto the shared ring line.
    draw.box(cell, "Metal2", QA_X + 0.80, NPN_Y - 0.36, qb_x - 0.80, NPN_Y + 0.36)
    draw.via(cell, "Via1", xs[1], NPN_Y, rows=2)
    return QA_X, qb_x, xs, ys


def ring_check(device, nx):
    layout = device.layout()
    bbox = db.Region(device.begin_shapes_rec(draw.layer(layout, "Activ"))).bbox().to_dtype(layout.dbu)
    seen = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    if any(abs(a - b) > 1e-6 for a, b in zip(seen, RING_OUTER[nx])):
        raise kit.KitError(f"npn13G2 Nx={nx} ring Activ is {seen}, the layout expects {RING_OUTER[nx]}")


def tie_rings(cell, xs, ys, vee_top):
    """Cont and Metal1 along every ring line; the outer vertical lines down to the VEE rail in Metal1."""
    half = RING_WIDTH / 2
    step = 0.50

    def conts(points):
        for x, y in points:
            x, y = draw.snap(x), draw.snap(y)
            draw.box(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    for y in ys:
        draw.box(cell, "Metal1", xs[0] - half, y - half, xs[-1] + half, y + half)
        count = int((xs[-1] - xs[0]) / step + 1e-9)
        conts((xs[0] + (xs[-1] - xs[0]) * i / count, y) for i in range(count + 1))
    for x in xs:
        draw.box(cell, "Metal1", x - half, ys[0] - half, x + half, ys[-1] + half)
        count = int((ys[-1] - ys[0]) / step + 1e-9)
        conts((x, ys[0] + (ys[-1] - ys[0]) * i / count) for i in range(1, count))
    for x in (xs[0], xs[-1]):
        draw.box(cell, "Metal1", x - half, vee_top - 0.1, x + half, ys[0])


# --- PMOS rows ----------------------------------------------------------------------------------------------

def nwell(cell, size):
    """One NWell over the PMOS rows and the VCC band, tied by the ntap1 strip under the VCC rail."""
    room = round(NWELL_X[1] - NWELL_X[0] - 2 * NTAP_INSET, 3)
    if abs(size["w_um"] - room) > 1e-9:
        raise ValueError(f"ntap1 of [devices.bias] is {size['w_um']} um wide; the NWell holds {room} um")
    tap = kit.ntap1(cell.layout(), size["w_um"], size["l_um"])
    place(cell, tap, NWELL_X[0] + NTAP_INSET, NTAP_Y)
    draw.box(cell, "NWell", NWELL_X[0], NWELL_Y, NWELL_X[1], NTAP_Y + size["l_um"] + 0.24)


def pmos_rows(cell, sizes, vcc_bottom, ring_top_y):
    """MSU1, MOL1/MOL2 and the MP row with their local wiring; returns the Mos records, the y of the pg
    strip and the role of each MP drain."""
    msu1 = mos(cell, "pmos", sizes["startup_pull_up"], MSU1_X, MSU1_Y)
    mol = mos(cell, "pmos", sizes["ota_load"], MOL_X, PMOS_Y, ng=2 * sizes["ota_load"]["ng"])
    mp_fingers = (2 * sizes["pmos_src"]["ng"] + sizes["pmos_out"]["ng"])
    if sizes["pmos_src"]["w_um"] / sizes["pmos_src"]["ng"] != sizes["pmos_out"]["w_um"] / sizes["pmos_out"]["ng"]:
        raise ValueError("MP1, MP2 and MP3 need one finger width to share a row")
    mp = mos(cell, "pmos", sizes["pmos_src"], MP_X, PMOS_Y, ng=mp_fingers)

    # MSU1: source to VCC up the left edge, gate to the ring (VEE) below, drain to the su vertical.
    draw.vwire(cell, "Metal1", msu1.strip(0), msu1.y + 0.1, vcc_bottom + 0.1, width=0.16)
    gx = MSU1_GATE_X
    cont_y = msu1.y - 0.29
    draw.box(cell, "GatPoly", gx - 0.15, cont_y - 0.15, gx + 0.15, msu1.y)
    draw.box(cell, "Cont", gx - CONT / 2, cont_y - CONT / 2, gx + CONT / 2, cont_y + CONT / 2)
    draw.box(cell, "Metal1", gx - 0.13, ring_top_y - 0.1, gx + 0.13, cont_y + 0.13)
    via1_on(cell, msu1, 1, msu1.y + msu1.finger / 2)
    draw.via(cell, "Via2", msu1.strip(1), msu1.y + msu1.finger / 2)
    draw.pad(cell, "Metal2", msu1.strip(1), msu1.y + msu1.finger / 2, horizontal=False)

    # MOL1/MOL2: diffusions om VCC pg, both gates om; MOL1 a diode.
    to_rail(cell, mol, 1, vcc_bottom, up=True)
    om_y = gate_bar(cell, mol, [0, 1], -1, cont_xs=[sum(mol.gate(0)) / 2],
                    strip_x=(mol.strip(0) - 0.13, sum(mol.gate(0)) / 2 + 0.45))
    widen(cell, mol, 0)
    draw.vwire(cell, "Metal1", mol.strip(0), om_y, mol.y + 0.1, width=0.26)
    widen(cell, mol, 2)

    # MP row: drains on even diffusions (MP3 MP3 MP1 MP2 MP3), sources on odd ones to VCC; gates pg below.
    pg_y = gate_bar(cell, mp, list(range(mp.ng)), -1,
                    strip_x=(mol.strip(2) - 0.13, mp.gate(mp.ng - 1)[1]))
    draw.vwire(cell, "Metal1", mol.strip(2), pg_y - 0.13, mol.y + 0.1, width=0.26)
    for i in range(1, mp.ng + 1, 2):
        to_rail(cell, mp, i, vcc_bottom, up=True)
    roles = {0: "vbias", 2: "vbias", 4: "a", 6: "b", 8: "vbias"}
    for i, role in roles.items():
        via1_on(cell, mp, i, VIA_LOW if role == "vbias" else VIA_HIGH, rows=2)
    return {"msu1": msu1, "mol": mol, "mp": mp, "pg_y": pg_y, "roles": roles}


# --- resistors ----------------------------------------------------------------------------------------------

def resistor_strips(cell, data):
    """Each rppd as STRIPS[name] vertical strips of one length, placed R2, RB1..RB5, RA5..RA1 from left to
    right. Returns {name: [(x of body, length, w)]}, strip 1 first."""
    layout = cell.layout()
    order = [("r_2", 0)] + [("r_b", i) for i in range(STRIPS["r_b"])] + \
        [("r_a", i) for i in reversed(range(STRIPS["r_a"]))]
    strips = {name: [None] * STRIPS[name] for name in STRIPS}
    x = R_X
    for k, (name, i) in enumerate(order):
        sizes = data[name]
        length = round(sizes["l_um"] / STRIPS[name], 3)
        if k:
            x = round(x + (R_PITCH if name == order[k - 1][0] else R_PITCH_APART), 3)
        place(cell, kit.rppd(layout, sizes["w_um"], length), x, R_Y)
        strips[name][i] = (x, length, sizes["w_um"])
    # One pSD and one EXTBlock over the whole array, so that the neighbours' layers merge (pSD.b, EXTB.b):
    # the PCell draws pSD 0.18 and EXTBlock 0.20 beyond the body, 0.61 beyond its ends.
    last = x + data["r_a"]["w_um"]
    top = R_Y + max(round(data[n]["l_um"] / STRIPS[n], 3) for n in STRIPS) + 0.61
    draw.box(cell, "pSD", R_X - 0.18, R_Y - 0.61, last + 0.18, top)
    extblock = cell.layout().layer(*EXTBLOCK)
    cell.shapes(extblock).insert(db.DBox(draw.snap(R_X - 0.20), draw.snap(R_Y - 0.61), draw.snap(last + 0.20),
                                         draw.snap(top)))
    return strips


def head(strip, top):
    """Centre of a strip's Metal1 head."""
    x, length, w = strip
    y = R_Y + length + HEAD_Y if top else R_Y - HEAD_Y
    return round(x + w / 2, 3), round(y, 3)


def head_box(cell, strip, top, x_to=None):
    """Metal1 over a head, stretched to x_to's head when given (a series join)."""
    x, length, w = strip
    _, y = head(strip, top)
    x0, x1 = x + 0.02, x + w - 0.02
    if x_to is not None:
        x0, x1 = min(x0, x_to[0] + 0.02), max(x1, x_to[0] + x_to[2] - 0.02)
    draw.box(cell, "Metal1", x0, y - 0.15, x1, y + 0.15)


def join_series(cell, strips, vee_top):
    """Strip 0's bottom on VEE; then top-top, bottom-bottom joins; the last strip's top is the far end."""
    x, length, w = strips[0]
    _, y = head(strips[0], False)
    draw.box(cell, "Metal1", x + 0.02, vee_top - 0.1, x + w - 0.02, y + 0.15)
    for i in range(len(strips) - 1):
        top = i % 2 == 0
        a, b = strips[i], strips[i + 1]
        if a[1] != b[1]:
            raise ValueError("strips of one resistor share one length")
        head_box(cell, a, top, x_to=b)


# --- routing ------------------------------------------------------------------------------------------------

def route(cell, nmos, pmos, npn, strips):
    qa_x, qb_x = npn[:2]
    mp, mol, msu1 = pmos["mp"], pmos["mol"], pmos["msu1"]

    # VBIAS: MP3 drains on a Metal2 lane, a vertical down to MREF's drain.
    vb = [mp.strip(i) for i, role in pmos["roles"].items() if role == "vbias"]
    horizontal(cell, "Metal2", V_VBIAS, max(vb), VIA_LOW)
    stack(cell, V_VBIAS, VIA_LOW, vias=("Via2",))
    vertical(cell, "Metal3", V_VBIAS, MREF_LAND, VIA_LOW)

    # om: MOL1's drain down to the OTA's middle drain.
    om_top = mol.y + mol.finger - 0.40
    stack(cell, V_OM, om_top)
    draw.via(cell, "Via1", mol.strip(0), om_top)
    vertical(cell, "Metal3", V_OM, LANE_OM, om_top)
    stack(cell, V_OM, LANE_OM, vias=("Via2",))
    horizontal(cell, "Metal2", V_OM, nmos["ota"].strip(2), LANE_OM)

    # pg: OTA drains and MSU3's drain on the pg lane, up to the MP gate strip (MOL2's drain is on it).
    msu3 = nmos["msu3"]
    horizontal(cell, "Metal2", nmos["ota"].strip(0), msu3.strip(1), LANE_PG)
    vertical(cell, "Metal2", msu3.strip(1), LANE_OT, LANE_PG)
    draw.via(cell, "Via2", V_PG, LANE_PG)
    stack(cell, V_PG, pmos["pg_y"])
    vertical(cell, "Metal3", V_PG, LANE_PG, pmos["pg_y"])

    # su: MSU1's drain down to MSU2's drain and MSU3's gate.
    su_top = msu1.y + msu1.finger / 2
    vertical(cell, "Metal3", V_SU, LAND_Y, su_top)
    stack(cell, V_SU, LAND_Y, vias=("Via2",))
    draw.via(cell, "Via1", V_SU, nmos["su_y"])
    vertical(cell, "Metal2", V_SU, nmos["su_y"], LAND_Y)

    # a: MP1's drain and RA's far end on the upper lane; down to QA, MOA's gates and MSU2's gate.
    a_drain = [mp.strip(i) for i, role in pmos["roles"].items() if role == "a"][0]
    ra_end = head(strips["r_a"][-1], True)
    horizontal(cell, "Metal2", V_A, ra_end[0], LANE_A)
    vertical(cell, "Metal2", a_drain, VIA_HIGH, LANE_A)
    vertical(cell, "Metal2", ra_end[0], ra_end[1], LANE_A)
    draw.via(cell, "Via1", *ra_end)
    draw.via(cell, "Via2", V_A, LANE_A)
    vertical(cell, "Metal3", V_A, LANE_A_LOW, LANE_A)
    stack(cell, V_A, nmos["a_y"])
    qa_tap = (round(qa_x + 0.975, 3), round(NPN_Y + 1.13, 3))
    draw.via(cell, "Via1", *qa_tap)
    horizontal(cell, "Metal2", qa_tap[0], V_A, qa_tap[1])
    draw.via(cell, "Via2", V_A, qa_tap[1])
    draw.via(cell, "Via2", V_A, LANE_A_LOW)
    horizontal(cell, "Metal2", V_A, nmos["g2"], LANE_A_LOW)
    draw.via(cell, "Via1", nmos["g2"], nmos["su_y"])
    vertical(cell, "Metal2", nmos["g2"], nmos["su_y"], LANE_A_LOW)

    # b: MP2's drain, RB's far end and R2's top on the lower lane; down to MOB's gates.
    b_drain = [mp.strip(i) for i, role in pmos["roles"].items() if role == "b"][0]
    rb_end = head(strips["r_b"][-1], True)
    r2_top = head(strips["r_2"][0], True)
    horizontal(cell, "Metal2", V_B, rb_end[0], LANE_B)
    vertical(cell, "Metal2", b_drain, VIA_HIGH, LANE_B)
    for end in (rb_end, r2_top):
        vertical(cell, "Metal2", end[0], end[1], LANE_B)
        draw.via(cell, "Via1", *end)
    draw.via(cell, "Via2", V_B, LANE_B)
    vertical(cell, "Metal3", V_B, nmos["b_y"], LANE_B)
    stack(cell, V_B, nmos["b_y"])

    # e: QB's base (a diode with its collector) to R2's bottom, all in Metal2 down the gap.
    r2_bottom = head(strips["r_2"][0], False)
    e_tap = (round(qb_x + 13.55, 3), round(NPN_Y - 1.14, 3))
    draw.via(cell, "Via1", *e_tap)
    horizontal(cell, "Metal2", e_tap[0], X_E, e_tap[1], width=draw.PAD_WIDTH)
    vertical(cell, "Metal2", X_E, r2_bottom[1], e_tap[1])
    horizontal(cell, "Metal2", X_E, r2_bottom[0], r2_bottom[1])
    draw.via(cell, "Via1", *r2_bottom)


# --- the cell -----------------------------------------------------------------------------------------------

def width_for(template, data):
    count = sum(STRIPS.values())
    gaps_apart = len(STRIPS) - 1
    span = (count - 1 - gaps_apart) * R_PITCH + gaps_apart * R_PITCH_APART
    # the last rppd's pSD (0.18 beyond its body) stays 0.16 inside the box: pSD.b 0.31 across an abutment
    right = R_X + span + data["r_a"]["w_um"] + 0.18 + 0.16
    steps = -(-round(right / template.width_pitch, 6) // 1)
    return round(steps * template.width_pitch, 3)


def build(layout):
    data = spec.load()
    sizes = data["devices"]["bias"]
    template = slice_template.load()
    cell = layout.create_cell(NAME)
    width = width_for(template, sizes)
    frame.frame(cell, template, width)
    vee_top = template.vee_band()[1]
    vcc_bottom = template.vcc_band()[0]
    nmos = nmos_row(cell, sizes, vee_top, template.vbias_y)
    npn = npn_row(cell, sizes, vee_top)
    nwell(cell, sizes["ntap"])
    pmos = pmos_rows(cell, sizes, vcc_bottom, npn[3][1])
    strips = resistor_strips(cell, sizes)
    for name in ("r_a", "r_b"):
        join_series(cell, strips[name], vee_top)
    route(cell, nmos, pmos, npn, strips)
    return cell
