# stv_bias

VBIAS for every tail. Schematic xschem/stv_bias.sch, symbol xschem/stv_bias.sym, ports VCC VEE VBIAS
(VCC, VEE inout; VBIAS out). Sizes in spec/electrical.toml, [devices.bias]; the cell in [cells.stv_bias].
The sections up to "Decks" are schematic level (build/netlist/stv_bias.spice), ngspice 45, one thread; the
section "Extracted" is from the drawn layout (stelvo/cells/stv_bias.py, 40.32 x 26.46 um) as `signoff extract`
writes it. No Monte Carlo and no ff/fs corner was run.

## The circuit in words

A Banba-style reference sets a current whose product with an rppd is flat in temperature and in the rppd
sheet; a PMOS mirror copies it into one finger of a tail, which makes VBIAS.

- MP1, MP2 (sg13_lv_pmos, w = 8 um, l = 1 um, ng = 2) are equal sources from VCC into node a and node b; their
  gates are the line pg.
- Node a: QA (npn13G2, Nx = 1, diode) parallel to RA (rppd, w = 1.0 um, l = 97 um) to VEE.
- Node b: R2 (rppd, l = 19 um) into QB (npn13G2, Nx = 8, diode, node e), parallel to RB (rppd, l = 94 um) to VEE.
- The OTA forces a = b: MOB (input b) and MOA (input a), sg13_lv_nmos w = 8 um, l = 2 um, ng = 2; PMOS mirror
  load MOL1 (diode, node om) and MOL2 (w = 2 um, l = 1 um); tail MOT (w = 1 um, l = 1 um, gate VBIAS, node ot).
  Its output is pg: when b rises above a, pg rises and MP1, MP2 give less current.
- MP3 (w = 20 um, ng = 5: 2.5 x MP1) feeds MREF, a diode-connected sg13_lv_nmos w = 5 um, l = 1 um, ng = 1: one
  finger of the tail (w = 20 um, l = 1 um, ng = 4), so a tail carries 4 x MREF's current. VBIAS is MREF's gate.
- Start-up: MSU1 (sg13_lv_pmos w = 0.5 um, l = 20 um, gate on VEE) pulls node su up; MSU2 (w = 1 um, l = 2 um,
  gate on a) pulls it down once node a is up; while su is high MSU3 (w = 1 um, l = 1 um) pulls pg to VEE and
  every PMOS source turns on. Once running, su sits at 15 to 31 mV and MSU3 is off; MSU1 then draws 1.3 to
  2.0 uA at 1.65 V (one-off operating point at the three corners, not kept).
- RB is 3 % shorter than RA. At low current the diodes carry nothing and a = I * RA, b = I * RB, so b stays
  below a: the OTA then always raises the current, whatever its offset within +-5 mV (benches/dev/bias_offset_*).
  With RB = RA the two nodes are equal at any low current and a state near a = b = 0.53 V with a weak OTA
  was a DC solution (found by ngspice's operating point in a prototype).

Device count: 6 sg13_lv_pmos, 6 sg13_lv_nmos, 2 npn13G2 (Nx = 1 and Nx = 8), 3 rppd. 17 devices.

## Hand calculation of I_T * R_L

With a = b and equal MP1, MP2 currents I:

    I = VBE(QA)/RA + dVBE/R2,   dVBE = VBE(QA) - VBE(QB) ~ VT ln(8 I_QA/I_QB)

    I * RA = VBE(QA) + (RA/R2) dVBE

RA/R2 = 5.05 (25.0 kOhm / 4.95 kOhm at tt 27 C). The operating point at tt, 27 C, 1.50 V gives VBE(QA) = 0.732 V,
dVBE = 56.0 mV (VT ln 8 = 53.7 mV; the rest is I_QA > I_QB from RB < RA), so

    I * RA = 0.732 + 5.05 x 0.0560 = 1.015 V,  I = 1.015 V / 25.0 kOhm = 40.6 uA

At ss 125 C: 0.628 + 5.06 x 0.0744 = 1.004 V; at ss -40 C: 0.808 + 5.05 x 0.0432 = 1.026 V. The sum is set a
little below the flat-bandgap value on purpose: the tail loses current at the low tail node of -40 C (output
conductance), and a small positive slope in the sum pays for it.

The tail current is I_T = 2.5 (MP3/MP1) x 4 (tail/MREF) x I = 10 I, so

    I_T * R_L = 10 x (R_L/RA) x (VBE + (RA/R2) dVBE) = 10 x 0.0400 x 1.015 V = 406 mV

R_L/RA = 1000 Ohm / 25.0 kOhm = 0.0400 at tt, 0.0395 at ss 125 C, 0.0400 at ss -40 C: the same rppd, so the
sheet (res wcs, about +10 %) and its temperature coefficient cancel. The simulation gives 406.0 mV at tt 27 C
1.50 V with the tail drain at 0.46 V (benches/dev/bias_tt27.sp). Numbers from a one-off operating point with
lone RA, R2 and R_L rppd copies (not kept).

What moves I_T * R_L: the tail's drain voltage (the replica MREF sits at VDS = VGS, 0.59 to 0.64 V, while the
tail node runs from 0.25 V to 0.69 V): +-4 % over 1.35 to 1.65 V. The OTA offset: 0.63 %/mV.

