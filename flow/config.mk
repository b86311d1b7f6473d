# lna_ctrl on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lna_ctrl
export PLATFORM    = ihp-sg13g2

# read the SystemVerilog with the slang frontend built into Yosys
export VERILOG_FILES      = $(FLOW_DIR)/../logic/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# keep the SDC path for POST_CTS_TCL, which runs after the flow drops SDC_FILE
export LNA_CTRL_SDC := $(SDC_FILE)

# repair and report at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
# The core is 100 um square so that the TopMetal1 and TopMetal2 stripes
# (75.6 um pitch, 13.6 um offset) cross it, and the die leaves room for the
# core ring outside it.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the leaves, so clusters hold 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export NUM_CORES = 2

# The flow's lvs target fails as installed, so the flow stops at finish.
