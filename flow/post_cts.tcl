# Timing repair after the clock tree

# read the SDC again so that port delays count from the built tree
set ::clock_tree_built 1
source $::env(TAC_SDC)

# repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
