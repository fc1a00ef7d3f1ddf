foreach library [split $::env(NEJIT_LIBERTY) "\n"] {
  read_liberty $library
}
