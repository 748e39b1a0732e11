Second review of the plan: cases that held
==========================================

The cases of the issue "Cases from a second review of the plan" that held for the plan, in short. Each names
what was run or read. The first review's table is docs/review.md.

Case 1: type I signals on type II data pins
-------------------------------------------

A type I signal on stv_latch D (high VCC, equal to CK high) takes half the tail from the holding pair, and the
latch follows D while CK is high. Run: tests/cases/review2_case1_latch_type1_data.sp on the exported
stv_latch netlist, tt, 1.50 V, 27 C, ideal 400 uA mirror on VBIAS. The latch stores 0 while CK is low and holds
from 1 ns; D rises at 3 ns. With type I data Q moved from 0.720 V to 1.239 V: the held bit was lost. With type II
data Q stayed at 0.915 V. The composer and stv_tie are not built yet. Their rules stand in signoff/pending: the
composer refuses every connection of unequal pin types (brief:composer), and a type II stv_tie comes beside the
type I one (brief:stv_tie).

Case 2: rail via stacks need Metal4 pads that a LEF must show
-------------------------------------------------------------

Via3 and Via4 need a Metal4 landing pad in each rail stack. A LEF with rail pins on Metal5 only and OBS on
Metal1 to Metal3 hides the pads, and a router crossing the rail on Metal4 can short a signal to a rail. Read
from the template; no route was run. Fixed: the stacks stand at x = 0.96 k, between the pin tracks; stelvo/lef.py
writes every Metal4 pad as a shape of the VCC or VEE pin; stelvo/template_check.py fails a LEF in which a GDS
Metal4 shape is in no pin, and tests/test_template.py holds it with a case whose pads were cut from the LEF.

Case 3: cells released without a run at -40 C
---------------------------------------------

The locked configuration runs the slow-cold corner only in `make cold`, outside CI, so CI and an empty pending
list alone let a cell ship that fails the tail-node row at -40 C. Read from the plan and the locked limits.
Fixed: the release rule (README, "Release") needs `make cold` ending in SIGNOFF PASS on the release commit, and
`make cold` now builds its own Liberty (`make char-cold`) and checks it against lib/. `make cold` on commit
25eba5a ended in SIGNOFF PASS; the lowest settled tail node there was 253.2 mV (ss, 1.35 V, -40 C). Every
issue that adds or changes a cell or stv_bias runs it; that is a rule of work, not a gate that CI can hold.

Case 4: stv_ser2 with one latch retimes only one input
------------------------------------------------------

With S = CK and one stv_latch on B, input A reaches Y straight while CK is low. Read from the plan; stv_ser2 is
not built. Its rule stands in signoff/pending (brief:stv_ser2): a latch on each input, the second with CK and
CK_N swapped, and a datasheet that states each input's sampling edge, setup and hold.
