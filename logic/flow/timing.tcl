# one corner alone, as sign-off times it, on the flow's own SPEF
read_liberty $::env(SAR_CAL_LIB)
read_db $::env(SAR_CAL_ODB)
read_spef $::env(SAR_CAL_SPEF)
set ::clock_tree_built 1
source $::env(SAR_CAL_SDC)

puts "corner $::env(SAR_CAL_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
report_check_types -max_slew -max_capacitance -violators
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