## Results

Fixture (benches/dev/bias_CORNER.sp): stv_bias; a unit tail whose drain is the emitter of an npn13G2 with its base
at VCC - 0.20 V and an R_L rppd in its collector; 31 more tails on VBIAS (gates only). I_T * R_L is the tail
current times R_L read from a lone R_L rppd at the corner. Corners: tt = mos_tt, hbt_typ, res_typ, cap_typ;
ss = mos_ss, hbt_wcs, res_wcs, cap_wcs.

| corner | VCC (V) | VBIAS (V) | unit tail (uA) | tail node (V) | I_T * R_L (mV) | swing at R_L (mV) | stv_bias draw (uA) | start-up (ns) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 1.35 | 0.5887 | 387.4 | 0.315 | 387.5 | 387.0 | 205.5 | 50.5 |
| tt 27 C | 1.50 | 0.5887 | 406.0 | 0.463 | 406.0 | 405.5 | 206.0 | 45.8 |
| tt 27 C | 1.65 | 0.5888 | 419.0 | 0.611 | 419.0 | 418.5 | 206.5 | 41.7 |
| ss 125 C | 1.35 | 0.6422 | 342.9 | 0.395 | 379.8 | 378.3 | 178.6 | 73.7 |
| ss 125 C | 1.50 | 0.6429 | 357.8 | 0.543 | 396.3 | 394.7 | 179.4 | 66.3 |
| ss 125 C | 1.65 | 0.6434 | 368.0 | 0.692 | 407.5 | 405.9 | 180.1 | 59.4 |
| ss -40 C | 1.35 | 0.6081 | 351.1 | 0.253 | 381.9 | 381.4 | 190.4 | 38.3 |
| ss -40 C | 1.50 | 0.6079 | 370.1 | 0.402 | 402.6 | 402.1 | 190.8 | 32.8 |
| ss -40 C | 1.65 | 0.6078 | 384.3 | 0.550 | 418.0 | 417.5 | 191.2 | 25.3 |

- I_T * R_L: 379.8 to 419.0 mV over all nine points (band 360..440 mV, aim 380..420 mV; ss 125 C at 1.35 V is
  0.2 mV under the aim). Unit tail: 342.9 to 419.0 uA (bias_tail band 320..480 uA).
- Start-up: the time after the 10 ns ramp until VBIAS stays within 1 % of its operating-point value, from every
  node at 0 V (uic). 25 to 74 ns. The tail current 2 us after the start equals the operating point's to 4 digits.
  A slow start (VCC ramping over 20 us) ends within 0.0001 % of the operating point at every corner and supply.
- Step of VCC by +50 mV in 1 ns: the tail current settles to within 0.2 % of its new value in 9.6 to 18.5 ns.
  The PMOS gate line pg crosses its new value 0 times (10 % hysteresis) at every corner and supply: no ringing.
  The tail current shows a spike of 22 to 46 % of its step within the 1 ns edge (the tail node and the
  gate-drain capacitance), before the loop acts; the step in tail current itself (+0.8 to +2.2 %) is the tail's
  output conductance, not the reference.
- stv_bias draws 205.5 to 206.5 uA at tt 27 C, 178.6 to 180.1 uA at ss 125 C, 190.4 to 191.2 uA at ss -40 C.
  spec/electrical.toml cells.stv_bias.current_ua = 206 (tt, 1.50 V).
- VEE: a tail with its source (and bulk) 1 mV above stv_bias's VEE loses 0.51 to 0.54 % (tt 27 C), 0.41 to
  0.43 % (ss 125 C), 0.66 to 0.68 % (ss -40 C); 1 mV below, it gains 0.60 to 0.66 %, 0.47 to 0.52 %,
  0.74 to 0.80 %. So about 0.5 %/mV at 125 C, less than the 1.3 %/mV of architecture 1.7 (the tail's gm/I at
  400 uA is about 6 /V in the model, not 2/Vov).
- OTA offset (benches/dev/bias_offset_CORNER.sp, VCC 1.35 V): the unit tail moves +0.63 %/mV of offset on MOA's
  gate (tt 27 C: 375.2, 380.2, 387.7, 395.1, 400.0 uA at -5, -3, 0, 3, 5 mV); it starts at each offset and
  corner, and from a state near the dead one (a = b = 0.53 V, VBIAS = 0.47 V) it reaches the same current.

## For the layout

