# TIMING REPAIR ON THE BUILT TREE
# The SDC is read again with the tree built, so that repair sees the propagated clock.
set ::clock_tree_built 1
source $::env(WACOD_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
