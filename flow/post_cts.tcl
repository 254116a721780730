# timing repair on the built clock tree

# read the constraints again with propagated clocks
# ORFS unsets SDC_FILE before this stage, so the path comes in COTTER_SDC.
set ::clock_tree_built 1
source $::env(COTTER_SDC)

# repair setup and hold at both corners
repair_timing_helper

# legalise the repair buffers
detailed_placement
check_placement -verbose
