# Sequencer flow configuration

SEQUENCER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW_DIR)/..)
export SEQUENCER_FLOW_DIR
export SEQUENCER_SDC = $(SEQUENCER_FLOW_DIR)/constraint.sdc

# Design
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_SDC)
export SYNTH_HDL_FRONTEND = slang

# Synthesis for area at the 3 MHz clock
# The flow reads the period in ps from the SDC, which is in ns, so give it here.
export ABC_CLOCK_PERIOD_IN_PS = 333333
export ABC_AREA = 1

# Slow and fast corners, both repaired
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Legalisation padding for tie cells, at every step that legalises
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW_DIR)/padding.tcl

# Timing repair after the clock tree, against port budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl

# Detailed routing on the global router's pin access
# Pin access takes over a minute on one thread, and global routing has already
# stored it, so the detailed router reuses it. Remove -no_pin_access if repair in
# global routing starts to change cells. Keep -verbose 1 for the violation counts.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -no_pin_access
