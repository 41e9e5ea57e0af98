# After the clock tree the SDC is read again so that the clock is propagated, then setup
# and hold are repaired at both corners.
set ::clock_tree_built 1
read_sdc $::env(KW_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
