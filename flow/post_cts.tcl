# port budgets from the built tree, then the repair that the cts step skipped
set ::clock_tree_built 1
source $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

source $::env(CTRL_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
