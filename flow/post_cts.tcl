# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair once the clock tree is built
# ----------------------------------------------------------------------------
# The SDC is read again so that its port delays follow the built tree.
set ::clock_tree_built 1
source $::env(BAMTIQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
