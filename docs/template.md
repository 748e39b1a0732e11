# The Stelvo slice template

Every Stelvo cell is a slice of one height. The numbers below come from spec/electrical.toml (section
`[template]`) through stelvo/template.py. tests/test_template.py holds every slice's GDS in build/gds and every
LEF in lef/ to them (stelvo/template_check.py), and steps just past each number in a drawn frame to show that
the check fails there.

## Box

- Height H = 26.46 um (7 kit rows of 3.78 um). Width a multiple of 0.48 um.
- Origin at the lower left corner. prBoundary (189/0) is the box; nothing is drawn outside it.
- LEF: CLASS BLOCK, SIZE W BY 26.46, ORIGIN 0 0. Wells and substrate are tied inside the slice.

## Rails

- VEE: y 0 to 2.00 um. VCC: y 24.46 to 26.46 um. Each on Metal1, Metal3 and Metal5 over the full width.
- Via stacks Via1, Via2, Via3, Via4 join the three metals at x = 0.96 k um (k = 1, 2, ...), inside the box,
  with Metal2 and Metal4 landing pads. Stacks lie at most 2.00 um apart, and the first and last lie within
  1.00 um of the sides, so that abutted slices keep the pitch across the join.
- The Metal4 pads lie between the signal pin tracks. The LEF shows them as shapes of the VCC and VEE pins, so a
  router that crosses a rail on Metal4 sees them (second review, case 2). A router can cross a rail on Metal4
  along the pin tracks x = 0.48 + 0.96 k.
- Rail pins on Metal5 (Metal5.pin 67/2, label on 67/25) plus the Metal4 pads.

## VBIAS

- Metal3, 0.80 um wide, centred at y = 3.20 um, over the full width. Pin on Metal3.pin (30/2), label on 30/25.
- Nothing else on Metal3 in y 2.40 to 4.00 um.

## Substrate

- A ptap1 strip (Activ with pSD) under the VEE rail over the full width, within 0.48 um of each side.
- Every N+ Activ within 20 um of a substrate tie (LU.b); each npn13G2 substrate ring tied to VEE in Metal1.
  The kit's DRC deck checks these; the template test does not.

## Edges and sides

A slice meets other slices at all four sides. Side by side, any slice can abut any other, as drawn or
mirrored left to right. In rows that share a rail, the row above or below is mirrored top to bottom, so a
slice's VCC edge meets another slice's VCC edge and its VEE edge another VEE edge. Neither neighbour is known
when a slice is drawn, so each layer keeps a clearance from all four edges (`[template.edge_clearance_um]` in
spec/electrical.toml). A layer's clearance is at least half its own spacing rule, so two slices' shapes on one
layer meet at no less than the rule. For every rule between two layers, the two layers' clearances add up to
the rule. For example, nBuLay keeps 0.75 um and N+ Activ 0.25 um, so a slice's nBuLay and its neighbour's N+
Activ are at least 1.00 um apart (NBL.e).

| entry | clearance (um) | rules it serves, with the entry it meets |
|---|---|---|
| nBuLay | 0.75 | NBL.b 1.50; NBL.e 1.00 with N+Activ |
| NWell | 0.31 | NW.b 0.62; NW.d 0.31 with N+Activ; NW.d1, NW.f1 0.62 with ThickGateOx |
| PWell:block | 2.45 | NBL.c 3.20 with nBuLay; PWB.b, PWB.c 0.62 |
| Activ | 0.105 | Act.b 0.21; Gat.d 0.07 with GatPoly |
| N+Activ | 0.25 | NBL.e 1.00 with nBuLay; pSD.d 0.18, pSD.j 0.30 with pSD |
| GatPoly | 0.09 | Gat.b 0.18 |
| PolyRes | 0.025 | pSD.m 0.18 with pSD |
| pSD | 0.155 | pSD.b 0.31 |
| nSD:block | 0.155 | nSDB.b 0.31; nSDB.c 0.31 with pSD |
| ThickGateOx | 0.43 | TGO.e 0.86; TGO.b 0.27 with Activ; TGO.d 0.34 with GatPoly |
| SalBlock | 0.21 | Sal.b 0.42; Sal.d, Sal.e 0.20 with Activ, GatPoly, Cont |
| EXTBlock | 0.155 | EXTB.b 0.31; EXTB.c 0.31 with pSD |
| TRANS | 1.055 | npnG2.d 1.21 with nSD:block; npnG2.d1, .d2 0.90 and npnG2.e 0.27 |
| Cont | 0.10 | Cnt.b1 0.20 |
| ContBar | 0.18 | CntB.b1 0.36; CntB.b2 0.22 with Cont |
| Metal1 | 0.09 | M1.b 0.18 |
| Metal1 wider than 0.30 um, Metal1 bent at 45 degrees | 0.13 | M1.e, M1.i 0.22 with Metal1 |
| Metal1 wider than 10 um | 0.51 | M1.f 0.60 with Metal1 |
| Metal2 to Metal5 | 0.105 | Mn.b 0.21 |
| Metal2 to Metal5 wider than 0.39 um, or bent at 45 degrees | 0.135 | Mn.e, Mn.i 0.24 with the same metal |
| Metal2 to Metal5 wider than 10 um | 0.495 | Mn.f 0.60 with the same metal |
| Via1 to Via4 | 0.145 | V1.b1, Vn.b1 0.29 |
| TopVia1, TopMetal1, TopVia2, TopMetal2 | 0.21, 0.82, 0.53, 1.0 | TV1.b, TM1.b, TV2.b, TM2.b |
| TopMetal2 wider than 5 um | 4.0 | TM2.bR 5.00 with TopMetal2 |

