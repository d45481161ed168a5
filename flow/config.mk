# Sumlux logic flow configuration

export SUMLUX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Sources, from a copy that run_flow.py makes so that edits during a run
# do not send make back to synthesis
export SUMLUX_SOURCES ?= $(SUMLUX_ROOT)

# Design
export DESIGN_NAME = sumlux_logic
export DESIGN_NICKNAME = sumlux_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(SUMLUX_SOURCES)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SUMLUX_SOURCES)/flow/sumlux_logic.sdc

# Corners repaired by the flow
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Leave a site free beside each cell
# Pin access on rows of abutted cells cost about 50 CPU seconds in each of
# global and detailed routing, against 13 with the padding.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' own grid, and less global routing capacity
export MAKE_TRACKS = $(SUMLUX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SUMLUX_ROOT)/flow/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SUMLUX_ROOT)/flow/post_cts.tcl
export SUMLUX_SDC = $(SDC_FILE)

# Fill cells only, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
