# stv_bias

VBIAS for every tail. Schematic xschem/stv_bias.sch, symbol xschem/stv_bias.sym, ports VCC VEE VBIAS
(VCC, VEE inout; VBIAS out). Sizes in spec/electrical.toml, [devices.bias]; the cell in [cells.stv_bias].
The sections up to "Decks" are schematic level (build/netlist/stv_bias.spice), ngspice 45, one thread; the
section "Extracted" is from the drawn layout (stelvo/cells/stv_bias.py) as `signoff extract` writes it. Every
figure names the deck that made it; "this design" is the schematic and layout of commit f5b1d4f, which brought
the replica loop, and "the first design" is that of 1c1c792.

## The circuit in words

A Banba-style reference sets a current whose product with an rppd is flat in temperature and in the rppd
sheet. A PMOS mirror copies it into a replica of a tail that sits at a settled tail node's drain voltage, and a
loop sets VBIAS so that the replica carries exactly that current. Every tail on VBIAS then carries the same
current per finger at the same drain voltage, whatever the supply.

Reference core:
- MP1, MP2 (sg13_lv_pmos, w = 16 um, l = 2 um, ng = 2) are equal sources from VCC into node a and node b; their
  gates are the line pg.
- Node a: QA1, QA2 (npn13G2, Nx = 1, diodes) parallel to RA (rppd, w = 1.0 um, l = 105.0 um) to VEE.
- Node b: R2 (rppd, l = 20.8 um) into QB1..QB8 (npn13G2, Nx = 4, diodes, node e), parallel to RB (rppd,
  l = 101.8 um) to VEE. The emitter area ratio is 32 / 2 = 16.
- The OTA forces a = b: MOB (input b) and MOA (input a), sg13_lv_nmos w = 16 um, l = 4 um, ng = 4; PMOS mirror
  load MOL1 (diode, node om) and MOL2 (w = 4 um, l = 2 um); tail MOT (w = 1 um, l = 1 um, gate VBIAS, node ot).
  Its output is pg: when b rises above a, pg rises and MP1, MP2 give less current.
- Start-up: MSU1 (sg13_lv_pmos w = 0.5 um, l = 20 um, gate on VEE) pulls node su up; MSU2 (w = 1 um, l = 2 um,
  gate on a) pulls it down once node a is up; while su is high MSU3 (w = 1 um, l = 1 um) pulls pg to VEE and
  every PMOS source turns on.
- RB is 3 % shorter than RA. At low current the diodes carry nothing and a = I * RA, b = I * RB, so b stays
  below a: the OTA then always raises the current, whatever its offset within +-5 mV.

