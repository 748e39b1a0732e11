# The Stelvo slice template

Every Stelvo cell is a slice of one height. The numbers below come from spec/electrical.toml (section
`[template]`) through stelvo/template.py. tests/test_template.py holds every GDS in build/gds and every LEF in
lef/ to them (stelvo/template_check.py), and steps just past each number in a drawn frame to show that the check
fails there.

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

## Signal pins

- Metal4, 0.48 um wide, 2.00 um tall, centred at y = H/2 = 13.23 um, on tracks x = 0.48 + 0.96 k um.
- A differential pair takes two adjacent tracks, the true pin left, the _N pin right. Inputs lie left of outputs.
- Metal4 carries only the signal pins and the rail pads. Metal1 to Metal3 are the cell's: the LEF puts OBS over
  the whole box on each of them. Metal5 outside the rail bands, TopMetal1 and TopMetal2 are the block's.