Some entries are layers that the kit's deck derives, and the template check derives them the same way:

- N+Activ is Activ outside pSD and nSD:block (or under a drawn nSD). An NFET gate is N+ Activ, so pSD.j is
  met by pSD and N+Activ together. Active area inside ThickGateOx lies at least 0.43 um in, which serves the
  0.62 um rules against thick-oxide Activ (NW.d1, NW.f1, PWB.e1, PWB.f1) and pSD.j1.
- ContBar is any Cont that is not a 0.16 um square.
- Wide metal is found as the deck finds it, by shrinking a metal by half the width and growing it back, which
  leaves only the lines wider than that. The wide-metal rules also ask for a parallel run of more than 1 um
  (10 um for M1.f and Mn.f, 50 um for TM2.bR). The table ignores the run length, so it is on the safe side.
- Metal bent at 45 degrees is every polygon of that metal with a 45 degree edge. No slice draws one today.
- The kit's deck also grows nBuLay inside every NWell wider than 3 um, 1.0 um in from its edge. The NWell
  clearance keeps that nBuLay 1.31 um from the edges, so the check reads the drawn nBuLay only.

Layers that no slice draws and that a slice might start to draw (ThickGateOx, PWell:block, the top metals)
are in the table, so such a slice is held at once. PWell:block takes 2.45 um because a PWell:block on a well
is read by NW.b1, NBL.c and NBL.d like a well of another net. Every other layer that a slice draws must be in
the table or be a marker that no rule between slices reads: the pin and label layers, TEXT, Substrate and
HeatRes, and Activ:mask, EmWind and HeatTrans inside an npn13G2's TRANS (only Sal.d reads Activ:mask, and
SalBlock's own 0.21 um exceeds it). The template check refuses a drawn layer that is neither.

### Wells of two nets

NWell and nBuLay on different nets need more room than the same-net spacings: NW.b1 1.80 um, NBL.d 2.20 um
and NBL.c 3.20 um. The table cannot hold these alone, so the template adds a rule on nets. Every NWell or
nBuLay within 2.45 um of an edge (`well_rail_um`) is on that edge's rail: VCC at the top edge and at the
sides, VEE at the bottom edge. Two wells that meet across a junction are then either on one net, because the
rails of the two slices merge there, or at least 2.45 um plus a well clearance apart, which covers NBL.c
(2.45 + 0.75 = 3.20) and the two smaller rules. A well near a corner of the bottom edge and a side cannot be
on both rails, so it is refused.

The template check traces each well near an edge to its rail through ntap (N+ Activ in the NWell), Cont,
Metal1 to Metal5 and the vias. It does not follow GatPoly or a path through a transistor, so a well reached
only that way is reported as off its rail. The check sees the slice alone. It cannot see a connection that
only a block would make.

### Shared shapes and the arrays

The shapes that every slice draws alike are the exception. The rail metals (Metal1, Metal3, Metal5) cover the
top and bottom edges over the full width, and at the sides the rail bands and the VBIAS band reach the box.
These merge with the neighbour's, and the table cannot express them. They are judged, with every rule of the
kit's deck, on the abutment arrays, which signoff lists as cells (stelvo/arrays.py). In CI, stv_abut puts each
slice beside itself, beside its own mirror image and beside the next slice in library order, as drawn and
mirrored, and stv_stack holds three rows of every slice sharing VCC and VEE, the middle row mirrored. In
stv_stack each slice meets its own mirror image across VCC and, with the top row in reverse order, other slices
across VEE. Both grow linearly with the slice count (README, "Cells in this release"). At a release,
stv_abut_all (`make abut-all`) holds every ordered pair of slices side by side, as drawn and with the
right-hand slice mirrored. stv_abut catches the merged rails and VBIAS at the sides, and stv_stack the rails at
the top and bottom edges. Two planted faults in
signoff/stelvo.toml check that those arrays catch an ntap1 nBuLay 0.32 um from the VCC edge and a SalBlock
0.16 um from a side.

## Signal pins

- Metal4, 0.48 um wide, 2.00 um tall, centred at y = H/2 = 13.23 um, on tracks x = 0.48 + 0.96 k um.
- A differential pair takes two adjacent tracks, the true pin left, the _N pin right. Inputs lie left of outputs.
- Metal4 carries only the signal pins and the rail pads. Metal1 to Metal3 are the cell's: the LEF puts OBS over
  the whole box on each of them. Metal5 outside the rail bands, TopMetal1 and TopMetal2 are the block's.
