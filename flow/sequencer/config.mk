# ORFS configuration of the program-and-verify sequencer

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Both corners
# The stock flow repairs the typical corner only; these make it repair and report slow and fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Liberty's fanout limit of 8 binds the tree: leaves take at most 8 sinks, the root a buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so timing repair moves after CTS into the hook that reads the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Plain fillers only: the platform's list adds decap cells, which are not clean as fill after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
