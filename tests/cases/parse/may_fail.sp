* rc may-fail measures
.option noinit method=gear reltol=1e-4 klu
vin a 0 pwl(0 0 1n 0 1.1n 1.2)
r1 a b 1k
c1 b 0 10f
.control
set num_threads=1
set norefvalue
tran 10p 3n
meas tran rise trig v(b) val=0.12 rise=1 targ v(b) val=0.96 rise=1
meas tran bad trig v(a) val=0.6 rise=1 targ v(b) val=2 rise=1
meas tran late when v(b)=0.6 rise=2
meas tran vend find v(b) at=3n
.endc
.end
