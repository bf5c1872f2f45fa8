read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)

set ::clock_tree_built 1
read_sdc $::env(SAR_LOGIC_SDC)

# parasitics of the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end
report_checks -path_delay max -from [get_ports comp] -format end
report_checks -path_delay max -to [get_ports {data[*] valid}] -format end
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area

# standard cells without fill and taps
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {![$master isFiller] && [$master getType] eq "CORE"} {
    incr cells
  }
}
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

puts "setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "slew_violations [sta::max_slew_violation_count]"
puts "cells $cells"
puts "core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
