yosys -import

# paths come from the environment because yosys takes extra words on its command line for input files
set design $::env(NEJIT_DESIGN)
set libraries [split $::env(NEJIT_LIBERTY) "\n"]
set liberty {}
foreach library $libraries {
    lappend liberty -liberty $library
}

# libraries and design
foreach library $libraries {
    read_liberty -lib $library
}
read_slang $design
hierarchy -check -top mapping_top

# fine-grained flops with enables
procs
# the slang frontend leaves the data of a closed latch undefined and drives its
# enable through a mux of constants, which opt folds once the mux is one bit wide
opt -mux_undef
techmap
opt

# clock gates, then flops
clockgate {*}$liberty
# clockgate prefers a gate without a test pin and ties a test pin low, so a gate
# enabled by "a | b" is turned into the gate with the test pin here, b on that pin
extract -nodefaultswaps -map $::env(NEJIT_TEST_ENABLE)
dfflibmap {*}$liberty
opt_clean
check -assert

# counts and netlist
tee -q -o $::env(NEJIT_STAT) stat
write_verilog -noattr $::env(NEJIT_NETLIST)
