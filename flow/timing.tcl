# routed kw_selftest at one corner, with only that corner's Liberty loaded
read_liberty $::env(KW_LIB)
read_db $::env(KW_ODB)

# the tree is built: the SDC makes the clock propagated
set ::clock_tree_built 1
read_sdc $::env(KW_SDC)

# OpenRCX's SPEF, not the flow's estimate; the platform's rules have one corner, so the
# same SPEF serves slow and fast
read_spef $::env(KW_SPEF)

set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

puts "corner = $::env(KW_CORNER)"
puts "liberty = $::env(KW_LIB)"
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
