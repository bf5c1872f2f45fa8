set ::clock_tree_built 1
read_sdc $::env(SAR_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper

# port transitions
# repair_design sizes no flop, and most outputs come straight from one, so a driver whose port
# is slower than the port rule's transition takes the next size of its cell here.
proc port_slew {port} {
  expr {max([get_property $port slew_max_rise], [get_property $port slew_max_fall])}
}

foreach port [get_ports -filter "direction == output"] {
  if {[port_slew $port] <= $::port_transition} {
    continue
  }
  set driver [get_pins -of_objects [get_nets [get_property $port name]] -filter "direction == output"]
  set cell [get_cells -of_objects $driver]
  regexp {^(.*)_([0-9]+)$} [get_property $cell ref_name] -> family present
  foreach size {2 4 8} {
    if {$size <= $present || [get_lib_cells -quiet */${family}_$size] eq ""} {
      continue
    }
    replace_cell $cell ${family}_$size
    estimate_parasitics -placement
    if {[port_slew $port] <= $::port_transition} {
      break
    }
  }
  puts "port [get_property $port name]: [get_full_name $cell] is [get_property $cell ref_name],\
    [format %.3f [port_slew $port]] ns"
}

detailed_placement
check_placement -verbose
