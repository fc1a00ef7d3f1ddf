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
opt
techmap
opt_clean

# clock gates, then flops
clockgate {*}$liberty
dfflibmap {*}$liberty
opt_clean
check -assert

# counts and netlist
tee -q -o $::env(NEJIT_STAT) stat
write_verilog -noattr $::env(NEJIT_NETLIST)
