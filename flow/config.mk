export DESIGN_NAME = hoatileclock_ctrl
export DESIGN_NICKNAME = hoatileclock_ctrl
export PLATFORM = ihp-sg13g2

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export GPL_ROUTABILITY_DRIVEN = 0

# One free site beside every cell cut pin access from about 85 s to 20 s in both routing steps.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The Liberty fanout limit of 8 applies to the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so fill with filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ROUTING
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# TIMING REPAIR
# Timing is repaired on the worst endpoints only and once, after the clock tree,
# which keeps the run to minutes.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1
