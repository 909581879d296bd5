# COSIM
# Shared library of tutsa_config for ngspice d_cosim, built by the vlnggen script of ngspice with Verilator.
BUILD ?= build
COSIM_DIR := $(BUILD)/cosim
COSIM_SOURCES := rtl/tutsa_config.sv rtl/tutsa_config_cosim.sv
COSIM_LIBRARY := $(COSIM_DIR)/tutsa_config_cosim.so
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_PARAMETERS ?=

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its library after the first argument ending in .v, so the wrapper is linked in under that
# name and -sv keeps it SystemVerilog. vlnggen exits 0 on failure, so the library and the port order are checked.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/cosim.mk
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/tutsa_config_cosim_obj_dir $@
	ln -sf $(abspath rtl/tutsa_config_cosim.sv) $(COSIM_DIR)/tutsa_config_cosim.v
	cd $(COSIM_DIR) && ngspice -b $(VLNGGEN) -- -sv --top-module tutsa_config_cosim $(COSIM_PARAMETERS) \
	  $(abspath rtl/tutsa_config.sv) tutsa_config_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { echo "cosim build failed, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	@printf 'VL_DATA(16,din,15,0)\n' > $(COSIM_DIR)/expected_inputs.h
	@printf 'VL_DATA(8,status,4,0)\nVL_DATA(,addr,31,0)\n' > $(COSIM_DIR)/expected_outputs.h
	@grep '^VL_DATA' $(COSIM_DIR)/tutsa_config_cosim_obj_dir/inputs.h | diff - $(COSIM_DIR)/expected_inputs.h \
	  || { echo "d_cosim input order changed"; rm -f $@; exit 1; }
	@grep '^VL_DATA' $(COSIM_DIR)/tutsa_config_cosim_obj_dir/outputs.h | diff - $(COSIM_DIR)/expected_outputs.h \
	  || { echo "d_cosim output order changed"; rm -f $@; exit 1; }
