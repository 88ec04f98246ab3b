# Timing repair on the built clock tree

# Read the constraints again with propagated clocks
set ::clock_tree_built 1
source $::env(BANDSEL_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
