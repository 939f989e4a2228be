# trim_sar through the stock ORFS flow on ihp-sg13g2; flow/run.sh passes this as DESIGN_CONFIG
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2

# SETTLE_CLOCKS stays at the RTL's product value of 2048
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_sar.sdc

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# timing at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' 0.48 by 0.42 grid, which slows the router.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
