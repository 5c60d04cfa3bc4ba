flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = necpix_seq
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(flow_dir)/../rtl/necpix_seq.sv
export SDC_FILE      = $(flow_dir)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# both corners repaired; the platform's lists of their libraries are kept
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS   = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# fill cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(flow_dir)/fill.tcl

export NUM_CORES = 2
