* control section ending in quit
.option noinit method=gear reltol=1e-4
vin a 0 1
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
set norefvalue
op
let vb = v(b)
print vb
quit
.endc
.end
