* search on a model curve
.param offset={{offset}}
{{curve}}
rcurve c 0 1k
.option noinit
.control
set num_threads=1
set norefvalue
{{body}}
.endc
.end
