# Orvet: what a designer asks for, for the block folder BLOCK (default blocks/bgr).
#   make datasheet   characterise the block's cell (schematic and extracted views) and write
#                    its datasheet under build/<block>/docs
#   make docs        refresh the committed datasheet in the block's docs/ from the last results
#   make test        the test suite that CI runs (gates, planted faults, unmet list)
#   make signoff     layout, DRC (with antenna rules), LVS and RC extraction of the block's cell
#   make rawsweep    the independent raw sweep, compared with the schematic datasheet run
#   make unmet       print the unmet list from the last results
# Every target installs what it is missing first (Python venv, KLayout-PEX venv).
# Each step's log: build/<block>/run/<view>/run.log (datasheet runs),
# build/<block>/signoff/signoff_report.txt and its drc/, lvs/, pex/ folders (sign-off).

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON311 ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
BUILD := build
BLOCK ?= blocks/bgr
ORVET := $(PY) -m orvet

.PHONY: setup datasheet docs test signoff rawsweep unmet judge mc500 release clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

setup: $(VENV)/.installed
	$(PY) -c "from orvet.signoff import pex; pex.ensure_kpex()"

# Schematic view, then layout + sign-off + RC extraction, then the extracted view,
# then the generated datasheet (build/<block>/docs/<cell>_datasheet.md).
datasheet: setup
	$(ORVET) run --block $(BLOCK) --view schematic --jobs $(JOBS)
	$(ORVET) rawsweep --block $(BLOCK) --jobs $(JOBS) --compare
	$(ORVET) signoff --block $(BLOCK) --jobs $(JOBS)
	$(ORVET) run --block $(BLOCK) --view extracted --jobs $(JOBS)
	$(ORVET) rawsweep --block $(BLOCK) --view extracted --jobs $(JOBS) --compare
	$(ORVET) judge --block $(BLOCK)
	$(ORVET) report --block $(BLOCK)

# The committed copy of the datasheet (the block's docs/), from the last results.
docs: setup
	$(ORVET) report --block $(BLOCK) --publish

signoff: setup
	$(ORVET) signoff --block $(BLOCK) --jobs $(JOBS)

rawsweep: setup
	$(ORVET) run --block $(BLOCK) --view schematic --jobs $(JOBS)
	$(ORVET) rawsweep --block $(BLOCK) --jobs $(JOBS) --compare

judge unmet: setup
	$(ORVET) $@ --block $(BLOCK)

# CI's command (README): every gate, every planted fault, the unmet list.
test: setup
	ORVET_JOBS=$(JOBS) $(PY) -m pytest -v -rfE --durations=15 tests

mc500 release:
	@echo "make $@: not built yet (K6 / K7 stand on the unmet list)"; exit 1

clean:
	rm -rf $(BUILD)
