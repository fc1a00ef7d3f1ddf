yosys -import

# paths come from the environment because yosys takes extra words on its command line for input files
set written [split $::env(NEJIT_LIBERTY) "\n"]
set kit $::env(NEJIT_KIT_LIBERTY)
set written_args {}
foreach library $written {
    lappend written_args -liberty $library
}
set stats $::env(NEJIT_STATS)

# libraries and design
read_liberty -lib $kit
read_verilog $::env(NEJIT_DESIGN)
hierarchy -check -top gcd
synth -flatten -top gcd
design -save generic

# flip-flops onto the written cells alone, so every other cell left is a yosys gate
dfflibmap {*}$written_args
tee -q -o [file join $stats flops_written.txt] stat

# logic onto the kit
opt
setundef -zero
abc -liberty $kit
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert -mapped
tee -q -o [file join $stats netlist.txt] stat
write_verilog -noattr $::env(NEJIT_NETLIST)

# flip-flops onto the one file that the flow's DFF_LIB_FILE can name
design -load generic
dfflibmap -liberty $::env(NEJIT_DFF_LIBERTY)
tee -q -o [file join $stats flops_one_file.txt] stat

# flip-flops with the kit's file given as well, in both orders
design -load generic
dfflibmap -liberty $kit {*}$written_args
tee -q -o [file join $stats flops_kit_written.txt] stat
design -load generic
dfflibmap {*}$written_args -liberty $kit
tee -q -o [file join $stats flops_written_kit.txt] stat
