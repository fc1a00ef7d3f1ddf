read_verilog $::env(NEJIT_VERILOG)
link_design mixed
set_cmd_units -time ns -capacitance pF
create_clock -name clk -period 5 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition 0.15 [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay 2.5 -clock clk [all_inputs -no_clocks]

# the library of each instance's cell as linked
foreach instance [get_cells *] {
  set cell [get_lib_cells -of_objects $instance]
  puts "link [get_full_name $instance] [get_name $cell] [[$cell liberty_library] name]"
}

puts "setup"
report_checks -path_delay max -digits 5
puts "end"
