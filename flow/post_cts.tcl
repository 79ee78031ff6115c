# Timing repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(BAND_SELECT_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
