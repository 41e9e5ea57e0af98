# Parasitics of the routed kw_selftest, for timing.tcl: OpenRCX with the platform's rules
# (RCX_RULES), as the flow's own final report extracts them, written as SPEF. Also counts
# the cells and their area, fillers left out.
read_db $::env(KW_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KW_RCX_RULES)
write_spef $::env(KW_SPEF)

set cells 0
set fillers 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} {
    incr fillers
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells = $cells"
puts "fillers = $fillers"
puts [format "cell_area_um2 = %.1f" $area]
