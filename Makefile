# ============================================================================
# Makefile  Divra build, main job and tests
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build gmid ramp test pytest signoff pending clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

gmid:
	$(PYTHON) sizing/gmid.py

# ----------------------------------------------------------------------------
# Main job: the typical ramp and its plot
# ----------------------------------------------------------------------------
ramp: build
	$(SIGNOFF) sim signoff/divra.toml ramp --corner tt
	$(PYTHON) -m measure.plot build/signoff/divra.sim.ramp/spec/ramp/tt/ramp.dat build/ramp_tt.png

# ----------------------------------------------------------------------------
# Tests: unit tests, then sign-off of every configuration
# ----------------------------------------------------------------------------
test: pytest signoff

# pytest exits 5 when it collects nothing, which must not pass
pytest:
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; \
	exit $$status

signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
