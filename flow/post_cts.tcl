# ==========================================================================
#  post_cts.tcl   timing repair on the built clock tree
# ==========================================================================

# Reading the SDC again replaces the clock, so it must see the tree as built
# and propagate it before the repair.
set ::clock_tree_built 1
source $::env(TRIM_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
