export DESIGN_NAME = wacod_sar
export PLATFORM    = ihp-sg13g2

WACOD_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WACOD_ROOT     := $(abspath $(WACOD_FLOW_DIR)/../..)

# SOURCES
export VERILOG_FILES      = $(WACOD_ROOT)/rtl/wacod_sar.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D SYNTHESIS
export SDC_FILE           = $(WACOD_FLOW_DIR)/wacod_sar.sdc

# The flow unsets SDC_FILE before the clock tree hook, which reads the SDC under this name.
export WACOD_SDC_FILE = $(SDC_FILE)

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(WACOD_FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WACOD_FLOW_DIR)/post_cts.tcl

# ROUTING AND FILL
# The platform's decap cells are left out of the fill, which stays clean before detailed routing.
export FASTROUTE_TCL = $(WACOD_FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(WACOD_FLOW_DIR)/corner_slack.tcl
