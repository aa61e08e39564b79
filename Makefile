# vigillatch build and test

# Prefer the kit tools' Python, which carries the klayout module
BASE_PYTHON ?= $(firstword $(wildcard $(PYTHON_EXE) /opt/eda/bin/python3) python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup library views test unit signoff clean

all: library

# install the project's Python packages into its own venv
$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -e ".[test]"
	touch $@

setup: $(VENV)/installed
	@command -v magic >/dev/null || { echo "magic is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }

# build every cell under build/ and extract it for characterisation
library: setup
	$(PYTHON) -m vigillatch.build
	signoff extract signoff/vigillatch.toml

# copy the built views into the committed folders (never run in CI)
views: library
	rm -rf cells lef
	mkdir -p cells lef
	for folder in build/cells/*; do \
		mkdir -p cells/$$(basename $$folder); \
		cp $$folder/*.cdl $$folder/*.tcl cells/$$(basename $$folder)/; \
	done
	cp build/lef/*.lef lef/

unit: setup
	$(PYTHON) -m pytest tests

signoff: library
	signoff run signoff/vigillatch.toml
	signoff run signoff/vigillatch_skew.toml

test: library unit signoff

clean:
	rm -rf build
