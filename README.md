# Stelvo

Stelvo is a library of multi-GHz current-mode bipolar cells for IHP SG13G2, built with npn13G2. It ports the
circuits of "Low Voltage Techniques for High Speed Digital Bipolar Circuits" (Razavi, Ota, Swartz): the
clock-steered 2:1 MUX and latch, two XORs, an emitter-follower line driver with a level shifter, and what is
built from them. The cells run from VCC - VEE = 1.50 V (1.35 to 1.65 V) with a 400 mV single-ended swing that
holds from -40 to 125 C.

Each cell is a slice of one height (26.46 um, docs/template.md) with an xschem schematic, a generated layout, a
LEF abstract, and later Liberty, Verilog and a datasheet. The plan is in the architecture notes shared with the
project; the project's review table is docs/review.md.

## Cells in this release

| cell | what | status |
|---|---|---|
| stv_latch | clock-steered latch, transparent while CK low | schematic, layout, LEF, Liberty, Verilog, datasheet |
| stv_mux2 | Y = S ? B : A, clock-steered pairs | schematic, layout, LEF, Liberty, Verilog, datasheet |
| stv_buf_t1 | clock buffer, one pair: type II in, type I out, Y = A; drives CK and S from Stelvo logic | schematic, layout, LEF, Liberty, Verilog, datasheet |
| stv_bias | VBIAS for every tail; I_T * R_L held constant, self-starting (docs/stv_bias.md) | schematic, layout, LEF |

Everything else of the plan stands in signoff/pending with its reason.

Two array cells, stv_abut and stv_stack, are test structures rather than library cells. They place every
slice as a block would (side by side either way round, and in rows that share VCC and VEE), so that signoff's
drc and lvs judge the junctions (docs/template.md, edges and sides). The edge clearances make every junction
clean by construction and the template check holds each slice to them, so in CI the arrays are the witness
that the kit's DRC deck agrees. Both are generated from the spec file's list of cells and grow linearly with
its length n. A third array, stv_abut_all, holds every ordered pair of slices and grows with n squared, so
only a release checks it.

| array | placement | slices | junctions |
|---|---|---|---|
| stv_abut | each slice in library order mirrored, then twice as drawn; then the library in order, closed by its first slice again, as one group mirrored left to right | 4n + 1 | 4n side by side |
| stv_stack | three rows of every slice sharing VCC and VEE, the middle row mirrored top to bottom and the top row in reverse order | 3n | 3(n - 1) side by side, n across VCC, n to 2n - 1 across VEE |
| stv_abut_all | every ordered pair of slices, the right-hand slice as drawn and then mirrored | 4n² | 4n² - 1 side by side |

In stv_abut each slice meets itself (its right side against its left), its own mirror image (the two left
sides together) and the next slice in library order as drawn and mirrored (its right side against that
slice's left and right sides). The last slice's next is the first. Every junction of the row is one of these
4n and, from three slices on, no two are alike, so no shorter row holds them all. With the four slices of this
release the row reads as follows, where ~ marks a slice mirrored left to right:

    latch~ latch latch mux2~ mux2 mux2 buf_t1~ buf_t1 buf_t1 bias~ bias bias latch~ bias~ buf_t1~ mux2~ latch~

That is 17 slices and 16 junctions. In stv_stack each slice meets its own mirror image across VCC and, with the
top row reversed, other slices across VEE. The VEE count is 2n - 1 where no slice edges of the two rows line
up (7 for this release, so 9 + 4 + 7 junctions in 12 slices). stv_abut_all has 64 slices and 63 junctions.

Block generators join cells through stelvo/composer.py, which refuses a net of unequal pin types
(docs/composer.md).

## Tools

- `signoff`, the project's sign-off command (on the machine's PATH). Only a run whose last line is
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in signoff/pending.
- The IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2): its models, xschem symbols and KLayout PCells.
- The kit's KLayout LVS deck (run_lvs.py), run on every cell by `make lvs-klayout` beside signoff's Magic and
  Netgen. Its exit code says nothing of the verdict, so stelvo/lvs_klayout.py reads the verdict from its log.
- xschem (schematics and netlists), ngspice 45, KLayout with its Python module, Magic and Netgen (inside
  signoff), GNU make, patch.
