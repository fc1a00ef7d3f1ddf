set lib_dir $::env(NEJIT_STA_LIB)
set kit_copy_dir $::env(NEJIT_KIT_COPY)
foreach {name variable} {NEJIT_CORNER corner NEJIT_KIT_LIBERTY kit_liberty} {
  if {[info exists ::env($name)]} {
    set $variable $::env($name)
  }
}
source $::env(NEJIT_WITH_KIT)
source $::env(NEJIT_DESIGN_TCL)
