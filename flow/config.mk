# OpenROAD-flow-scripts configuration of the sequencer on ihp-sg13g2

CALBOOST_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CALBOOST_ROOT := $(abspath $(CALBOOST_FLOW_DIR)..)

export DESIGN_NAME = calboost_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CALBOOST_ROOT)/rtl/calboost_sequencer.sv
export SDC_FILE = $(CALBOOST_FLOW_DIR)constraint.sdc

export NUM_CORES = 2
export OR_SEED = 1

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The platform's tracks are off the cell grid, which slows the router.
export MAKE_TRACKS = $(CALBOOST_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(CALBOOST_FLOW_DIR)fastroute.tcl

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CALBOOST_FLOW_DIR)fill_before_route.tcl
