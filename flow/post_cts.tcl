# Repair after the clock tree

# Read the constraints again, so that the port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(PHY_CTRL_SDC)

repair_timing_helper
detailed_placement
