export BIGLUM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = biglum_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(BIGLUM_FLOW_DIR)/../rtl/biglum_cal.sv
export SDC_FILE = $(BIGLUM_FLOW_DIR)/constraint.sdc

# the cts stage has unset SDC_FILE by the time post_cts.tcl reads it
export BIGLUM_SDC = $(SDC_FILE)

# synthesis
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SYNTH_ARGS = -booth

# corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(BIGLUM_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(BIGLUM_FLOW_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# output budgets count from the built tree, so timing is repaired after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIGLUM_FLOW_DIR)/post_cts.tcl

# fillers without decaps, placed ahead of the detailed router
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BIGLUM_FLOW_DIR)/fillers.tcl
