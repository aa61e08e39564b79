# vigillatch build and test

# Prefer the kit tools' Python, which carries the klayout module
BASE_PYTHON ?= $(firstword $(wildcard $(PYTHON_EXE) /opt/eda/bin/python3) python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PDK := ihp-sg13g2

# Print a step's wall and CPU time (children included) after it
TIMED = bash -c 'TIMEFORMAT="=== $$0: %R s wall, %U s user, %S s system"; time "$$@"'

# Take the cores that this process may use, so a run pinned with taskset shares them
CORES := $(shell nproc)
SIGNOFF = signoff run -j $(CORES)

.PHONY: all setup cells library guard views block blocksim test unit signoff benchmark clean

all: library

# install the project's Python packages into its own venv
$(VENV)/installed: pyproject.toml
	$(TIMED) venv $(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(TIMED) pip $(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -e ".[test]"
	touch $@

setup: $(VENV)/installed
	@command -v magic >/dev/null || { echo "magic is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }

# draw every cell under build/
cells: setup
	$(TIMED) cells $(PYTHON) -m vigillatch.build

# extract, characterise and write the models
library: cells
	$(TIMED) extract signoff extract signoff/vigillatch.toml
	$(TIMED) characterise $(PYTHON) -m vigillatch.characterise
	$(TIMED) verilog $(PYTHON) -m vigillatch.verilog
	$(TIMED) compare $(PYTHON) -m vigillatch.compare

# copy the built views into the committed folders (never run in CI)
views: library block
	rm -rf cells lef lib verilog
	mkdir -p cells lef lib verilog
	for folder in build/cells/*; do \
		mkdir -p cells/$$(basename $$folder); \
		cp $$folder/*.cdl $$folder/*.tcl cells/$$(basename $$folder)/; \
	done
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/kit_comparison.md doc/
	cp build/rf4x4/timing.md doc/rf4x4_timing.md

# guard rings and node spacing of every bit
guard: cells
	$(TIMED) guard $(PYTHON) -m vigillatch.guard

# place, route, stream and time the register-file block
block: library
	$(TIMED) block-flow openroad -no_init -exit blocks/rf4x4/flow.tcl
	$(TIMED) taps $(PYTHON) -m vigillatch.taps build/rf4x4/rf4x4.def
	$(TIMED) stream $(PYTHON) blocks/rf4x4/stream.py
	$(TIMED) block-timing $(PYTHON) -m vigillatch.blocktiming

# write and read back every word of the register-file block on the committed models
blocksim:
	mkdir -p build/rf4x4
	$(TIMED) blocksim-compile iverilog -gspecify -o build/rf4x4/tb_rf4x4.vvp \
		blocks/rf4x4/tb_rf4x4.v blocks/rf4x4/rf4x4.v verilog/*.v
	$(TIMED) blocksim vvp -n build/rf4x4/tb_rf4x4.vvp

unit: setup
	$(TIMED) unit-tests $(PYTHON) -m pytest tests

signoff: library block
	$(TIMED) signoff $(SIGNOFF) signoff/vigillatch.toml
	$(TIMED) signoff-skew $(SIGNOFF) signoff/vigillatch_skew.toml
	$(TIMED) failures $(PYTHON) -m vigillatch.benches.failures --output build/storage/failures.md

test: library unit guard block signoff

# time one table as one ngspice run and as one run a point
benchmark: library
	$(PYTHON) -m vigillatch.characterise.benchmark

clean:
	rm -rf build
