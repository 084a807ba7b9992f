# Verilator library of the calibration logic for d_cosim

COSIM_MAKEFILE := $(lastword $(MAKEFILE_LIST))

RTL_DIR   ?= rtl
BUILD_DIR ?= build
COSIM_DIR ?= $(BUILD_DIR)/cosim

COSIM_TOP     := vouchop_cal_cosim
COSIM_SOURCES := $(RTL_DIR)/$(COSIM_TOP).v $(RTL_DIR)/vouchop_cal.sv
COSIM_LIB     := $(COSIM_DIR)/$(COSIM_TOP).so
COSIM_TOOLS   := ngspice verilator g++

# Verilator starts every flop at 0 and so sees no edge on a reset that is low from time zero.
# --x-initial-edge makes that first evaluation an edge, so the logic shows its reset state at once.
COSIM_FLAGS := --x-initial-edge

.PHONY: cosim cosim-tools

cosim: $(COSIM_LIB)

cosim-tools:
	@for tool in $(COSIM_TOOLS); do \
	    command -v $$tool >/dev/null 2>&1 || { \
	        echo "cosim: $$tool is not on PATH, the d_cosim library cannot be built" >&2; exit 1; }; \
	done

# vlnggen names the library after its first .v argument, so the wrapper goes first. It also exits
# with status 0 when Verilator fails, so we delete the old library and insist on a new one.
# The -- keeps ngspice from reading the Verilator options as its own.
$(COSIM_LIB): $(COSIM_SOURCES) $(COSIM_MAKEFILE) | cosim-tools
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_LIB) $(COSIM_DIR)/$(COSIM_TOP)_obj_dir
	cd $(COSIM_DIR) && ngspice vlnggen -- $(COSIM_FLAGS) $(abspath $(COSIM_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; echo "cosim: ngspice vlnggen failed" >&2; exit 1; }
	@test -f $(COSIM_LIB) || { cat $(COSIM_DIR)/vlnggen.log; \
	    echo "cosim: vlnggen did not write $(COSIM_LIB), see the log above" >&2; exit 1; }
