* rc non-increasing pwl
.option noinit method=gear reltol=1e-4
vin a 0 pwl(0 0 2n 1.2 1n 0)
r1 a b 1k
c1 b 0 10f
.control
set num_threads=1
set norefvalue
tran 10p 3n
meas tran vend find v(b) at=3n
.endc
.end
