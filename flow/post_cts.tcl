# repair after the clock tree, with the tree's latency
set ::clock_tree_built 1
source $::env(TAMPS_SDC)
repair_timing_helper
detailed_placement
