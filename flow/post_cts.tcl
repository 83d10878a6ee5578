# Timing repair on the built tree
# The stock repair after the tree is skipped, because the port budgets only follow the tree
# once the SDC is read again with the clocks propagated.
set ::clock_tree_built 1
source $::env(KOWLANE_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
