set cells {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_lgcp_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1}
set corner ss_125C_1v08
# ns, and toggles per clock period
set period 5
set input_slew 0.1
set activity 0.1

# the kit copy and the written files, or the kit alone
set libraries $::env(NEJIT_LIBRARIES)
set kit_liberty $::env(NEJIT_KIT_LIBERTY)
if {$libraries eq "written"} {
  set lib_dir $::env(NEJIT_STA_LIB)
  set kit_copy_dir $::env(NEJIT_KIT_COPY)
  source [file join [file dirname [info script]] with_kit.tcl]
} elseif {$libraries eq "kit"} {
  read_liberty $kit_liberty
} else {
  error "NEJIT_LIBRARIES is $libraries, not written or kit"
}

read_verilog $::env(NEJIT_NETLIST)
link_design gcd
create_clock -name clk -period $period [get_ports clk]
set_input_transition $input_slew [all_inputs]
set_power_activity -input -activity $activity -duty 0.5

# OpenSTA prints the terms of every instance at debug level 2
sta::set_debug power 2
report_power -digits 4
sta::set_debug power 0

# figures in W, one line each
proc power_line {label figures} {
  puts "$label [join [lmap figure $figures {format %.6e $figure}] { }]"
}

set scene [sta::cmd_scene]
power_line "design" [lrange [sta::design_power $scene] 0 3]

set sums {0 0 0 0}
set count 0
foreach cell $cells {
  foreach instance [get_cells -quiet -filter "ref_name == $cell"] {
    set figures [sta::instance_power $instance $scene]
    power_line "instance [get_full_name $instance] [get_full_name [get_lib_cells -of_objects $instance]]" $figures
    set sums [lmap sum $sums figure $figures {expr {$sum + $figure}}]
    incr count
  }
}
if {$count == 0} {
  error "gcd holds no instance of $cells"
}
power_line "flip-flops $count" $sums

set example [lindex [lsort [lmap instance [get_cells -quiet -filter "ref_name == sg13g2_dfrbp_1"] {get_full_name $instance}]] 0]
if {$example eq ""} {
  error "gcd holds no instance of sg13g2_dfrbp_1"
}
puts "example $example"

# output energy tables, read from the file that times the example
proc group_body {text start} {
  set depth 0
  set length [string length $text]
  for {set index $start} {$index < $length} {incr index} {
    switch -- [string index $text $index] {
      "\{" { incr depth }
      "\}" {
        incr depth -1
        if {$depth == 0} {
          return [string range $text [expr {$start + 1}] [expr {$index - 1}]]
        }
      }
    }
  }
  error "the group at character $start has no closing brace"
}

proc groups {text header} {
  set bodies {}
  foreach match [regexp -all -indices -inline -- "$header\\s*\\\{" $text] {
    lappend bodies [group_body $text [lindex $match 1]]
  }
  return $bodies
}

proc one_group {text header what} {
  set bodies [groups $text $header]
  if {[llength $bodies] != 1} {
    error "$what: [llength $bodies] groups, one expected"
  }
  return [lindex $bodies 0]
}

proc numbers {body name what} {
  if {![regexp -- "\\m$name\\s*\\((\[^)\]*)\\)\\s*;" $body -> items]} {
    error "$what has no $name"
  }
  set values {}
  foreach item [split [string map {"\\" " " "\"" " " "\n" " "} $items] ","] {
    set item [string trim $item]
    if {![string is double -strict $item]} {
      error "$what $name: '$item' is not a number"
    }
    lappend values $item
  }
  return $values
}

proc attribute {text name what} {
  if {![regexp -- "\\m$name\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $text -> value]} {
    error "$what has no $name"
  }
  return [string trim $value]
}

# rise and fall energy of an arc without when at the smallest slew, at the
# smallest and the largest load, with the library's supply
proc output_energy {file cell pin related} {
  set source [open $file]
  set text [read $source]
  close $source
  set what "$file $cell"
  if {[attribute $text voltage_unit $what] ne "1V" || ![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {
    error "$what: energy is not in V^2 pF"
  }
  set supply [attribute $text nom_voltage $what]
  set body [one_group $text "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $what]
  set body [one_group $body "\\mpin\\s*\\(\\s*\"?$pin\"?\\s*\\)" "$what pin $pin"]
  set arcs {}
  foreach arc [groups $body {\minternal_power\s*\(\s*\)}] {
    if {[regexp {\mrelated_pin\s*:\s*"?([^";]+)"?\s*;} $arc -> name] && [string trim $name] eq $related
        && ![regexp {\mwhen\s*:} $arc]} {
      lappend arcs $arc
    }
  }
  if {[llength $arcs] != 1} {
    error "$what: [llength $arcs] internal_power groups of $pin from $related without when, one expected"
  }
  set lines {}
  foreach edge {rise fall} {
    set table [one_group [lindex $arcs 0] "\\m${edge}_power\\s*\\(\[^)\]*\\)" "$what ${edge}_power of $pin"]
    set slews [numbers $table index_1 "$what ${edge}_power"]
    set loads [numbers $table index_2 "$what ${edge}_power"]
    set values [numbers $table values "$what ${edge}_power"]
    if {[llength $values] != [llength $slews] * [llength $loads]} {
      error "$what ${edge}_power: [llength $values] values for [llength $slews] by [llength $loads] points"
    }
    set last [expr {[llength $loads] - 1}]
    lappend lines [list $edge [lindex $slews 0] [lindex $loads 0] [lindex $loads $last] [lindex $values 0] [lindex $values $last] $supply]
  }
  return $lines
}

set file [get_property [get_property [get_lib_cells -of_objects [get_cells $example]] library] filename]
foreach line [output_energy $file sg13g2_dfrbp_1 Q CLK] {
  puts "table [join $line { }]"
}
