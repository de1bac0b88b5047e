# Orvet: what a designer asks for.
#   make datasheet   characterise bgr_core (schematic and extracted views) and write its datasheet
#   make test        the test suite that CI runs (gates, planted faults, unmet list)
#   make signoff     layout, DRC, LVS and RC extraction of bgr_core
#   make rawsweep    the independent raw sweep, compared with the schematic datasheet run
#   make unmet       print the unmet list from the last results
# Every target installs what it is missing first (Python venv, KLayout-PEX venv).

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON311 ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
BUILD := build
RESULTS := $(BUILD)/results
DATASHEET := blocks/bgr/cace/bgr_core.yaml

.PHONY: setup datasheet test signoff layout rawsweep unmet judge mc500 release clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

setup: $(VENV)/.installed
	$(PY) -c "from orvet.signoff import pex; pex.ensure_kpex()"

# Schematic view, then layout + sign-off + RC extraction, then the extracted view,
# then the generated datasheet (blocks/bgr/docs/bgr_core_datasheet.md).
datasheet: setup
	$(PY) -m orvet run $(DATASHEET) --view schematic --jobs $(JOBS) --out $(RESULTS)/bgr_core_schematic.json
	$(PY) -m orvet rawsweep --jobs $(JOBS) --compare $(RESULTS)/bgr_core_schematic.json
	$(PY) -m orvet signoff --jobs $(JOBS)
	$(PY) -m orvet run $(DATASHEET) --view extracted --extracted-netlist $(BUILD)/signoff/pex/bgr_core_rc.spice \
	    --jobs $(JOBS) --out $(RESULTS)/bgr_core_extracted.json
	$(PY) -m orvet rawsweep --points --netlist $(BUILD)/signoff/pex/bgr_core_rc.spice \
	    --run-dir $(BUILD)/rawsweep/extracted --jobs $(JOBS) --compare $(RESULTS)/bgr_core_extracted.json
	$(PY) -m orvet judge --results $(RESULTS)/bgr_core_schematic.json $(RESULTS)/bgr_core_extracted.json
	$(PY) -m orvet report --results $(RESULTS)/bgr_core_schematic.json $(RESULTS)/bgr_core_extracted.json

signoff: setup
	$(PY) -m orvet signoff --jobs $(JOBS)

rawsweep: setup
	$(PY) -m orvet run $(DATASHEET) --view schematic --jobs $(JOBS) --out $(RESULTS)/bgr_core_schematic.json
	$(PY) -m orvet rawsweep --jobs $(JOBS) --compare $(RESULTS)/bgr_core_schematic.json

judge unmet: setup
	$(PY) -m orvet $@

# CI's command (README): every gate, every planted fault, the unmet list.
test: setup
	ORVET_JOBS=$(JOBS) $(PY) -m pytest -v -rfE --durations=15 tests

mc500 release:
	@echo "make $@: not built yet (K6 / K7 stand on the unmet list)"; exit 1

clean:
	rm -rf $(BUILD)
