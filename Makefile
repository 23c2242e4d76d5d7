# rutile library

PYTHON ?= python3
# Cores for every pool: pytest, cell builds, characterisation, make seeds and sign-off.
# The default is every core in the affinity mask that make runs with.
CORES ?= $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')
export RUTILE_CORES = $(CORES)
CELLS = rut_maj3_1 rut_gg_1 rut_filt_1 rut_tmrdff_1

VENV = .venv
RUTILE = $(VENV)/bin/rutile
PYTEST = $(VENV)/bin/pytest
STAGE = $(PYTHON) tools/stage.py

# The stamp is touched only after pip succeeds, so a failed install is retried on the next run.
INSTALLED = $(VENV)/installed

.PHONY: library check views seeds clean

library: $(INSTALLED)
	$(RUTILE) schem $(CELLS)
	$(RUTILE) build --no-decks $(CELLS)
	$(RUTILE) char $(CELLS) --corner typ,slow
	$(RUTILE) verilog

# Cells are generated without the kit decks because sign-off runs DRC and LVS once.
# Each pytest worker's own pools get one core, so that the workers together stay within CORES.
# Tests that share a module fixture carry one xdist group, so loadgroup keeps them in one worker.
# Sign-off runs the separation fault's command on a clean copy without its build, so the case is built here.
check: $(INSTALLED)
	$(STAGE) pytest -- env RUTILE_CORES=1 $(PYTEST) -n $(CORES) --dist loadgroup -p no:cacheprovider
	$(STAGE) schem -- $(RUTILE) schem $(CELLS)
	$(STAGE) cells -- $(RUTILE) build --no-decks $(CELLS)
	$(STAGE) stack -- $(RUTILE) stack $(CELLS)
	$(STAGE) access -- $(RUTILE) access $(CELLS)
	$(STAGE) cases -- $(VENV)/bin/python tools/case.py separation build --no-decks rut_sep_test
	$(STAGE) char -- $(RUTILE) char $(CELLS) --corner typ,slow
	$(STAGE) verilog -- $(RUTILE) verilog
	$(STAGE) datasheets -- $(RUTILE) datasheet --check $(CELLS)
	$(STAGE) signoff -- signoff run -j $(CORES) signoff/rutile.toml

$(INSTALLED): pyproject.toml
	$(STAGE) install -- sh -c '$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --disable-pip-version-check -e ".[test]"'
	touch $@

# CI never runs this target, so the rebuilt check compares the committed views with a fresh build.
# The models are written again after the copy, because rutile verilog reads the committed Liberty.
views: $(INSTALLED)
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(RUTILE) verilog
	cp build/verilog/*.v verilog/

# A score of the router, not a gate: builds a template for a list of seeds without the decks.
CELL ?= rut_maj3_1
SEEDS ?= 1-24
seeds: $(INSTALLED)
	$(VENV)/bin/python tools/seeds.py $(CELL) --seeds $(SEEDS)

clean:
	rm -rf build
