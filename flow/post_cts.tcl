# Timing repair after the clock tree, with the constraints read again

set ::clock_tree_built 1
source $::env(ROUQA_SDC_FILE)
repair_timing_helper
detailed_placement
