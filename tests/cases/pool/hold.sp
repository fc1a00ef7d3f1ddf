* rc filter that runs for most of a second
.option noinit method=gear reltol=1e-4
vin top 0 sin(0 1 10meg)
r1 top mid 1k
c1 mid 0 1p
.control
set num_threads=1
set norefvalue
tran 1p 250n
let peak = vecmax(v(mid))
print peak
.endc
.end