- Python 3.11 with klayout, numpy, scipy, matplotlib, pytest, pytest-xdist and jinja2 (pyproject.toml). All
  are served by PyPI here; none was replaced. `make` installs the ones that are missing (stelvo/python_packages.py).

## Use

After a fresh clone:

    make          # installs missing Python packages, builds the library in build/: netlists, layouts, LEF,
                  # extraction, Liberty, Verilog
    make check    # runs the tests (pytest), make lvs-klayout, make port-directions and the sign-off, prints
                  # signoff/pending; fails on a failed test or check and on SIGNOFF FAIL

Other targets:

| target | what it makes or does |
|---|---|
| `make python-packages` | installs the packages of pyproject.toml that are missing |
| `make netlists` | build/netlist/CELL.spice and CELL.lvs.spice from xschem |
| `make layout`, `make build/gds/CELL.gds` | the GDS of every cell and of the arrays of CI, or of one cell or array |
| `make arrays` | the schematic netlists of the arrays of CI in build/netlist and their LEF in build/arrays (not committed) |
| `make lef`, `make lef-commit` | build/lef; the second copies it over lef/ |
| `make extract` | build/extracted/CELL.spice (`signoff extract`) of the cells that the characteriser reads: the logic cells and stv_bias |
| `make char`, `make char-cold` | Liberty and Verilog from the extracted netlists at tt and ss; the Liberty alone at ss_cold and ff_cold |
| `make char-commit` | copies build/lib and build/verilog over lib/ and verilog/ |
| `make lvs-klayout` | the kit's KLayout LVS deck on each cell against build/netlist/CELL.lvs.spice; a cell with a row lvs-klayout:CELL in signoff/pending is printed as open |
| `make port-directions` | each port's direction in the xschem symbol and schematic against the LEF |
| `make signoff`, `make cold` | `signoff run` of signoff/stelvo.toml (CI) and of signoff/stelvo_cold.toml (the cold corners, outside CI) |
| `make abut-all` | builds the layout, netlist and LEF of stv_abut_all and runs `signoff run` of signoff/stelvo_abut.toml (outside CI) |
| `make datasheets` | docs/datasheets/, after `make signoff` and `make cold` |
| `make test` | pytest, spread over TEST_WORKERS processes (default nproc) |

`make char` runs 146 ngspice runs, one thread each, in a pool of CHAR_WORKERS workers (default nproc). A corner
takes 14 to fit the Liberty's thresholds on a chain of stv_mux2 (stelvo/char/thresholds.py), then one AC run of
stv_bias, 34 for stv_latch (12 grid points, its setup and hold search, and the same search with Stelvo cells
driving D and CK) and 12 each for stv_mux2 and stv_buf_t1. Each deck holds one stv_bias, and each instance in it
sees that stv_bias's output impedance as its own (docs/characterisation.md).

## CI and its budget

`.ci/run` installs the apt packages that the project uses (make, rsync, patch) and runs `make check` with an
empty HOME. It must end within 60 minutes on a machine with 2 cores, for the whole library with every use case
built, and we aim for 40. Two cores give 7,200 CPU-seconds an hour, less what a serial stage leaves idle. With
about 24 items at the end (cells, arrays, blocks, and the fault copies that rebuild and check a cell or an
array), that is about 150 CPU-seconds an item for the 40-minute goal and 250 for the limit, every stage counted:
layout, extraction, characterisation, tests and sign-off. An issue that adds an item states the CPU-seconds
that it adds, measured.

Every stage of `make check` runs through `python3 -m stelvo.stages run NAME -- COMMAND`, which appends its wall
and CPU seconds and its count of ngspice runs to build/stages.tsv. The count comes from a small ngspice wrapper
placed first on PATH for that stage. signoff is never wrapped: its runs are counted from the command lines that
it keeps in build/signoff/stelvo, and its time is split by check with signoff's own seconds from report.json.
`make check` prints the table at its end and repeats signoff's verdict as its last line. It reads like this:

| column | meaning |
|---|---|
| ran | how many times the stage ran (char runs four commands) |
| wall s, CPU s | elapsed and user plus system seconds of the stage's processes |
| CPU/wall | near 2 on a 2-core machine where a stage keeps both cores busy, near 1 where it runs serially |
| ngspice | ngspice runs of the stage; `-` where nothing was counted |

