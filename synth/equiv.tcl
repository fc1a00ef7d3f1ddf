yosys -import

# design as written, cells placed in it replaced by their RTL
read_verilog $::env(NEJIT_TWINS)
read_slang $::env(NEJIT_DESIGN)
hierarchy -check -top mapping_top
procs
flatten
yosys rename mapping_top gold
design -stash gold

# mapped netlist on the cells' Liberty behaviour
read_verilog $::env(NEJIT_CELLS)
read_verilog $::env(NEJIT_NETLIST)
hierarchy -check -top mapping_top
procs
flatten
yosys rename mapping_top gate
design -stash gate

# miter on one global clock, so gated clocks and latches are ordinary logic
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_outputs gold gate miter
hierarchy -check -top miter
clk2fflogic
opt_clean

# the base case starts in reset with the latches open, because flops and
# latches power up unknown in both
sat -verify -tempinduct -prove trigger 0 -set-at 1 in_rst_n 0 -set-at 1 in_view_open 1 -maxsteps $::env(NEJIT_STEPS) miter
