# Stelvo review table

One row per finding of "Design review of the Stelvo plan" (its first table, its section "Review of the first
results", and the rows answered so far of its section "Review of the plan after 76a176c"), naming the test or
run that shows its fix and the result. A finding whose fix a later issue
builds says so; its part stands in signoff/pending. The second review's cases are in doc/design_review.rst, and
the parts that the issue "Use case 1, proof" added are at the end.

| id | finding | fix | test or run | result |
|---|---|---|---|---|
| O1, L2, B2 | VEE drop on one long row; rails over their current limit; a "c" extraction cannot see it | rails on Metal1, Metal3, Metal5 with via stacks at most 2 um apart; blocks strap every 4 slices; rail bench on an "rc" row | tests/test_template.py holds every GDS and LEF to the rail bands and the stack pitch; benches/vee_sense.sp measures a tail's change per mV of VEE against stv_bias | template part passes in the .ci/run of the issue "Use case 1, first cells" (commit 20a5503, fresh clone: 80 tests passed, SIGNOFF OPEN with drc, lvs, pex, lef, original and rebuilt passing). The simulated sensitivity on the extracted stv_bias is 0.45 to 0.59 %/mV at tt and ss and up to 0.74 %/mV at ss -40 C (`make signoff` and `make cold` in the issue "Use case 1, bias", row vee_sensitivity), below the 1.3 %/mV that the 1 mV budget assumed. The strapped block and the rail bench come with stv_ser2 (pending: brief:stv_ser2, brief:rail-bench) |
| O2, L4 | no cell drives a type I input | stv_buf_t1; pin types fixed in spec/electrical.toml; the composer refuses type II on CK, S, xor_mux B | pin types are read from the spec file by the LEF writer and the tests; tests/test_buf_t1_function.py drives a stv_latch's CK from a stv_mux2 output through stv_buf_t1 and directly | stv_buf_t1 is built with every view (schematic, layout, LEF, Liberty at tt, ss, ss_cold and ff_cold, Verilog, datasheet). Through the buffer the latch follows and holds both values (Q - Q_N 402 to 404 mV); driven directly, the latch follows D during the hold (-598 and -600 mV), as O2 predicts (schematic, tt, 1.50 V). stelvo/composer.py refuses every net of unequal pin types, in either order and naming both pins (tests/test_composer.py, in .ci/run on a fresh clone of 1d54897); the generator of stv_ser2 is to call it (pending: brief:stv_ser2) |
| L4 | R_SH = 0 breaks a latch | no _t1 latch | tests/test_netlists.py: no latch cell has a type I output, and its netlist has R_SH | passes in that .ci/run |
| O3, L3 | benches by device name fail after extraction; an agreement deck compares extraction with itself; rppd body defaults to sub! | benches read named nets; agreement as a command bench; rppd body VEE | tests/test_netlists.py: every rppd body is VEE, and a case with the body on sub! is caught; benches/*_levels.sp read v(xdut.tail_d) and the like, no device | body check passes; the levels rows pass on extracted netlists in `make signoff` and `make cold` of the issue "Use case 1, bias"; the agreement bench comes later (pending: brief:agreement) |
| B3, L3 | headroom budget at the wrong VBE; no cold corner | settled tail node >= 0.20 V; make cold at ss, wcs, 1.35 V, -40 C, with its own Liberty | `make cold` (signoff/stelvo_cold.toml), rows latch_tail_node and mux2_tail_node | `make cold` on commit 25eba5a (fresh clone): SIGNOFF PASS. Lowest settled tail node 253.2 mV at ss -40 C, 1.35 V (both cells), 314.3 mV at tt 1.35 V |
| O4, L5 | stv_xor_sym conducts from VB1 = VCC - 0.40 V | stv_xor_sym type I throughout, VB1 = VCC - 0.20 V | none yet | not built (pending: brief:stv_xor_sym) |
| O5, B4, L5 | line driver followers have no room; VCE past BVCEO | type I 200 mV pre-stage; line at VCC - VBE and VCC - 0.20 - VBE; VCE limit 1.40 V in the spec file | none yet | not built (pending: brief:stv_buf_ls) |
| L1 | the kit's KLayout LVS exits 0 on a mismatch; run_drc.py --mp > 1 goes on after a crash | verdict from the deck's log; a missing, empty or unparsed log, an extraction-only run and a missing or empty netlist fail; [[fault]] entries that use `make lvs-klayout` | tests/test_lvs_klayout.py (logs with a mismatch, without the match line, garbled, empty, cut short, of another netlist, of an extraction-only run; the three cells; the three fault patches); the *_klayout [[fault]] entries of signoff/stelvo.toml | .ci/run on a fresh clone of f8b7530 (issue "Use case 1, proof"; 281 tests passed, SIGNOFF OPEN with the faults check passing): the three cells match in the kit's deck, and `make lvs-klayout` fails on each of the three fault patches (faults check, *_klayout entries). The run_drc.py sweep is dropped (R5 below): abutment goes through signoff as the array cells stv_abut and stv_stack |
| B1 | CI would take 3.6 h on 2 cores | 3 x 3 grids, both edges per transient, one bisection of fixed count, one GDS for the abutment sweep, run counts printed | .ci/run wall time; benchmarks/time_char.sh | .ci/run on a fresh clone of commit 25eba5a: 4 min 4 s wall, 13 min CPU on 8 cores (58 ngspice runs in `make char`, 208 tests, SIGNOFF PASS). `make char` alone: 375 s with 2 workers, 112 s with 8 (benchmarks/time_char.sh, issue "Use case 1, models"). .ci/run itself was not timed on 2 cores |
| B2 | the +-15% current band is used up by process | band +-20% | the locked rows latch_current and mux2_current (640..960 uA) at 1.35, 1.50, 1.65 V | cell current from VCC on extracted netlists (`make signoff`, `make cold`, issue "Use case 1, bias"): 696.5 uA (ss 125 C, 1.35 V) to 844.1 uA (tt, 1.65 V), 719.5 to 776.8 uA at ss -40 C: -12.9 % to +5.5 % of 800 uA, inside +-20 %. The swing stays 372.0 to 414.9 mV because stv_bias holds I_T * R_L, not I_T |
| B5 | issues too large | one cell or one tool per issue; `signoff run --only` while working | issue sizes | followed in the issue plan |
| L (below the bar) | stv_div2 start state on the master is overwritten | start state on the slave | none yet | not built (pending: brief:stv_div2) |

## Review of the first results

| id | finding | fix | test or run | result |
|---|---|---|---|---|
| R1 | extracted and schematic delays differ by 25 to 43 % | locked rows latch_delay_agreement and mux2_delay_agreement (20 %); core layout reworked | the command benches latch_agreement and mux2_agreement (stelvo/agreement.py); tests/test_agreement.py holds the differential delay to a hand calculation and one run to a run at half the time step | the rework took the worst arc from 43.0 % to 21.8 % (stv_latch, CK to Q, tt) and from 40.9 % to 22.2 % (stv_mux2, S to Y, ss), 22.3 % at ss_cold and ff_cold; the data arcs agree within 14 %. The output-to-output capacitance fell from 2.81 to 0.88 fF (stv_latch) and from 1.82 to 0.52 fF (stv_mux2). Not met: pending stelvo*:spec:*_delay_agreement names the cause. Figures from .ci/run on a fresh clone of 7b3993c (433 tests passed, SIGNOFF OPEN with every failing item in signoff/pending) and `make cold` on the same commit |
| R2 | the swing leaves its band under mismatch at both supply ends | locked mismatch rows; stv_bias mended: a replica loop holds the replica tail at a settled tail node's drain voltage, and the npn arrays are separate instances (docs/stv_bias.md) | the eight *_mismatch_* rows, 30 samples at tt, from the levels benches (settled from power-up, least and greatest by stelvo/levels_extremes.py); tests/test_levels_extremes.py; tests/test_bias_mismatch.py holds the sigma of VBIAS over seeds 1 to 30 to a hand estimate from the kit's mismatch parameters | all eight rows met at 1.35, 1.50 and 1.65 V. Least swing, mean - 3 sigma: 377.5 to 378.6 mV (stv_latch) and 377.7 to 379.0 mV (stv_mux2), from 356.1 to 382.4 and 353.8 to 382.4 mV before; greatest swing, mean + 3 sigma: 431.9 to 433.1 and 430.5 to 432.4 mV, from 419.4 to 453.0 and 416.8 to 450.9 mV before. Sigma of the least swing 6.5 to 6.7 mV (stv_latch), from 8.3 to 9.5 mV. The nominal swing at tt moves by 2.5 mV over 1.35 to 1.65 V, from 31 mV. Figures from .ci/run on a fresh clone of f5b1d4f (`make signoff`); the "before" figures from signoff sim of the same benches on 1c1c792's design |
| R3 | no corner reaches the fast extreme | ff_cold corner in `make cold` with its Liberty | `make cold` (char-cold writes lib/stelvo_ff_1p65V_m40C.lib, a [[rebuilt]] entry holds it) | the ff_cold Liberty passes signoff's liberty, logic and arcs checks (leakage apart, a tool row in signoff/pending). At ff_cold the cells draw 908.2 to 929.9 uA (from 893.1 to 959.2 uA against 960) and swing 401.7 to 405.8 mV (from 390.0 to 424.9 mV). Figures from `make cold` on f5b1d4f |
| R4 | rows that share a rail fail NBL.b | half of each spacing rule from the top and bottom edges; stv_stack under signoff | the template check (tests/test_template.py: each layer 0.01 um inside its clearance fails, at it passes); the array cell stv_stack; the planted fault tests/faults/bias_nbulay_at_vcc_edge.patch (stv_bias's ntap1 where it was) | .ci/run on a fresh clone of 1d54897: stv_bias's ntap1 nBuLay and NWell now stop 0.75 um below the top edge, stv_stack is clean in drc, and with the planted patch drc of stv_stack fails on NBL.b at (102.3, 26.46), where two stv_bias meet across VCC (faults check) |
| R5 | the plan's own abutment sweep repeats signoff | arrays listed as cells | the array cells stv_abut and stv_stack in signoff/stelvo.cells.toml (stelvo/arrays.py) | .ci/run on a fresh clone of 1d54897: both clean in drc and matched in lvs (stv_abut 1,024 devices, stv_stack 192, 7 ports each). stv_abut is 64 slices in one row, 2,618.88 um long, with 63 junctions side by side: the 32 listed pairs and the 31 between pairs. stv_stack is 12 slices, with 9 junctions side by side and 11 across a shared rail (4 across VCC, each slice against its mirror image; 7 across VEE, stv_bias against every slice) |
| R6 | arrays would fail the checks that every listed cell gets | each array with a LEF, verilog = "", fixture = "" and a DC bench | signoff's lef, logic and spec checks on the arrays; the rows abut_vcc_current and stack_vcc_current (80 to 120 % of the slices' nominal current, the sum of their bands) | .ci/run on a fresh clone of 1d54897: the LEF (written by stelvo/arrays.py into build/arrays) passes; the benches stand in for logic and arcs; both arrays draw 101.5 % of the nominal sum at tt, 1.50 V and 91.8 % at ss, 1.35 V, 125 C. The benches settle from power-up: a DC operating point failed at ss_cold, 1.50 V (`make cold` on 1b56e57) |
| R7 | the port-direction check repeated signoff's liberty check | compare the xschem symbol and schematic with the LEF only | tests/test_port_directions.py; `make port-directions` in `make check` | .ci/run on a fresh clone of f8b7530 (issue "Use case 1, proof"; 281 tests passed, SIGNOFF OPEN with the faults check passing): stv_latch 9, stv_mux2 11 and stv_bias 3 ports agree |
| R8 | the layout rework breaks the fault patches | the issue "agreement" carries the three faults over | the faults check of `signoff run` on every landing; tests/test_lvs_klayout.py | after the rework the three patches were remade where the code had moved, with the same faults; all six fault items pass in .ci/run on a fresh clone of 7b3993c (433 tests passed, SIGNOFF OPEN with every failing item in signoff/pending) |
| R9 | no plain deck can name a tail source in an rc extraction | the rail bench as a command bench over $SIGNOFF_NETLIST | ser2_rails | not built (pending: stelvo*:spec:ser2_*, brief:rail-bench) |
| R10 | three issues were larger than three hours | split into smaller issues | issue sizes | followed in the issue plan |
| R11 | a failing kit LVS fails `make check` whatever the pending list says | project rows lvs-klayout:CELL, printed as open; a row whose cell matches fails | tests/test_lvs_klayout.py (judge and the command line) | .ci/run on a fresh clone of f8b7530 (issue "Use case 1, proof"; 281 tests passed, SIGNOFF OPEN with the faults check passing): every cell matches, so signoff/pending holds no lvs-klayout row. stv_bias matches since its schematic carries the ntap1 and gives QB's LVS line as Nx = 8, m = 1 |

## Use case 1, proof

| part | test or run | result |
|---|---|---|
| three planted faults (tests/faults/: stv_mux2 with A, A_N and S, S_N swapped in the generator; stv_latch with the lane from Q3's base to Q not drawn; the stv_latch tails drawn at W = 20.22 um against 20 um) | [[fault]] entries in signoff/stelvo.toml, each building only the patched cell's GDS; the same patches under `make lvs-klayout` and in tests/test_lvs_klayout.py | .ci/run on a fresh clone of f8b7530 (issue "Use case 1, proof"; 281 tests passed, SIGNOFF OPEN with the faults check passing): caught by lvs:stv_mux2, lvs:stv_latch (Q3's base a net of its own) and lvs:stv_latch (W = 20.22 against 20 um), and each also by `make lvs-klayout` ("Netlists don't match") |
| `make lvs-klayout` | tests/test_lvs_klayout.py; `make check` | .ci/run on a fresh clone of f8b7530 (issue "Use case 1, proof"; 281 tests passed, SIGNOFF OPEN with the faults check passing): stv_latch, stv_mux2 and stv_bias match |
| port directions | tests/test_port_directions.py; `make check` | .ci/run on a fresh clone of f8b7530 (issue "Use case 1, proof"; 281 tests passed, SIGNOFF OPEN with the faults check passing): stv_latch 9, stv_mux2 11 and stv_bias 3 ports agree |
| `make` installs the missing Python packages | tests/test_python_packages.py; .ci/run has no pip line | .ci/run on a fresh clone of f8b7530 (issue "Use case 1, proof"; 281 tests passed, SIGNOFF OPEN with the faults check passing), with scipy and matplotlib uninstalled beforehand: `make` installed both |

## Tests for the misses of a mutation score

A mutation score of the project's checks at ba29cf1 (seed 20261219) caught 23 of 30 mutants. Each miss now has a
test that fails on its mutant (the mutant was made by hand, the test run, the file restored), and the cases
that a reading of the tests showed missing were added. Where a new case failed on the product, the product was
mended; no case stands as a listed miss. The suite grew from 281 to 411 tests; all pass in .ci/run on a fresh
clone of 9e92236 (9 min 56 s wall, 2,206 s CPU on 8 cores, SIGNOFF OPEN with every item that fails in
signoff/pending).

| miss | test | mended in the product |
|---|---|---|
| setup and hold search with both ends passing or both failing | tests/test_char.py | none needed (the check stands; the test holds it) |
| a pin type, input or output that names no port | tests/test_spec.py | a spec file that is not text now fails with a message |
| a GDS with two top cells, an empty GDS | tests/test_template.py | none needed |
| area_of on a tree with only the LEF | tests/test_liberty.py | a garbled or non-numeric signoff report now fails and names the file, instead of being skipped |
| datasheet() with a pending :liberty row | tests/test_datasheet.py | a corner whose Liberty is missing is left out only where a pending row names the file; a row without a reason and a garbled report fail |
| `python3 -m stelvo.lef` twice into one folder | tests/test_lef.py | an unreadable GDS fails with a message |
| template numbers with no case just past them | tests/test_template.py | incomplete rail via stacks, a broken ptap1 strip, a rail pad over a pin track and a LEF checked against another cell's GDS are now refused |
| worst-of picks in both orders (hold glitch, least swing, newest report) | tests/test_char.py, tests/test_liberty.py | none needed |
| garbled limits files, trouble lines, ngspice failures | tests/test_ngspice.py, tests/test_benches.py, tests/test_function.py | the corner reader checks each key and type, refuses a corner named twice in one file, and knows "Simulation interrupted"; the function check fails on a missing netlist before ngspice runs; unreadable Liberty values (nan, inf, cut files) fail |

## Use case 1, swing over supply and mismatch

| part | test or run | result |
|---|---|---|
| stv_bias with the replica loop and npn arrays (docs/stv_bias.md) | signoff's drc, lvs, pex and lef; `make lvs-klayout`; the rows bias_tail, bias_startup_vbias and bias_startup_tail | all pass in .ci/run on a fresh clone of f5b1d4f and in `make cold` on f5b1d4f. The cell is 116.64 x 26.46 um (3086.3 um2, from 1066.9 um2) and draws 481 uA at tt, 1.50 V (from 206 uA) |
| the levels benches settle from power-up | the rows latch_swing, latch_current, latch_tail_node and the mux2 rows at every corner; 30 mismatch samples a supply | every sample reaches its states. The old DC decks found no operating point in up to 18 of 30 samples at ff_cold and settled on a second, low-current state of the first stv_bias in one sample at ss_cold and ff_cold (signoff sim on 1c1c792's design) |
| leakage in signoff's arcs check | stelvo*:arcs:*/*/leakage/cell in signoff/pending (tool) | signoff sums the fixture's stv_bias into each cell's leakage (1.947 mW against 1.230 mW at tt); the cell's own current stands in through the current rows and tests/test_liberty.py |

## Use case 1, clock buffer

| part | test or run | result |
|---|---|---|
| stv_buf_t1 under signoff | drc, lvs, pex, lef, original, logic, liberty, arcs and the rows buf_t1_swing, buf_t1_current, buf_t1_tail_node and buf_t1_delay_agreement | all pass in .ci/run on a fresh clone of 37dfcf5 and in `make cold` on 37dfcf5, leakage apart (the tool row of signoff/pending). Swing 397.2 to 406.0 mV and current 361.2 to 449.4 uA over tt, ss, ss_cold and ff_cold; agreement 8.6 to 14.5 % |
| beside sg13g2_buf_1 | datasheet docs/datasheets/stv_buf_t1.md from the same runs | 254.02 um2 against 7.26 um2; at tt, 50 ps and 10 fF, 8.9 / 12.7 ps single-ended against 62.7 / 62.4 ps; differential 9.2 / 9.0 ps at 20 ps ramps; 401.6 uA from VCC at tt, 1.50 V |
| a Liberty delay against a second simulation | tests/test_buf_t1_function.py: Y rising from A at 20 ps and 10 fF, a deck of its own on the netlists that the Liberty names | within 5 % (the extracted preview gave 6.08 ps against 6.17 ps) |

## Use case 1, abutment

| part | test or run | result |
|---|---|---|
| clearance from all four edges (docs/template.md) | tests/test_template.py: a layer 0.01 um inside its clearance fails and one at it passes, at each edge; the two planted patches fail the template check | every slice holds it. Before the mend it found stv_bias's nBuLay 0.32 um from the top edge and the SalBlock of stv_buf_t1 (0.16 um from each side) and stv_bias (0.20 um from the left). The SalBlock also failed Sal.b in signoff's drc of stv_abut on 1b56e57's first draft, where two stv_buf_t1 and a stv_buf_t1 beside a stv_bias met |
| stv_abut and stv_stack under signoff | drc, lvs, pex, lef, the benches abut_current and stack_current with the rows abut_vcc_current and stack_vcc_current | all pass in .ci/run on a fresh clone of 1d54897 (R5, R6 above) |
| planted faults | [[fault]] bias_nbulay_at_vcc_edge (drc:stv_stack) and buf_t1_salblock_at_side (drc:stv_abut) | both caught in .ci/run on a fresh clone of 1d54897: NBL.b once in stv_stack, Sal.b 8 times in stv_abut |
| the array bench against a second simulation | tests/test_arrays.py: stack_current (settled from power-up) against an operating point, schematic netlists, tt, 1.50 V | within 0.5 %. On the extracted stv_abut the settled current of .ci/run on 1d54897 (40,303.0 uA at tt, 1.50 V; 36,449.5 uA at ss) agrees within 0.005 % with the operating point of .ci/run on 1b56e57 (40,301.4 and 36,449.5 uA) |
| the composer's pin-type rule | tests/test_composer.py: type II outputs into CK and S, type I outputs into D, A and B, equal types, unknown cells, pins and instances, both orders | passes in .ci/run on a fresh clone of 1d54897 |

## Review of the plan after 76a176c

The rows of that review that this project has answered so far. The others (M1, U1, U2, U3, U5) belong to
later issues and stand in signoff/pending where they are not built.

| id | finding | fix | test or run | result |
|---|---|---|---|---|
| M2 | CI does not fit 2 cores: 1 h 11 min 25 s and 7,879 CPU-s at 76a176c | the stage table; one stv_bias a characterisation deck, each instance seeing its output impedance, events 1 ns apart; the levels benches from a held operating point; `make extract` of the characterised cells only; pytest over the cores, no test repeating a run | benchmarks/time_ci.sh on 72290bf: .ci/run on a fresh clone, `taskset -c 0,1`, empty HOME | green in 26 min 27 s, 2,918 CPU-s (2,860 user, 58 system). Stages, wall / CPU s / ngspice runs: char 221.6 / 433.3 / 78 (23.3 min wall before), pytest 275.8 / 411.5 / 87 (8.5 min before), lvs-klayout 14.8 / 27.3, signoff 1,057.6 / 2,028.0 / 252 (39 min before), the build stages 8 s together. signoff's checks, wall: spec 734.5 s, logic 491.3, arcs 439.6, faults 321.6, lvs 156.4, pex 156.3, drc 126.5. The arrays' growth is the next issue's. The same command on 1a04f07, which adds the fixture's start values, with other work on the remaining six cores: green in 31 min 18 s, 3,498 CPU-s, of which signoff 2,575 (logic 616 s and arcs 675 s of wall); the cause of the difference was not isolated |
| M3 | the clearance table covers same-layer spacing only | the table covers every rule between two layers that acts across a junction (NBL.e, NBL.c and NBL.d, pSD.j, nSDB.c, the npnG2 rules, pSD.m, TGO.e, the contact and via array rules, the wide and bent metal rules), each entry naming its rules, and a template sentence for wells of two nets; linear arrays in CI and the full ordered-pair array at a release (`make abut-all`) | tests/test_template.py: every entry 0.01 um inside its clearance fails and at it passes, at each edge, every pair of entries against its rule, the well sentence at each edge; tests/test_arrays.py: the junction counts for 4, 5 and 16 slices and a slice missing from the list; the faults check; `make abut-all` | the four slices pass the new table unchanged, so no width was spent (closest: TRANS 1.11 um from the right side of stv_latch and stv_mux2 against 1.055). In CI, stv_abut has 4n + 1 slices and 4n junctions (17 and 16 now, from 64 and 63) and stv_stack 3n slices with 20 junctions; stv_abut_all, at a release, 64 slices and 63 junctions. Both planted abutment faults are still caught (signoff's faults check on this issue's tree before its commit, 8 of 8). The abut_current bench fell from 275 to 56 CPU-s at tt, and drc, lvs, pex and lef of the six CI cells from 252 to 91 CPU-s (signoff sim and signoff run --only, three cores). benchmarks/time_ci.sh on 7d4c4d8: green in 23 min 22 s, 2,548 CPU-s on 2 cores (drc 56 s, lvs 31, pex 30 of signoff's wall, from 189, 135 and 131 on 1a04f07). `make abut-all` and `make cold` on 7d4c4d8: SIGNOFF OPEN, every open item in signoff/pending |
| U4 | the CI budget left out serial stages and fault copies | about 150 CPU-s an item for the goal and 250 for the limit, fault copies counted (README, "CI and its budget"); every stage reports its CPU/wall | the stage table of the same run | 14 items (4 cells, 2 arrays, 8 faults): 208 CPU-s an item, inside the limit and above the goal. CPU/wall on 2 cores: char 1.96, signoff 1.92, lvs-klayout 1.85, pytest 1.49, 1.84 overall. The characteriser spends 144 CPU-s a logic cell (433 s for three cells at tt and ss) |

## Repair: CI within its budget

| part | test or run | result |
|---|---|---|
| one stv_bias a characterisation deck (docs/characterisation.md) | tests/test_bias_port.py: the fit against hand pairs and garbled output; the AC deck against a known 1.5 kOhm and 0.2 pF in ngspice; each cell's heaviest grid point (150 ps, 30 fF, tt) from `make char` against a deck with one stv_bias per instance, delays within 1 % or 0.3 ps; signoff's arcs check | the fitted port is 1,595 Ohm and 0.195 pF at tt, 2,119 Ohm and 0.197 pF at ss. `signoff run --only arcs,liberty,logic` on the Liberty of this characteriser (8-core machine, while the change was made): 344 of 344 arcs items, 28 of 28 logic and 41 of 41 liberty. Before the port was added, a plain shared VBIAS failed one energy item (stv_latch D to Q at tt, 27.82 against 10.81 fJ) and moved the select arcs of stv_mux2 by up to 3.3 ps at ss, 150 ps, 30 fF |
| leakage is the cell's own | the fixture of signoff/stelvo.cells.toml puts stv_bias on a source of its own, as the characteriser does; its start values come with it | the leakage row of signoff/pending is gone: every leakage item passed in the same arcs run (stv_latch 1.230 mW at tt). Without start values for stv_bias, signoff's leakage deck found no operating point for stv_latch and stv_mux2 at ff_cold (`make cold` on 72290bf) and settled 7 % low at ss_cold; with them, the twelve leakage decks of tt, ss, ss_cold and ff_cold, rerun in ngspice outside signoff, converged to the Liberty's figures, and `make cold` on 7b3f895 passed 474 of 474 arcs items and ended SIGNOFF OPEN, every open item in signoff/pending |
| the levels benches from a held start | tests/test_levels_extremes.py: the latch bench against the old power-up deck at ss, 1.35 V, every per-state figure within 0.1; a case with a holding latch started in the wrong state fails latch_swing and latch_swing_mismatch_least; tests/test_benches.py: every node that a bench or the fixture starts is a net of the netlists | on the extracted netlists at tt, ss, ss_cold and ff_cold, every figure within 0.03 mV and 0.03 uA of the power-up decks (signoff sim, while the change was made). The 180 mismatch samples at tt took 136 s of run time instead of about 2,230 s, and every sample reached its states |

## Repair: paths of Stelvo cells driven by Stelvo cells

| part | test or run | result |
|---|---|---|
| thresholds fitted on a stv_mux2 chain; latch setup raised to its need under Stelvo drivers | rows path_clock_* and path_chain_*, signoff at tt, ss, ss_cold, ff_cold | pass; chains within 6 % per edge, rising clock 7 to 16 ps late |
| the Liberty's header | tests/test_liberty.py, its header cases; make char, make char-cold | it called the input thresholds an output pair's crossing and an arrival the crossing; it now states both thresholds; tables, attributes and Verilog unchanged |
