# After the clock tree: the design's constraints again, with propagated clocks,
# then setup and hold repair at both corners and legal placement.
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
