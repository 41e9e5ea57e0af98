# After clock tree synthesis: read the SDC again with the tree built, so that the clock is
# propagated, then repair setup and hold at both corners and legalise the placement.
set ::clock_tree_built 1
read_sdc $::env(KW_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
