SHELL := /bin/bash
# Stelvo: `make` builds the library views; `make check` runs the tests and the sign-off.
PYTHON ?= python3
CELLS := stv_latch stv_mux2 stv_bias
SIGNOFF_LOG := build/signoff/stelvo.out

.PHONY: all netlists layout lef lef-commit extract test signoff cold check clean datasheets

all: netlists layout lef

netlists:
	$(PYTHON) -m stelvo.netlists --out build/netlist $(CELLS)

layout:
	$(PYTHON) -m stelvo.generate --out build/gds $(CELLS)

lef: layout
	$(PYTHON) -m stelvo.lef --gds build/gds --out build/lef $(CELLS)

# Copies the rebuilt LEF over the committed views; signoff's rebuilt check compares the two.
lef-commit: lef
	cp build/lef/*.lef lef/

extract: netlists layout
	signoff extract signoff/stelvo.toml

test:
	$(PYTHON) -m pytest -q

signoff:
	mkdir -p build/signoff
	signoff run signoff/stelvo.toml 2>&1 | tee $(SIGNOFF_LOG); exit $${PIPESTATUS[0]}

# The slow-cold corner (ss, wcs, 1.35 V, -40 C), outside CI (signoff/stelvo_cold.limits.toml).
cold:
	mkdir -p build/signoff
	signoff run signoff/stelvo_cold.toml 2>&1 | tee build/signoff/stelvo_cold.out; exit $${PIPESTATUS[0]}

check: all
	$(PYTHON) -m pytest -q
	@echo "== signoff/pending"; cat signoff/pending
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

# Needs both runs in build/signoff: `make signoff` and `make cold`.
datasheets:
	$(PYTHON) -m stelvo.datasheet --run stelvo="make signoff" --run stelvo_cold="make cold" stv_latch stv_mux2
