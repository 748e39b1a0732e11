SHELL := /bin/bash
# Stelvo: `make` builds the library views; `make check` runs the tests and the sign-off.
PYTHON ?= python3
CELLS := stv_latch stv_mux2 stv_buf_t1 stv_bias
# The abutment arrays of every slice (stelvo/arrays.py), listed as cells under signoff. They grow linearly with the
# slice count. The ordered-pair array grows with its square, so only `make abut-all` builds and checks it.
ARRAYS := stv_abut stv_stack
RELEASE_ARRAYS := stv_abut_all
# The cells with logic, which have Liberty and Verilog (stv_bias has a bench instead).
LOGIC_CELLS := stv_latch stv_mux2 stv_buf_t1
CHAR_WORKERS ?= $(shell nproc)
TEST_WORKERS ?= $(shell nproc)
SIGNOFF_LOG := build/signoff/stelvo.out
# Each stage of `make check` records its wall and CPU seconds and its ngspice runs in build/stages.tsv
# (stelvo/stages.py); `make check` prints the table at its end.
STAGE = $(PYTHON) -m stelvo.stages run
CHECK_STAGES := python-packages netlists layout arrays lef extract char pytest lvs-klayout port-directions signoff
LVS_KLAYOUT = $(PYTHON) -m stelvo.lvs_klayout --workers $(CHAR_WORKERS) $(CELLS)
PORT_DIRECTIONS = $(PYTHON) -m stelvo.port_directions $(CELLS)
PYTEST = $(PYTHON) -m pytest -q -n $(TEST_WORKERS)

.PHONY: all python-packages netlists layout arrays lef lef-commit extract char char-cold char-commit test signoff \
	cold abut-all check reset-stages clean datasheets lvs-klayout port-directions FORCE

all: python-packages netlists layout arrays lef char

# Installs the packages of pyproject.toml that this Python lacks (pip, only the missing ones).
python-packages:
	$(STAGE) python-packages -- $(PYTHON) -m stelvo.python_packages

netlists:
	$(STAGE) netlists -- $(PYTHON) -m stelvo.netlists --out build/netlist $(CELLS)

layout:
	$(STAGE) layout -- $(PYTHON) -m stelvo.generate --out build/gds $(CELLS) $(ARRAYS)

# The arrays' schematic netlists (from the slices' xschem netlists) in build/netlist and their LEF (from their GDS)
# in build/arrays. Their LEF is not committed: it holds every rail pad of every slice.
arrays: netlists layout
	$(STAGE) arrays -- $(PYTHON) -m stelvo.arrays --gds build/gds --netlist build/netlist --lef build/arrays $(ARRAYS)

# One cell's GDS, always remade: the faults of signoff/stelvo.toml rebuild only the cell that they patch.
build/gds/%.gds: FORCE
	$(PYTHON) -m stelvo.generate --out build/gds $*

FORCE:

lef: layout
	$(STAGE) lef -- $(PYTHON) -m stelvo.lef --gds build/gds --out build/lef $(CELLS)

# Copies the slices' rebuilt LEF over the committed views; signoff's rebuilt check compares the two.
lef-commit: lef
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/

# Only what the characteriser and the agreement benches read; signoff's pex extracts every cell again in its own run.
extract: netlists layout arrays
	$(STAGE) extract -- signoff extract signoff/stelvo.toml $(LOGIC_CELLS) stv_bias

# Fits the Liberty's thresholds on a chain of stv_mux2 (stelvo/char/thresholds.py), characterises the extracted
# netlists (make extract) at tt and ss with them and writes build/lib and build/verilog; prints the ngspice runs
# per cell and corner.
char: extract
	$(STAGE) char -- $(PYTHON) -m stelvo.char.thresholds --workers $(CHAR_WORKERS) --corners tt ss
	$(STAGE) char -- $(PYTHON) -m stelvo.char --workers $(CHAR_WORKERS) --cells $(LOGIC_CELLS) --corners tt ss
	$(STAGE) char -- $(PYTHON) -m stelvo.liberty --cells $(LOGIC_CELLS) --corners tt ss
	$(STAGE) char -- $(PYTHON) -m stelvo.verilog --lib build/lib/stelvo_tt_1p50V_27C.lib $(LOGIC_CELLS)

