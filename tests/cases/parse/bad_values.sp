* rc values the parser must refuse
.option noinit method=gear reltol=1e-4
vin a 0 pwl(0 0 1n 0 1.1n 1.2)
r1 a b 1k
c1 b 0 10f
.control
set num_threads=1
set norefvalue
tran 10p 3n
meas tran vint integ v(b) from=5n to=6n
meas tran vavg avg v(b) from=5n to=6n
let huge = 1e308*10
print huge
echo "load = 5f"
.endc
.end
