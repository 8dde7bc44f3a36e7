# ----------------------------------------------------------------------------
# post_cts.tcl   port budgets from the built tree, then repair
# ----------------------------------------------------------------------------

# The SDC is read again once the tree exists, so its port delays count from
# the registers' mean clock arrival, and only then is timing repaired.
set ::clock_tree_built 1
source $::env(MULT8_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
