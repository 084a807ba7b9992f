# vouchop_cal on sg13g2_stdcell

VOUCHOP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VOUCHOP_ROOT := $(abspath $(VOUCHOP_FLOW)/..)

export DESIGN_NAME = vouchop_cal
export PLATFORM    = ihp-sg13g2

export WORK_HOME ?= $(VOUCHOP_ROOT)/build/flow

# Sources
export VERILOG_FILES = $(VOUCHOP_ROOT)/rtl/vouchop_cal.sv
export SDC_FILE      = $(VOUCHOP_FLOW)/constraint.sdc

# The SystemVerilog goes through slang, which this Yosys has built in
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The stock flow repairs one corner only, so both views are given to every repair step.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired with 0.1 ns in hand, because the flow times both corners in one session on
# estimated parasitics, while the final timing loads each corner on its own with extracted ones.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um with 20 um around it. The core's corner sits on
# the 0.48 um sites and 3.78 um rows, so that the cells' pins land on the tracks below.
export DIE_AREA  = 0 0 150.72 151.2
export CORE_AREA = 20.16 22.68 130.56 128.52

# The platform's tracks miss the cells' pin grid, and its layer adjustment of 0.05 leaves the
# global router too optimistic, so both come from our own scripts.
export MAKE_TRACKS   = $(VOUCHOP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(VOUCHOP_FLOW)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock nets too, so leaf clusters hold 8 sinks at most and
# the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells only, because decap cells break rule M1.b of the kit's DRC.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Metal fill for the density rules
export USE_FILL = 1

# Detailed router seed, fixed so that every run routes alike
export OR_SEED = 1
