# Trim search through the kit's flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time both corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die for the power ring
# The platform's ring wants a core of 100 um or more, 20 um inside the die, far more than the
# cells need.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6

# Take the hooks that flow/run.py writes into the run folder
FLOW_HOOKS ?= $(WORK_HOME)/hooks
export MAKE_TRACKS = $(FLOW_HOOKS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_HOOKS)/fastroute.tcl
export POST_CTS_TCL = $(FLOW_HOOKS)/post_cts.tcl
export POST_DETAIL_ROUTE_TCL = $(FLOW_HOOKS)/post_route.tcl
export FLOW_SDC = $(SDC_FILE)

# Repair timing once the tree is built, against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1

# Keep the clock tree within Liberty's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Fix the router's seed
export OR_SEED = 1
