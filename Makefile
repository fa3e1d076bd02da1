# ============================================================================
# Makefile  Divra build, main job and tests
# ============================================================================
SHELL   := /bin/bash
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# The post-processors, the tests and the plot run in a virtual environment
# of their own. PATH is exported so that signoff's post commands find it.
HOST_PYTHON := $(shell command -v python3)
VENV        := build/venv
PYTHON      := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv gmid crossings ramp model-sweep test pytest signoff pending clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: build/rtl/sequencer.vvp layout

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# KLayout finds the SG13_dev PCells through KLAYOUT_PATH
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout:
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/dac_core.py

layout-png: layout
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/dac_core_png.py

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

gmid: venv
	$(PYTHON) sizing/gmid.py

# block benches at the corner crossings, outside sign-off
crossings: venv
	$(PYTHON) benches/blocks/crossings.py

# ----------------------------------------------------------------------------
# Main job: the typical ramp and its plot
# ----------------------------------------------------------------------------
ramp: build venv
	$(SIGNOFF) sim signoff/divra.toml ramp --corner tt
	$(PYTHON) -m measure.plot build/signoff/divra.sim.ramp/spec/ramp/tt/ramp.dat build/ramp_tt.png

# ----------------------------------------------------------------------------
# Model Monte Carlo: 10,000 ramps at each corner and DIV setting
# ----------------------------------------------------------------------------
model-sweep: build venv
	$(SIGNOFF) sim signoff/divra.toml model --samples 0 -j 3
	$(PYTHON) -m model.sweep build/signoff/divra.sim.model/spec/model build/model_sweep.md

# ----------------------------------------------------------------------------
# Tests: unit tests, then sign-off of every configuration
# ----------------------------------------------------------------------------
test: pytest signoff

# pytest exits 5 when it collects nothing, which must not pass
pytest: venv
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; \
	exit $$status

# The configurations run side by side, each line marked with its name
signoff: build venv
	@pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    ( set -o pipefail; $(SIGNOFF) run $$config 2>&1 | sed -u "s/^/$$name: /" ) & \
	    pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
