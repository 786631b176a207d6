read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design dunlink_logic
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
puts "LOADED"

# PARASITICS
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -of_objects [get_cells *] -filter "direction == output"] {
  if {[$pin net] == "NULL"} {
    puts "UNCONNECTED [get_full_name $pin]"
  }
}

# SLACK
foreach delay {max min} {
  puts "WORST $delay"
  report_checks -path_delay $delay -group_path_count 1 -format end -digits 3
}

# CONSTRAINTS
puts "CHECKS"
check_setup -verbose
puts "CELLS [llength [get_cells *]]"
puts "DONE"
