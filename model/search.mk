# MODEL
# Verilator builds of the model testbenches. No -march=native, which gcc 12.2 miscompiles on some hosts.
BUILD ?= build
MODEL_DIR := $(BUILD)/model
MODEL_COMMON := model/tutsa_model_pkg.sv model/tutsa_model.sv model/search.mk
SEARCH_BINARY := $(MODEL_DIR)/search/tutsa_search_tb
MODEL_BINARY := $(MODEL_DIR)/conversion/tutsa_model_tb
VERILATOR_FLAGS := --binary --timescale 1ns/1ps --build-jobs 2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM

.PHONY: model
model: $(SEARCH_BINARY) $(MODEL_BINARY)

$(SEARCH_BINARY): rtl/tutsa_config.sv model/tutsa_search_tb.sv $(MODEL_COMMON)
	@mkdir -p $(dir $@)
	verilator $(VERILATOR_FLAGS) --top-module tutsa_search_tb --Mdir $(dir $@)obj -o $(abspath $@) \
	  model/tutsa_model_pkg.sv model/tutsa_model.sv rtl/tutsa_config.sv model/tutsa_search_tb.sv \
	  > $(dir $@)build.log 2>&1 || { tail -20 $(dir $@)build.log; exit 1; }

$(MODEL_BINARY): model/tutsa_model_tb.sv $(MODEL_COMMON)
	@mkdir -p $(dir $@)
	verilator $(VERILATOR_FLAGS) --top-module tutsa_model_tb --Mdir $(dir $@)obj -o $(abspath $@) \
	  model/tutsa_model_pkg.sv model/tutsa_model.sv model/tutsa_model_tb.sv \
	  > $(dir $@)build.log 2>&1 || { tail -20 $(dir $@)build.log; exit 1; }

# SPREAD OVER 101 SEEDS
# The spread bench over 101 mismatch draws at tt, about 12 minutes of CPU. The summary counts the runs that
# printed no figures, so a failed draw is recorded and not dropped.
SPREAD_SEEDS := $(BUILD)/sweeps/spread
.PHONY: spread-seeds
spread-seeds: all
	signoff sim signoff/tutsa.toml spread --corner tt --samples 101 -j 2 --out $(SPREAD_SEEDS); \
	  status=$$?; $(PYTHON) model/spread_summary.py $(SPREAD_SEEDS) | tee $(SPREAD_SEEDS)/summary.txt; exit $$status
