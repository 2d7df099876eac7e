# Repair after the clock tree

# Read the SDC again so that the port delays count from the built tree.
# SDC_FILE is erased before this stage, so the path comes in DECIMATOR_SDC.
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# Repair, then legalise the moved cells
repair_timing_helper

detailed_placement
check_placement -verbose
