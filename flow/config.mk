# epicascode controller on the stock flow

export DESIGN_NAME = epicascode_ctrl
export DESIGN_NICKNAME = epicascode_ctrl
export PLATFORM = ihp-sg13g2

export CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(CTRL_FLOW_DIR)/../rtl/epicascode_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/tracks.tcl

# Keep clock clusters at 8 sinks, because the Liberty fanout limit of 8 binds the tree too.
# The root needs a buffer distance of its own on this kit.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Route
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# Leave the decap cells out of the fill, as 'signoff help closing' advises for this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run
export OR_SEED = 24125
export NUM_CORES = 2
