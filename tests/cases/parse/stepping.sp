* diode op stepping failure
.option noinit method=gear reltol=1e-4 itl1=1 itl6=1 gminsteps=1
vin a 0 5
d1 a b dmod
d2 b 0 dmod
r1 b 0 1
.model dmod d is=1e-30 n=0.1
.control
set num_threads=1
set norefvalue
op
print v(b)
echo "done = 1"
.endc
.end
