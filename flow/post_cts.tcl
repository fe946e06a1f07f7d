# Timing repair on the built tree

# Read the constraints again so that the port budgets follow the clock tree.
set ::clock_tree_built 1
read_sdc $::env(MAUSEL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
