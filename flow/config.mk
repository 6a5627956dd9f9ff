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
# About 690 cells since the scaler, synchronisers and registered gates came
# in (191 before): about 6600 um2 after the flow's own synthesis, 7800 um2
# with the clock trees and timing repair. At 55% the die is 117 um square
# and routes clean; 35%, the setting before, would give about 145 um.
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.7

# clock trees from the input clock gate down
# The hold loop of the gate's a21o sends the tree builder round for good
# (a crash), so the trees start at the gate's output, which synthesis names
# after the first clock gate it reaches (apply_gate.clock) and which clocks
# the synchronisers. The tree builder takes the two kit clock gates below it
# as sinks and stops there, so the core and apply clocks are listed as roots
# of their own; without them one dlclkp_1 drove 47 flip-flops at a 2 ns slew.
# No dummy loads: the final report's clock picture hangs on their open
# outputs.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -clk_nets {apply_gate.clock apply_clock core_clock}

# slack per corner after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
