# Timing repair after the clock tree

# Read the constraints again now that the tree exists, so port delays count
# from the registers' mean clock arrival. SDC_FILE is unset at this stage.
set ::clock_tree_built 1
source $::env(SINTER_SDC)

# Estimate the wires again, since the SDC sets the output loads anew
estimate_parasitics -placement

# Repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
