FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = becat_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/becat_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# The stock flow reads the period from the SDC as if it were picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# slow and fast corners
# The stock flow repairs a single corner unless both are listed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# clock tree from the input clock gate down
# The hold loop of the gate's a21o sends the tree builder round for good
# (a crash), so the tree starts at the gate's output, which is all that
# needs one.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clock_gate.clock

# slack per corner after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
