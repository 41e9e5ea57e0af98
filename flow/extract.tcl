# SPEF of the routed kw_selftest with the platform's RCX rules, and its cell count
read_db $::env(KW_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KW_RCX_RULES)
write_spef $::env(KW_SPEF)

# cells and area, fillers left out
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