- Matching: MOA/MOB (the OTA pair: 1 mV is 0.63 % of I_T; common centroid, 2 fingers each), MP1/MP2 with MP3
  (one interdigitated row of 2 + 2 + 5 fingers on pg), MOL1/MOL2, RA/RB (side by side, same strips, same
  direction), QA/QB close together. MREF is drawn as one finger exactly like a tail finger (w = 5 um,
  l = 1 um), same orientation, its source on the VEE rail the way the tails' are.
- Currents: MP3 to MREF 100 uA; MP1, MP2 41 uA each; OTA 20 uA; start-up about 2 uA. All small for Metal1.
- Sensitive nodes: a and b (the OTA inputs: keep them symmetric, no coupling to pg or VCC), pg (high
  impedance: all six PMOS gates of the loop and MSU3's drain), e, VBIAS (onto the Metal3 strip).
- Resistors: 97 + 94 + 19 um of 1.0 um wide rppd, about 12 strips of 18 um in a slice. The schematic has b = 0
  (no bends). Drawn as series strips or with bends, LVS must still see RA, RB, R2; if the kit's deck does not
  join series rppd, the schematic needs strips too. The lead decides; report the drawn form.
- QB is one npn13G2 with Nx = 8. The kit's xschem symbol writes its LVS line with `m=8`, while the kit's KLayout
  deck reads the drawn PCell as `Nx=8 m=1`, so the schematic gives QB its own lvs_format with `Nx=8 m=1`.
  signoff's lvs reads the simulation form (`Nx=8`) and matches.
- PMOS well: the six sg13_lv_pmos (MP1, MP2, MP3, MOL1, MOL2, MSU1) have their bulk on the net `well`, one NWell
  tied to VCC by the ntap1 strip TAPN under the VCC rail (20.65 x 1.0 um, [devices.bias] ntap). The kit's
  KLayout deck extracts the ntap1 as a device between VCC and the well, so the schematic carries it. In
  simulation it is the kit's ntap1 model (about 15 Ohm), and signoff's lvs takes it as a wire, so the
  extracted netlist has the bulks on VCC. With both changes `make lvs-klayout` matches stv_bias.

## Decks

- benches/dev/bias_tt27.sp, bias_ss125.sp, bias_ssm40.sp: operating point, start-up, step, slow start, VEE.
- benches/dev/bias_offset_tt27.sp, bias_offset_ss125.sp, bias_offset_ssm40.sp: OTA offset and dead-state start
  (need a copy of the netlist with a source on MOA's gate; the sed line is in each deck).
Run from benches/dev with the kit's .spiceinit copied beside the deck and PDK=ihp-sg13g2; each deck takes about
12 s.

## Extracted

Drawn: 40.32 x 26.46 um, 1066.9 um2 (signoff figure stv_bias.area_um2). RA and RB are five rppd strips each and
R2 one strip, joined head to head in Metal1; signoff's lvs merges them and matches all 17 devices. MOA/MOB are
drawn A B B A; MP1, MP2, MP3 share one nine-finger row on pg.

On the extracted netlist, with the project's benches (stelvo/benchrun.py, `python3 -m stelvo.benchrun
benches/bias_startup.sp --netlist build/extracted/stv_bias.spice --corner tt ss ss_cold --vdd 1.35 1.5 1.65`
and the same for benches/vee_sense.sp; run in the issue "Use case 1, bias"):

| corner | VCC (V) | unit tail (uA) | start-up (ns after the ramp) | VBIAS off settled at 500 ns (%) | VEE sensitivity (%/mV) |
|---|---|---|---|---|---|
| tt 27 C | 1.35 | 384.1 | 22.7 | 0.00008 | 0.588 |
| tt 27 C | 1.50 | 402.3 | 21.4 | 0.00008 | 0.577 |
| tt 27 C | 1.65 | 415.2 | 20.2 | 0.00003 | 0.569 |
| ss 125 C | 1.35 | 339.9 | 27.3 | 0.00008 | 0.464 |
| ss 125 C | 1.50 | 354.5 | 23.9 | 0.00001 | 0.456 |
| ss 125 C | 1.65 | 364.5 | 21.2 | 0.00002 | 0.450 |
| ss -40 C | 1.35 | 347.9 | 22.4 | 0.00007 | 0.736 |
| ss -40 C | 1.50 | 366.6 | 20.0 | 0.00002 | 0.721 |
| ss -40 C | 1.65 | 380.6 | 18.7 | 0.00003 | 0.708 |

The start-up here is from a 0 V supply ramped to VCC in 10 ns with the operating point at VCC = 0 (no uic), so it
is shorter than the schematic table's, which started every node at 0 V with uic. The signoff rows bias_tail,
bias_startup_vbias and bias_startup_tail judge the same benches at tt and ss (`make signoff`) and tt and ss_cold
(`make cold`).
