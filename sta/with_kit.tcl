# OpenSTA links an instance to the cell of the first library read and times it
# from the last, so a cell that both the kit and the written folder hold is
# timed from a mix of the two. The kit's library is therefore read as a copy
# without every cell that the written folder holds.
if {![info exists corner]} {
  set corner ss_125C_1v08
}
if {![info exists lib_dir]} {
  set lib_dir lib
}
if {![info exists kit_copy_dir]} {
  set kit_copy_dir build
}
if {![info exists kit_liberty]} {
  set kit_files [dict create ss_125C_1v08 sg13g2_stdcell_slow_1p08V_125C.lib]
  if {![dict exists $kit_files $corner]} {
    error "the kit has no Liberty at corner $corner"
  }
  set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
  set kit_liberty [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $kit_files $corner]]
}

proc write_kit_copy {kit_liberty written copy} {
  if {![file isfile $kit_liberty]} {
    error "kit Liberty $kit_liberty is missing"
  }
  set source [open $kit_liberty]
  set target [open $copy w]
  set depth 0
  set skipping 0
  set cells 0
  set dropped {}
  while {[gets $source line] >= 0} {
    if {$depth == 1 && [regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
      incr cells
      if {$name in $written} {
        set skipping 1
        lappend dropped $name
      }
    }
    set closes [expr {[llength [split $line "\}"]] - 1}]
    incr depth [expr {[llength [split $line "\{"]] - 1 - $closes}]
    if {!$skipping} {
      puts $target $line
    } elseif {$depth == 1 && $closes > 0} {
      set skipping 0
    }
  }
  close $source
  close $target
  if {$depth != 0 || $cells == 0} {
    error "kit Liberty $kit_liberty is garbled: $cells cells, braces off by $depth"
  }
  return [list $cells $dropped]
}

# written cells
set written_files [lsort [glob -nocomplain -directory [file join $lib_dir $corner] *.lib]]
if {$written_files eq {}} {
  error "no Liberty in [file join $lib_dir $corner]"
}
set written_cells {}
foreach written_file $written_files {
  lappend written_cells [file rootname [file tail $written_file]]
}

# the copy must not land among the written files, where the next run would read it as one
file mkdir $kit_copy_dir
if {[file normalize $kit_copy_dir] eq [file normalize [file join $lib_dir $corner]]} {
  error "kit_copy_dir $kit_copy_dir is the written folder"
}
set kit_copy [file join $kit_copy_dir kit_without_written_$corner.lib]
lassign [write_kit_copy $kit_liberty $written_cells $kit_copy] kit_cells dropped
puts "kit copy: [expr {$kit_cells - [llength $dropped]}] of $kit_cells cells, without [join $dropped { }]"
foreach cell $written_cells {
  if {$cell ni $dropped} {
    puts "kit copy: the kit has no cell $cell"
  }
}

read_liberty $kit_copy
foreach written_file $written_files {
  read_liberty $written_file
}

# a written file that holds another cell, or a cell the copy kept, shows here
foreach cell $written_cells {
  set models [llength [get_lib_cells -quiet */$cell]]
  if {$models != 1} {
    error "cell $cell has $models models after reading [file join $lib_dir $corner]"
  }
}
