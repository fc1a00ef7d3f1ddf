read_verilog $::env(NEJIT_VERILOG)
link_design clock_arcs
set_cmd_units -time ns -capacitance pF

# constraints
foreach port [get_ports CLK_*] {
  create_clock -name [get_name $port] -period 10 $port
}
set_propagated_clock [all_clocks]
set_input_transition $::env(NEJIT_SLEW) [all_inputs]
set_load $::env(NEJIT_LOAD) [all_outputs]

# the library of each instance's cell as linked
foreach instance [get_cells *] {
  set cell [get_lib_cells -of_objects $instance]
  puts "link [get_full_name $instance] [get_name $cell] [[$cell liberty_library] name]"
}

# arrivals
foreach instance [get_cells *] {
  set pin [get_full_name $instance]/Q
  puts "pin $pin"
  report_arrival -digits 5 [get_pins $pin]
}
puts "end"
