# ==============================================================================
# post_cts.tcl  port budgets and timing repair on the built tree
# ==============================================================================

# The port delays count from the tree's mean arrival, which exists only now,
# so the flow's own repair after the tree is skipped and done here instead.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
