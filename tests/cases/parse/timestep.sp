* diode timestep too small
.option noinit method=gear reltol=1e-4 itl4=1
vin a 0 pulse(0 100 1n 1a 1a 1n 2n)
d1 a b dmod
c1 b 0 1a
d2 b 0 dmod
.model dmod d is=1e-30 n=0.1
.control
set num_threads=1
set norefvalue
tran 1p 5n
meas tran vb find v(b) at=4n
echo "done = 1"
.endc
.end
