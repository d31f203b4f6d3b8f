# Timing repair after the clock tree

# Read the constraints again with the tree in place
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
