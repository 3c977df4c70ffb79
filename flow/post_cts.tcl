# ============================================================================
# post_cts.tcl     port delays against the built tree, then repair
# ============================================================================

# The SDC is read again once the tree exists, so that at_mean_arrival gives
# each port delay a reference pin at the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(UNAMUX_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
