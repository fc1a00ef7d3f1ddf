* rc unsupported measure
.option noinit method=gear reltol=1e-4
vin a 0 pwl(0 0 1n 0 1.1n 1.2)
r1 a b 1k
c1 b 0 10f
.control
set num_threads=1
set norefvalue
tran 10p 3n
meas tran slope deriv v(b) at=1.5n
.endc
.end
