# timing repair after the tree, against the SDC read with the tree's latencies
set ::clock_tree_built 1
source $::env(DOLVIK_SDC)
repair_timing_helper
detailed_placement
