read_db $::env(SAR_CAL_ODB)

# antenna rule and unrouted nets
check_antennas

set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted net count $unrouted"

# fill and tap cells are left out of the count and the area
set cells 0
set area 0.0
set micron [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "cell count $cells"
puts [format "cell area %.1f" $area]
set die [$block getDieArea]
puts [format "die area %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
