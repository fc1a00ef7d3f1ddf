foreach library [split $::env(NEJIT_LIBERTY) "\n"] {
  read_liberty $library
}
read_verilog $::env(NEJIT_VERILOG)
link_design $::env(NEJIT_TOP)
read_spef $::env(NEJIT_SPEF)
set_cmd_units -time ns -capacitance pF

# constraints
set period $::env(NEJIT_PERIOD)
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports $::env(NEJIT_CLOCK)]
set_propagated_clock [all_clocks]
set_input_transition $::env(NEJIT_SLEW) [all_inputs]
set_load $::env(NEJIT_LOAD) [all_outputs]

# data ports switch at the falling clock edge before the capturing edge, as in the ngspice run
set_input_delay [expr {$period / 2.0}] -clock clk [all_inputs -no_clocks]

# arrivals
# report_arrival searches in one pass, and latch outputs wait for a second,
# so nothing arrives behind the open latch without a full search first
sta::find_timing -full_update
foreach name [split $::env(NEJIT_PINS) " "] {
  puts "pin $name"
  report_arrival -digits 5 [get_pins $name]
}
puts "end"
