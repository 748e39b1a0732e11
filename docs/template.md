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
when a slice is drawn, so every layer with a spacing rule in the kit's DRC deck keeps half that rule from all
four sides. spec/electrical.toml lists the layers and their clearances (`[template.edge_clearance_um]`), for
example:

| layer | clearance (um) | kit rule |
|---|---|---|
| nBuLay | 0.75 | NBL.b 1.50 |
| NWell | 0.31 | NW.b 0.62 |
| SalBlock | 0.21 | Sal.b 0.42 |
| pSD | 0.155 | pSD.b 0.31 |
| Metal2, Metal4 | 0.105 | M2.b, M4.b 0.21 |

The shapes that every slice draws alike are the exception. The rail metals (Metal1, Metal3, Metal5) cover the
top and bottom edges over the full width, and at the sides the rail bands and the VBIAS band reach the box.
These merge with the neighbour's.

The rule covers spacings within one layer. Rules between two layers and the merged shapes are judged by the
kit's DRC deck on the abutment arrays, which signoff lists as cells: stv_abut holds every ordered pair of
slices side by side, as drawn and with the right-hand slice mirrored, and stv_stack three rows of every slice
sharing VCC and VEE, the middle row mirrored (stelvo/arrays.py). In stv_stack each slice meets its own mirror
image across VCC and, with the top row in reverse order, other slices across VEE. Two planted faults in
signoff/stelvo.toml check that those arrays catch an ntap1 nBuLay 0.32 um from the VCC edge and a SalBlock
0.16 um from a side.

## Signal pins

- Metal4, 0.48 um wide, 2.00 um tall, centred at y = H/2 = 13.23 um, on tracks x = 0.48 + 0.96 k um.
- A differential pair takes two adjacent tracks, the true pin left, the _N pin right. Inputs lie left of outputs.
- Metal4 carries only the signal pins and the rail pads. Metal1 to Metal3 are the cell's: the LEF puts OBS over
  the whole box on each of them. Metal5 outside the rail bands, TopMetal1 and TopMetal2 are the block's.
