# RTL TESTBENCHES
# The self-checking testbench around the model (Verilator) and the reset test (Icarus). benches/rtl.py builds
# both into its own run folder through this file.
BUILD ?= build
RTL_DIR := $(BUILD)/rtl
RTL_BENCH := $(RTL_DIR)/bench/tutsa_config_tb
RTL_RESET := $(RTL_DIR)/reset/tutsa_config_reset_tb.vvp
RTL_BENCH_SOURCES := model/tutsa_model_pkg.sv model/tutsa_model.sv rtl/tutsa_config.sv rtl/tutsa_config_case.sv \
  rtl/tutsa_config_tb.sv
# PINMISSING is off because the testbench leaves the model's normal-mode inputs at their defaults.
RTL_VERILATOR_FLAGS := --binary --timescale 1ns/1ps --build-jobs 2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
  -Wno-UNUSEDPARAM -Wno-BLKSEQ -Wno-SYNCASYNCNET -Wno-PINMISSING

.PHONY: rtl
rtl: $(RTL_BENCH) $(RTL_RESET)

$(RTL_BENCH): $(RTL_BENCH_SOURCES) rtl/rtl.mk
	@mkdir -p $(dir $@)
	rm -f $@
	verilator $(RTL_VERILATOR_FLAGS) --top-module tutsa_config_tb --Mdir $(dir $@)obj -o $(abspath $@) \
	  $(RTL_BENCH_SOURCES) > $(dir $@)build.log 2>&1 || { tail -20 $(dir $@)build.log; exit 1; }

$(RTL_RESET): rtl/tutsa_config.sv rtl/tutsa_config_reset_tb.sv rtl/rtl.mk
	@mkdir -p $(dir $@)
	rm -f $@
	iverilog -g2012 -o $@ rtl/tutsa_config.sv rtl/tutsa_config_reset_tb.sv > $(dir $@)build.log 2>&1 \
	  || { tail -20 $(dir $@)build.log; exit 1; }
