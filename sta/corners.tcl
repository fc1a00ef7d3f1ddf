set corners {ss_125C_1v08 ss_m40C_1v08 ss_150C_1v08}
set cells {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_lgcp_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1}
# the sentence of nejit::corner::caveat_at for a corner above 125 C
set caveats [dict create \
  ss_150C_1v08 "models extrapolated above 125 C: the kit's models are qualified up to 125 C and this corner runs them at 150 C"]

set design_top path
set design_verilog tests/cases/paths/path.v
set design_spef tests/cases/paths/path.spef
set clock_port CLK
# ns and pF
set period 5
set input_slew 0.15
set output_load 0.02
set endpoint_pins {
  ff1/CLK ff1/Q ff2/CLK ff2/D ff2/Q ff3/CLK ff3/D ff3/Q ff4/CLK ff4/D ff4/Q
  ff5/CLK ff5/D ff5/Q ff6/CLK ff6/Q ff6/SCD
  icg1/GCLK icg2/CLK icg2/GCLK icg3/GCLK lat1/D lat1/Q
}

# liberty folder: lib_dir if set before this script is sourced, else NEJIT_STA_LIB, else lib
if {![info exists lib_dir]} {
  if {[info exists ::env(NEJIT_STA_LIB)] && $::env(NEJIT_STA_LIB) ne ""} {
    set lib_dir $::env(NEJIT_STA_LIB)
  } else {
    set lib_dir lib
  }
}

# every file of every corner before the first read
set missing {}
foreach corner $corners {
  foreach cell $cells {
    set file [file join $lib_dir $corner $cell.lib]
    if {![file isfile $file]} {
      lappend missing $file
    }
  }
}
if {[llength $missing] > 0} {
  error "missing Liberty: [join $missing {, }]"
}

define_corners {*}$corners
foreach corner $corners {
  foreach cell $cells {
    read_liberty -corner $corner [file join $lib_dir $corner $cell.lib]
  }
}
read_verilog $design_verilog
link_design $design_top
# the parasitics are read for each corner, because one read without -corner
# moved the arrivals of ss_m40C_1v08 by up to 1.1 ps from a session of its
# own files
foreach corner $corners {
  read_spef -corner $corner $design_spef
}
set_cmd_units -time ns -capacitance pF

# constraints
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports $clock_port]
set_propagated_clock [all_clocks]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]
set_input_delay [expr {$period / 2.0}] -clock clk [all_inputs -no_clocks]

# latch outputs wait for a second pass of the search
sta::find_timing -full_update

foreach corner $corners {
  puts "corner $corner"
  if {[dict exists $caveats $corner]} {
    puts "# [dict get $caveats $corner]"
  }
  puts "setup $corner"
  report_checks -scenes $corner -path_delay max -digits 5
  # OpenSTA 3.1.0 names a scene after each corner of define_corners
  puts "arrivals $corner"
  foreach name $endpoint_pins {
    puts "pin $name"
    report_arrival -scene $corner -digits 5 [get_pins $name]
  }
  puts "end"
}
