# ============================================================================
# post_cts.tcl              port budgets and repair after the tree
# ============================================================================

# The SDC measures the mean clock arrival only once the tree is built, so
# it is read again here before repair.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair
repair_timing_helper

detailed_placement
check_placement -verbose