# The Liberty of the cold corners for `make cold`, outside CI: slow-cold (ss, wcs, 1.35 V, -40 C) and fast-cold
# (ff, bcs, 1.65 V, -40 C), in build/lib.
char-cold: extract
	$(PYTHON) -m stelvo.char.thresholds --workers $(CHAR_WORKERS) --corners ss_cold ff_cold
	$(PYTHON) -m stelvo.char --workers $(CHAR_WORKERS) --cells $(LOGIC_CELLS) --corners ss_cold ff_cold
	$(PYTHON) -m stelvo.liberty --cells $(LOGIC_CELLS) --corners ss_cold ff_cold

# Copies the rebuilt Liberty and Verilog over the committed views; signoff's rebuilt check compares them.
# Run `make char-cold` first to commit the cold Liberty (ss_cold and ff_cold) too.
char-commit: char
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

test: python-packages
	$(PYTEST)

# The kit's KLayout LVS deck on each cell against build/netlist/CELL.lvs.spice, the verdict read from its log;
# a cell with a row lvs-klayout:CELL in signoff/pending is printed as open.
lvs-klayout: netlists layout
	$(LVS_KLAYOUT)

# Each port's direction in the xschem symbol and schematic against the committed LEF.
port-directions:
	$(PORT_DIRECTIONS)

signoff:
	mkdir -p build/signoff
	$(STAGE) signoff -- signoff run signoff/stelvo.toml 2>&1 | tee $(SIGNOFF_LOG); exit $${PIPESTATUS[0]}

# The cold corners, slow-cold (ss, wcs, 1.35 V, -40 C) and fast-cold (ff, bcs, 1.65 V, -40 C), beside tt;
# outside CI (signoff/stelvo_cold.limits.toml).
cold: char-cold
	mkdir -p build/signoff
	signoff run signoff/stelvo_cold.toml 2>&1 | tee build/signoff/stelvo_cold.out; exit $${PIPESTATUS[0]}

# Every ordered pair of slices side by side (stv_abut_all) beside the cells of CI, at tt and ss; outside CI
# (signoff/stelvo_abut.toml).
abut-all: extract
	$(PYTHON) -m stelvo.generate --out build/gds $(RELEASE_ARRAYS)
	$(PYTHON) -m stelvo.arrays --gds build/gds --netlist build/netlist --lef build/arrays $(RELEASE_ARRAYS)
	mkdir -p build/signoff
	signoff run signoff/stelvo_abut.toml 2>&1 | tee build/signoff/stelvo_abut.out; exit $${PIPESTATUS[0]}

# The stages after `all` call their tools directly: a sub-make would build the netlists and layouts again. The
# stage table comes last, then signoff's verdict again; make check fails on a failed sign-off and on a stage
# table that cannot be read.
check: reset-stages all
	$(STAGE) pytest -- $(PYTEST)
	$(STAGE) lvs-klayout -- $(LVS_KLAYOUT)
	$(STAGE) port-directions -- $(PORT_DIRECTIONS)
	@echo "== signoff/pending"; cat signoff/pending
	mkdir -p build/signoff
	$(STAGE) signoff -- signoff run signoff/stelvo.toml 2>&1 | tee $(SIGNOFF_LOG); signoff_status=$${PIPESTATUS[0]}; \
	  $(PYTHON) -m stelvo.stages table --expect $(CHECK_STAGES); table_status=$$?; \
	  tail -n 1 $(SIGNOFF_LOG); [ $$signoff_status -eq 0 ] && [ $$table_status -eq 0 ]

# A new stage table for each `make check`.
reset-stages:
	rm -f build/stages.tsv

clean:
	rm -rf build

# Needs both runs in build/signoff: `make signoff` and `make cold`.
datasheets:
	$(PYTHON) -m stelvo.datasheet --run stelvo="make signoff" --run stelvo_cold="make cold" $(LOGIC_CELLS)
