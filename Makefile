# FERAL: cells, views, Liberty, kit checks and sign-off.
#   make all     every cell, the merged views and Liberty at the three corners
#   make test    every build step, unit tests, then signoff run
#   make cells   every cell under build/, then merged views
#   make char    Liberty of one corner (CORNER=typ|slow|fast) from the extracted netlists
#   make views   copy built LEF, Liberty and Verilog into lef/, lib/ and verilog/
#   make drc lvs the kit's own DRC and LVS scripts on each cell

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
JOBS ?= $(shell nproc)
CORNER ?= typ
CORNERS = typ slow fast
KIT = $(PDK_ROOT)/ihp-sg13g2
KIT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
# Run the package from this tree, so a patched copy (signoff faults) builds its own sources.
FERAL = PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m
CELLS = $(shell PYTHONPATH=$(CURDIR) $(VENV)/bin/python -c 'from feral.cells import CELLS; print(*CELLS)')

.PHONY: all install cells extract char chars views rows drc lvs test unit signoff check-kit clean

all: cells chars

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the kit lives at \$$PDK_ROOT/ihp-sg13g2)" >&2; exit 2; }
	@test -f "$(KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json" || { echo "make: $(KIT): no ihp-sg13g2 kit there" >&2; exit 2; }

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: install check-kit
	$(FERAL) feral.gen --all --build build

# The kit's inverter too: benches/kitcmp.sp and its test compare fe_inv_1 with it.
extract: cells
	signoff extract signoff/feral.toml
	signoff extract signoff/feral.toml sg13g2_inv_1

# Liberty of CORNER; at typ also the Verilog with specify delays
char: extract
	$(FERAL) feral.char --corner $(CORNER) --build build --jobs $(JOBS)

chars: extract
	@for corner in $(CORNERS); do \
	  $(FERAL) feral.char --corner $$corner --build build --jobs $(JOBS) || exit 1; \
	done

views: cells chars
	mkdir -p lef lib verilog
	rm -f lef/*.lef lib/*.lib verilog/*.v
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Each cell stands between two fe_tap, as in a row: the cells carry no ties of their own.
rows: cells
	@for cell in $(CELLS); do $(FERAL) feral.gen --row $$cell --build build || exit 1; done

drc: rows
	@for cell in $(CELLS); do \
	  echo "== kit DRC: row_$$cell"; \
	  $(KIT_PYTHON) $(KIT)/libs.tech/klayout/tech/drc/run_drc.py --path=build/rows/row_$$cell.gds \
	    --topcell=row_$$cell --run_dir=build/drc/$$cell --no_density > build/drc/$$cell.log 2>&1; \
	  tail -n 3 build/drc/$$cell.log; \
	done

lvs: rows
	@for cell in $(CELLS); do \
	  echo "== kit LVS: row_$$cell"; \
	  $(KIT_PYTHON) $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/rows/row_$$cell.gds \
	    --netlist=build/rows/row_$$cell.cdl --topcell=row_$$cell --run_dir=build/lvs/$$cell \
	    > build/lvs/$$cell.log 2>&1; \
	  grep -E "Status|Outcome" build/lvs/$$cell.log; \
	done

# Some tests read build/extracted and build/lib, so make test characterises first.
unit: install check-kit
	$(FERAL) pytest -q

signoff: cells chars
	signoff run signoff/feral.toml

test: chars unit signoff

clean:
	rm -rf build
