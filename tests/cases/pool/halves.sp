* equal resistor divider
.option noinit method=gear reltol=1e-4
.temp 27
vin top 0 1
r1 top mid 1k
r2 mid 0 1k
.control
set num_threads=1
set norefvalue
op
let mid = v(mid)
let current = -i(vin)
print mid current
.endc
.end
