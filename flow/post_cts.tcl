# Timing repair once the clock tree is built, against propagated clocks
set ::clock_tree_built 1
read_sdc $::env(WADTIA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
