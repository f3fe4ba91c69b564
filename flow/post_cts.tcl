# Constraints again with the built tree, then the timing repair that the flow skipped after it
set ::clock_tree_built 1
source $::env(TRIM_ENGINE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
