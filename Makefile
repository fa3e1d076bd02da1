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

.PHONY: all build venv gmid crossings noise-check ramp div-sweep model-sweep test pytest signoff pending clean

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

# the drawn blocks, one script each in layout/
DRAWN := dac_core divider vref_buffer pgood_comp

layout:
	@for block in $(DRAWN); do \
	    echo "layout/$$block.py"; \
	    $(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/$$block.py || exit 1; \
	done

layout-png: layout
	@for block in $(DRAWN); do \
	    $(KLAYOUT_ENV) $(KLAYOUT) -zz -rd block=$$block -r layout/picture.py || exit 1; \
	done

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

# thermal noise of rppd and on switches against 4kTR, at tt
noise-check:
	rm -rf build/noise_check
	mkdir -p build/noise_check
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/noise_check/
	cd build/noise_check && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/blocks/noise_check.sp > run.log 2>&1
	grep -E "^[a-z_]+ = " build/noise_check/run.log

# ----------------------------------------------------------------------------
# Main job: the typical ramp and its plot
# ----------------------------------------------------------------------------
ramp: build venv
	$(SIGNOFF) sim signoff/divra.toml ramp --corner tt
	$(PYTHON) -m measure.plot build/signoff/divra.sim.ramp/spec/ramp/tt/ramp.dat build/ramp_tt.png

# ----------------------------------------------------------------------------
# DIV sweep: the whole-IP ramp at DIV = 1, 2 and 3 with SEQ low, outside CI
# ----------------------------------------------------------------------------
# The three runs take one core each. A failed run still gets its row in the
# table, and the target then fails.
DIV_SWEEP := build/div_sweep

div-sweep: build venv
	@$(SIGNOFF) sim benches/div_sweep.toml ramp --corner tt --samples 0 --at div=1,2,3 -j 3 \
	    --out $(DIV_SWEEP)/runs; status=$$?; \
	$(PYTHON) -m measure.div_sweep $(DIV_SWEEP)/runs/spec/ramp $(DIV_SWEEP)/div_sweep.md || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Each plot's runs have a folder of their own under build/plots, and a run
# whose tables are all there is reused. Delete the folder to run it again.
# The ramp and steps runs take three cores each, so run these targets
# without -j.
PLOT_RUNS    := build/plots
PLOT_CORNERS := tt,ss_cold,ff_hot
STEP_SAMPLES := 9
CURVES       := $(PYTHON) -m measure.curves
RAMP_TABLES  := $(foreach corner,tt ss_cold ff_hot,$(PLOT_RUNS)/ramp/spec/ramp/$(corner)/ramp.dat)
RAMP_ARGUMENTS = $(foreach table,$(RAMP_TABLES),$(word 6,$(subst /, ,$(table)))=$(table))
STEP_TABLES  := $(foreach sample,$(shell seq $(STEP_SAMPLES)),$(PLOT_RUNS)/steps/spec/steps/tt_sample_$(sample)/steps.dat)

.PHONY: plots plot-ramp plot-steps plot-pgood plot-stability plot-noise

# $(call plot_run,BENCH,OPTIONS,TABLES)
define plot_run
	@for table in $(3); do \
	    if [ ! -f $$table ]; then \
	        $(SIGNOFF) sim signoff/divra.toml $(1) $(2) --out $(PLOT_RUNS)/$(1) || exit 1; \
	        break; \
	    fi; \
	done
endef

plots: plot-ramp plot-steps plot-pgood plot-stability plot-noise layout-png

plot-ramp: build venv
	$(call plot_run,ramp,--corner $(PLOT_CORNERS) --samples 0 -j 3,$(RAMP_TABLES))
	$(CURVES) ramp doc/ramp_corners.png $(RAMP_ARGUMENTS)
	$(CURVES) current doc/current_corners.png $(RAMP_ARGUMENTS)

plot-steps: build venv
	$(call plot_run,steps,--corner tt --samples $(STEP_SAMPLES) -j 3,$(STEP_TABLES))
	$(CURVES) steps doc/steps_tt.png tt $(STEP_TABLES)

plot-pgood: build venv
	$(call plot_run,pgood,--corner tt --samples 0,$(PLOT_RUNS)/pgood/spec/pgood/tt/pgood.dat)
	$(CURVES) pgood doc/pgood_tt.png tt $(PLOT_RUNS)/pgood/spec/pgood/tt/pgood.dat

plot-stability: build venv
	$(call plot_run,stability,--corner tt --samples 0,$(PLOT_RUNS)/stability/spec/stability/tt/stability_code0.dat)
	$(CURVES) stability doc/stability_tt.png tt $(PLOT_RUNS)/stability/spec/stability/tt

plot-noise: build venv
	$(call plot_run,noise,--corner tt --samples 0,$(PLOT_RUNS)/noise/spec/noise/tt/noise_done.dat)
	$(CURVES) noise doc/noise_tt.png tt $(PLOT_RUNS)/noise/spec/noise/tt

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

# The configurations run side by side, each line marked with its name. The
# channel's configuration takes two runs a core, because it starts its
# longest runs, the whole-IP dips, last, and with one run a core the cores
# idled while only those were left.
CORES        := $(shell nproc)
CHANNEL_JOBS := $(shell echo $$(( 2 * $(CORES) )))

signoff: build venv
	@pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    jobs=$(CORES); \
	    if [ $$name = divra ]; then jobs=$(CHANNEL_JOBS); fi; \
	    echo "== signoff run -j $$jobs $$config"; \
	    ( set -o pipefail; $(SIGNOFF) run -j $$jobs $$config 2>&1 | sed -u "s/^/$$name: /" ) & \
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
