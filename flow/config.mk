# notch_cal through the stock OpenROAD flow (ORFS) on ihp-sg13g2; flow/run.py runs it.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = notch_cal
export DESIGN_NICKNAME = notch_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/notch_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# a few hundred cells
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# repair at both Liberty corners, with a hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a global-routing layer adjustment of 0.3
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl

export TNS_END_PERCENT = 100
