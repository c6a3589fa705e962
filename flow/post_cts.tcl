# Timing repair after the clock tree

# Read the constraints again, so that port budgets follow the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair setup and hold
source $::env(SEQUENCER_FLOW_DIR)/padding.tcl
estimate_parasitics -placement
repair_timing_helper

# Legalise
detailed_placement
check_placement -verbose
estimate_parasitics -placement
