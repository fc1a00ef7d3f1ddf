* unknown instance parameter
.option noinit method=gear reltol=1e-4
vin a 0 1
r1 a b 1k foo=3
r2 b 0 1k
.control
set num_threads=1
set norefvalue
op
print v(b)
.endc
.end
