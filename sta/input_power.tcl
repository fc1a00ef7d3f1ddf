# run as: LIBERTY=<sg13g2_dfrbp_1 library> sta -no_init -no_splash -exit sta/input_power.tcl

read_liberty $::env(LIBERTY)
read_verilog [file join [file dirname [info script]] .. tests cases power dfrbp.v]
link_design top

create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_power_activity -input -activity 0.1 -duty 0.5
# RESET_B held high
set_power_activity -input_ports rst -activity 0.0 -duty 1.0

sta::set_debug power 2
report_power -instances [get_cells ff] -digits 6