Replica and VBIAS:
- MP4 (w = 80 um, l = 2 um, ng = 10: 5 x MP1) feeds node c, the collector of QR (npn13G2, Nx = 1). QR's base rb
  sits RL1's drop below VCC (rppd, l = 31.8 um, carrying MLS's current), and its emitter rt is the drain of
  MREF (w = 10 um, l = 1 um, ng = 2: two fingers of a tail, gate VBIAS). So MREF sees the drain voltage of a
  conducting tail, VCC - 0.20 V - VBE, within 14 to 22 mV (rb is 0.20 to 0.21 V below VCC, and QR carries half a
  tail's current, so its VBE is about 18 mV less; tt, 27 C, 1.35 to 1.65 V).
- MP3 (w = 36 um, l = 2 um, ng = 4) feeds MD, a diode-connected tail finger (w = 5 um, l = 1 um): VBIAS. MP3
  alone gives MD about 90 % of what it needs.
- The loop amplifier adds the rest. MRA (gate c) and MRB (gate cref) are an sg13_lv_nmos pair (w = 16 um,
  l = 1 um) on the tail MRT (w = 2.5 um, gate VBIAS); MRA's drain is the diode MRL, which MRO (w = 4 um)
  mirrors into VBIAS. cref sits RL2's drop (l = 53.4 um) below rb, 0.53 to 0.56 V below VCC. When MREF carries less
  than MP4 gives, c rises, MRA takes more of the tail, MRO adds current into MD and VBIAS rises until MREF takes
  MP4's current. MRC (sg13_lv_nmos w = 10 um, l = 10 um, gate on c) is the loop's dominant pole.
- The loop only has to correct MD's drain voltage (its VGS, 0.59 V) against the tail node's (0.25 to 0.71 V)
  and the mismatch of MD against MREF, a few percent of MD's current.

Device count: 9 sg13_lv_pmos, 12 sg13_lv_nmos, 11 npn13G2 (two Nx = 1 in QA, eight Nx = 4 in QB, one Nx = 1
in QR), 5 rppd, 1 ntap1. 38 devices. stv_bias draws 476 to 490 uA at tt (the first design drew 206 uA).

## Hand calculation of I_T * R_L

With a = b and equal MP1, MP2 currents I:

    I = VBE(QA)/RA + dVBE/R2,   dVBE = VBE(QA) - VBE(QB) ~ VT ln(16 I_QA/I_QB)

    I * RA = VBE(QA) + (RA/R2) dVBE

RA/R2 = 5.05. The replica carries 5 I in two fingers, a tail has four, so I_T = 10 I and

    I_T * R_L = 10 x (R_L/RA) x (VBE(QA) + (RA/R2) dVBE)

R_L/RA is a ratio of one rppd, so the sheet and its temperature coefficient cancel. RA/R2 was set with the
decks of the next section so that I_T * R_L is flat from -40 to 125 C at tt, and RA so that it is 405 mV at
tt, 27 C, 1.50 V.

## Why the first design's swing followed the supply

In the first design MP3 fed MREF, one diode-connected tail finger, whose drain sat at its own VGS (0.59 V),
while a cell's tail node runs from 0.25 to 0.71 V over supply and temperature. A tail at 1 um length changes
its current by about 26 %/V of drain voltage, so the unit tail carried 387.4, 406.0 and 419.0 uA at 1.35, 1.50
and 1.65 V (tt, 27 C), with VBIAS flat to 0.1 mV (benches/dev/bias_tt27.sp on the first design). That is the
31 mV of swing over supply that the mismatch rows saw. The reference and the PMOS mirror moved by under
0.1 %. The replica now holds MREF at the tail node's drain voltage, and the unit tail moves by 0.2 %.

## Mismatch

The kit models mismatch per instance: sg13_lv_nmos and sg13_lv_pmos threshold (3.9 and 2.2 mV um over the
square root of W L), rppd sheet, and npn13G2 area (10 % whatever its Nx, so about 2.6 mV of VBE per instance).
The reference multiplies VBE mismatch by about 6 (the RA/R2 gain on dVBE, plus VBE(QA) itself), so the npn
arrays are separate instances, not one device with a large Nx.

Unit-tail current under stv_bias's own mismatch (the tail and its npn13G2 without mismatch), tt, 27 C, 1.50 V,
seeds 1..60 (a scratch deck of benches/bias_ref.sp's fixture, not kept):

| part | share of the tail's sigma (%) |
|---|---|
| all of stv_bias | 1.71 |
| npn arrays QA, QB | 1.29 |
| PMOS mirror MP1, MP2, MP4 | 1.03 |
| OTA MOA, MOB, MOL1, MOL2 | 0.95 |
| replica MREF | 0.84 |
| the rest (MD, MP3, loop amplifier, QR, RL1, RL2) | 0.16 |

A share is the square root of the difference of the variances with and without that part's mismatch. By kind
of model: MOS 0.95 %, npn 1.36 %, rppd 0.27 %. The first design gave 2.63 % (seeds 1..30), of which the npn
pair (QA alone and one QB of Nx = 8) gave 1.92 % and the MOS 1.89 %.

What the npn arrays cost against what they give (HBT mismatch only, seeds 1..60, before RA, RB and R2 were
trimmed for each):

| QA | QB | area ratio | tail sigma (%) | npn row width (um, rings overlapped) |
|---|---|---|---|---|
| 1 x Nx = 1 | 1 x Nx = 8 (first design) | 8 | 1.92 (30 seeds) | 25 |
| 2 x Nx = 1 | 8 x Nx = 4 (this design) | 16 | 1.36 | 103 |
| 4 x Nx = 1 | 8 x Nx = 4 | 8 | 1.04 | 114 |
| 4 x Nx = 1 | 8 x Nx = 8 | 16 | 0.95 | 173 |
| 8 x Nx = 1 | 16 x Nx = 8 | 16 | 0.84 | 346 |

An area ratio of 8 needs a larger RA/R2 (about 7.4 against 5.05) for a flat temperature coefficient, which
gives back most of what the extra QA instances win. We took the second line: the mismatch rows pass with it
(see the datasheets), and each further step costs more width than the sigma it removes.

## Results

Fixture (benches/dev/bias_CORNER.sp): stv_bias; a unit tail whose drain is the emitter of an npn13G2 with its base
at VCC - 0.20 V and an R_L rppd in its collector; 31 more tails on VBIAS (gates only). I_T * R_L is the tail
current times R_L read from a lone R_L rppd at the corner. Corners: tt = mos_tt, hbt_typ, res_typ, cap_typ;
ss = mos_ss, hbt_wcs, res_wcs, cap_wcs. This design:

| corner | VCC (V) | VBIAS (V) | unit tail (uA) | tail node (V) | I_T * R_L (mV) | swing at R_L (mV) | stv_bias draw (uA) | start-up (ns) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 1.35 | 0.5971 | 405.0 | 0.313 | 405.0 | 404.4 | 489.5 | 155.1 |
| tt 27 C | 1.50 | 0.5882 | 404.8 | 0.463 | 404.8 | 404.2 | 481.1 | 168.6 |
| tt 27 C | 1.65 | 0.5822 | 404.1 | 0.613 | 404.1 | 403.6 | 476.0 | 176.7 |
| ss 125 C | 1.35 | 0.6566 | 364.0 | 0.392 | 403.1 | 401.5 | 436.5 | 188.4 |
| ss 125 C | 1.50 | 0.6477 | 365.3 | 0.542 | 404.5 | 402.9 | 431.5 | 186.8 |
| ss 125 C | 1.65 | 0.6418 | 365.4 | 0.692 | 404.7 | 403.1 | 428.6 | 186.9 |
| ss -40 C | 1.35 | 0.6156 | 369.3 | 0.252 | 401.7 | 401.2 | 448.0 | 128.0 |
| ss -40 C | 1.50 | 0.6075 | 369.1 | 0.402 | 401.5 | 401.0 | 439.1 | 146.5 |
| ss -40 C | 1.65 | 0.6016 | 368.3 | 0.552 | 400.6 | 400.1 | 433.4 | 157.2 |

- I_T * R_L: 400.6 to 405.0 mV over all nine points (the first design: 379.8 to 419.0 mV). Over supply it
  moves by at most 1.6 mV at one corner (the first design: 31.5 mV at tt).
- Start-up: the time after the 10 ns ramp until VBIAS stays within 1 % of its operating-point value, from every
  node at 0 V (uic): 128 to 188 ns. The loop's capacitor MRC makes it slower than the first design's 25 to
  74 ns. A slow start (VCC ramping over 20 us) ends within 0.0001 % of the operating point at every corner and
  supply.
- Step of VCC by +50 mV in 1 ns: the tail current settles to within 0.2 % in 93 to 150 ns, and the PMOS gate
  line pg does not ring (0 crossings). The deck's step_overshoot_pct divides by the step in tail current, which
  the replica has made nearly zero, so it is no longer a useful figure.
- A 20 uA, 2 ns current pulse into VBIAS, with 1, 4 and 32 tails on VBIAS, at tt 27 C, ss 125 C, ss -40 C and
  ff -40 C, 1.35 and 1.65 V: VBIAS returns to within 0.5 mV in 33 to 127 ns (a scratch deck, not kept). It rings
  after the pulse: the locked row bias_kick_ring, whose second extremum may be at most a quarter of the first,
  fails at most of its loads and corners, and its bench bias_kick is not built yet. Without MRC the loop
  oscillated at 111 MHz with one tail on VBIAS in an earlier sizing.
- VEE: a tail with its source (and bulk) 1 mV above stv_bias's VEE loses 0.49 to 0.55 % (tt 27 C), 0.39 to
  0.43 % (ss 125 C), 0.63 to 0.69 % (ss -40 C); 1 mV below, it gains 0.61 to 0.66 %, 0.47 to 0.51 %,
  0.75 to 0.80 %.
- OTA offset (benches/dev/bias_offset_CORNER.sp, VCC 1.35 V): the unit tail moves +0.69 %/mV of offset on MOA's
  gate (tt 27 C: 391.5, 397.0, 405.3, 413.6, 419.2 uA at -5, -3, 0, 3, 5 mV); it starts at each offset and
  corner, and from a state near the dead one it reaches the same current.

## For the layout

- Matching: MOA/MOB (common centroid), MP1/MP2 with MP4 (one interdigitated row on pg), MOL1/MOL2, RA/RB (side
  by side, same strips, same direction), QA among the QB array. MD and MREF are drawn exactly like tail
  fingers (w = 5 um, l = 1 um a finger), same orientation, sources on the VEE rail the way the tails' are.
- Sensitive nodes: a and b (the OTA inputs), c (the loop's high-impedance node), pg, VBIAS (onto the Metal3
  strip).
- QB's instances are npn13G2 with Nx = 4. The kit's xschem symbol writes the LVS line with `m=4`, while the kit's
  KLayout deck reads the drawn PCell as `Nx=4 m=1`, so the schematic gives each QB its own lvs_format.
- PMOS well: every sg13_lv_pmos has its bulk on the net `well`, one NWell tied to VCC by the ntap1 strip TAPN
  under the VCC rail ([devices.bias] ntap). The kit's KLayout deck extracts the ntap1 as a device between VCC
  and the well, so the schematic carries it; signoff's lvs takes it as a wire.

## Decks

- benches/dev/bias_tt27.sp, bias_ss125.sp, bias_ssm40.sp: operating point, start-up, step, slow start, VEE.
- benches/dev/bias_offset_tt27.sp, bias_offset_ss125.sp, bias_offset_ssm40.sp: OTA offset and dead-state start
  (need a copy of the netlist with a source on MOA's gate; the sed line is in each deck).
- tests/cases/stv_bias_vbias_mismatch.sp: VBIAS under stv_bias's mismatch, run by tests/test_bias_mismatch.py
  for seeds 1..30 and held against a hand estimate from the kit's mismatch parameters.
Run the dev decks from benches/dev with the kit's .spiceinit copied beside the deck and PDK=ihp-sg13g2.

## Extracted

Drawn: 116.64 x 26.46 um, 3086.3 um2 (the first design: 40.32 x 26.46 um, 1066.9 um2). From left to right:
- RA and RB as five rppd strips each, side by side in the same direction with their ends a and b next to each
  other at the top, and R2 as one strip. signoff's lvs merges the strips and sees RA, RB and R2 whole.
- The OTA column: MSU2, MSU3 and MOT on the VEE rail; MOA/MOB as two rows of four fingers, B A A B under
  A B B A; MSU1 and MOL1/MOL2 in the NWell at the top.
- The npn block: two rows of QB QB QA QB QB with overlapped rings, QA1 and QA2 in the middle. Above it, in the
  NWell, one 14-finger PMOS row on pg, MP4 MP4 MP2 MP4 MP1 MP4 MP4, symmetric about its centre, with MRL and
  MRO at its right end and MP3 beyond them. MP3 stands apart because its 9 um fingers do not fit above the
  npn block.
- The replica column: MRT, MD, MREF, QR and MLS on the VEE rail, MD and MREF drawn as tail fingers, QR next to
  MREF; MRA/MRB as one two-finger device on a shared source; MRC at the top.
- RL2 (four strips) and RL1 (three strips), ending next to QR and MLS.
The ntap1 strip TAPN under the VCC rail is 80.6 um long ([devices.bias] ntap). The kit's KLayout deck compares
its perimeter exactly, and xschem writes it to four digits, so its length is kept to a value that prints
exactly. Its PCell draws nBuLay 0.24 um around the Activ, and the strip sits low enough that the nBuLay and the
NWell stop 0.75 um below the top edge: a stv_bias mirrored above, in a row that shares VCC, then keeps NBL.b
(1.50 um). Until the issue "Use case 1, abutment" they stopped 0.32 um below it, and two such rows failed
NBL.b. The first rppd strip's SalBlock keeps 0.21 um from the left side, half of Sal.b (docs/template.md).

On the extracted netlist, with the project's benches (stelvo/benchrun.py, `python3 -m stelvo.benchrun
benches/bias_startup.sp --netlist build/extracted/stv_bias.spice --corner tt ss ss_cold --vdd 1.35 1.5 1.65`
and the same for benches/vee_sense.sp), on this design's layout:

| corner | VCC (V) | unit tail (uA) | start-up (ns after the ramp) | VBIAS off settled at 500 ns (%) | VEE sensitivity (%/mV) |
|---|---|---|---|---|---|
| tt 27 C | 1.35 | 402.4 | 66.7 | 0.00007 | 0.575 |
| tt 27 C | 1.50 | 401.7 | 50.5 | 0.00008 | 0.577 |
| tt 27 C | 1.65 | 401.0 | 48.0 | 0.000002 | 0.578 |
| ss 125 C | 1.35 | 361.4 | 92.2 | 0.00007 | 0.451 |
| ss 125 C | 1.50 | 362.4 | 100.0 | 0.00003 | 0.451 |
| ss 125 C | 1.65 | 362.4 | 101.8 | 0.00004 | 0.451 |
| ss -40 C | 1.35 | 366.7 | 72.5 | 0.00004 | 0.718 |
| ss -40 C | 1.50 | 366.2 | 59.6 | 0.00004 | 0.721 |
| ss -40 C | 1.65 | 365.3 | 67.6 | 0.00006 | 0.722 |

At ff -40 C (benches/bias_ref.sp) the unit tail carries 449.9, 447.2 and 445.6 uA at 1.35, 1.50 and 1.65 V.
The start-up here is from a 0 V supply ramped to VCC in 10 ns with the operating point at VCC = 0 (no uic), so it
is shorter than the schematic table's, which started every node at 0 V with uic. The signoff rows bias_tail,
bias_startup_vbias and bias_startup_tail judge the same benches at tt and ss (`make signoff`) and tt, ss_cold
and ff_cold (`make cold`).
