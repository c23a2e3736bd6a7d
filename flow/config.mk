# sar_control through the stock ORFS flow on ihp-sg13g2
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/sar_control.sdc

# both library corners, each repaired
export CORNERS = slow fast

# small die; the stock power ring needs a core of about 100 um
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 in x, 0.42 in y), because the platform's miss it
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# The port budgets count the clock tree, so timing is repaired once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export FLOW_SDC = $(SDC_FILE)

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# Decap cells break rule M1.b in the kit's deck, so only fill cells are placed
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES = 2
