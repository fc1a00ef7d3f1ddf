* missing include
.include nokit_cells.spice
.option noinit method=gear reltol=1e-4
vin a 0 1
r1 a 0 1k
.control
set num_threads=1
set norefvalue
op
.endc
.end