signoff runs its checks side by side, so the walls of its checks overlap and do not add up to its own row. A
figure that could not be read is shown as `-`, and one estimated from file times is marked. The table fails
`make check` when a stage is missing or its record is garbled.

benchmarks/time_ci.sh runs `.ci/run` on a fresh clone of the current commit, pinned to two cores (`taskset -c
0,1`) with an empty HOME, and prints its wall and CPU time and the stage table. On ec82366 (four cells, two
arrays, eight faults) it took 23 min 32 s and 2,526 CPU-s: char 1,091 CPU-s (146 ngspice runs: the threshold
fit and the latch's search with Stelvo drivers came with it), pytest 332, signoff 1,066, the rest under 40. On
7d4c4d8 it had taken 23 min 22 s and 2,548 CPU-s, with char at 420 and signoff at 1,640 (docs/review.md, rows
M2, U4 and M3).

## Layout of the repository

- spec/electrical.toml: every number of the electrical specification and the slice template.
- stelvo/: spec reader, template and its checks, layout generators (one per cell and array), the arrays'
  netlist and LEF writer (stelvo/arrays.py), the block composer (stelvo/composer.py), LEF writer, netlist export,
  a small bench runner (stelvo/benchrun.py), the datasheet writer, the KLayout LVS verdict
  (stelvo/lvs_klayout.py), the port-direction check (stelvo/port_directions.py), the stage table
  (stelvo/stages.py) and the Python package set-up. stelvo/char/ is the characteriser.
- benches/: the signoff benches (plain ngspice decks that print `name = value`): bias_ref, latch_levels,
  mux2_levels, buf_t1_levels, mux2_chain, bias_startup, vee_sense, and abut_current, stack_current and
  abut_all_current, the arrays' VCC current with every input held. benches/dev/ holds the design decks of stv_bias. The
  agreement benches latch_agreement and mux2_agreement are command benches (stelvo/agreement.py): they run the
  extracted netlist and the xschem netlist, its subcircuit renamed, side by side in one transient, and print
  the largest difference of their differential delays. `python3 -m stelvo.agreement CELL --corner tt` runs one
  by hand after `make`. path_timing (stelvo/path_timing.py) is a command bench too: the retimer's clock path and
  four stv_mux2 in a chain, driven and loaded by Stelvo cells, on the transistors and in OpenSTA on the committed
  Liberty. stelvo/latch_in_use.py finds the setup and hold that stv_latch needs when Stelvo cells drive it; the
  characteriser calls it, and `python3 -m stelvo.latch_in_use --corner tt` holds a Liberty to it by hand.
- xschem/: schematics and symbols, the source of truth for every netlist.
- signoff/: the locked specification and limits, the project's configurations and the pending list.
- lef/: committed LEF abstracts, written by stelvo/lef.py (`make lef-commit`).
- lib/, verilog/: committed Liberty (tt, ss, ss_cold, ff_cold) and Verilog with specify delays, written by
  stelvo/liberty.py and stelvo/verilog.py from stelvo/char's results (`make char-commit`).
- tests/: pytest; tests/cases/ holds the project's own test inputs, tests/faults/ the planted faults (patches
  that signoff's faults check and the tests apply to a copy).
- docs/: template, review table, datasheets, the stv_bias design note, the composer, the characterisation decks.
- benchmarks/: time_ci.sh times .ci/run on two cores; time_char.sh times `make char`.
- signoff/stelvo.cells.toml: the cells, benches and project rows that every configuration shares.

## Release

A release needs an empty signoff/pending, `signoff run signoff/stelvo.toml --release` ending in
SIGNOFF PASS, and `make cold` and `make abut-all` each ending in SIGNOFF PASS, all on the same commit (second
review, case 3). `make abut-all` runs signoff/stelvo_abut.toml, which holds the cells and rows of CI at tt and
ss with stv_abut_all added: drc, lvs, pex and lef of every ordered pair of slices side by side, and its bench
abut_all_current with the row abut_all_vcc_current (80 to 120 % of the nominal sum, as for the arrays of CI).
