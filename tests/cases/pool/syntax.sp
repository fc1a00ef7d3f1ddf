* divider with a syntax error in its control block
.option noinit method=gear reltol=1e-4
vin top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
set num_threads=1
set norefvalue
op
let mid = v(mid) +*
print mid
.endc
.end
