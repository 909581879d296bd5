SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/tutsa_*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test signoff unit-tests python-packages plots thresholds clean
all: netlists benches/reset_grouping.inc cosim

# NETLISTS
netlists: $(NETLISTS)

# xschem comments out the top .subckt card; the higher levels include these files, so it is restored.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../$(BUILD)/xschem -N $*.spice $*.sch > ../$(BUILD)/xschem/$*.log 2>&1
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# BENCH DATA
benches/reset_grouping.inc: tools/grouping.py
	$(PYTHON) tools/grouping.py $@

-include rtl/cosim.mk

# TESTS
test: all unit-tests signoff

python-packages:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

unit-tests: python-packages
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# THRESHOLD SWEEP
# The sign-off row runs each corner at its own temperature only. This runs both ends of every corner, about
# 30 to 60 minutes of one thread a run, and keeps each run's figures in build/thresholds.
THRESHOLD_CORNERS := tt ss_cold ff_hot
thresholds: all
	@mkdir -p $(BUILD)/thresholds
	@status=0; for corner in $(THRESHOLD_CORNERS); do \
	  signoff sim signoff/tutsa.toml threshold --corner $$corner --samples 0 --at temp=-40,85 \
	    > $(BUILD)/thresholds/$$corner.log 2>&1 || status=1; \
	  for run in $(BUILD)/signoff/tutsa.sim.threshold/spec/threshold/$${corner}_temp_*; do \
	    cp $$run/command.log $(BUILD)/thresholds/$$(basename $$run).txt 2>/dev/null || status=1; \
	    echo "== $$(basename $$run)"; grep -E 'threshold_error|budget|sigma' $$run/command.log || status=1; \
	  done; \
	done; exit $$status

# PLOTS
# Drawn from the residue bench of the last signoff run; the PNG is committed with this rule as its generator.
plots:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_residue.py $(BUILD)/signoff/tutsa/spec/residue/tt doc/residue_tt.png 1.2 \
	  "tt, 27 C, 1.2 V, schematic, residue bench of signoff run signoff/tutsa.toml"

clean:
	rm -rf $(BUILD)
