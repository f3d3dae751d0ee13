# Timing repair after the clock tree
set ::clock_tree_built 1
read_sdc $::env(WAKE_SDC)
repair_timing_helper
detailed_placement
