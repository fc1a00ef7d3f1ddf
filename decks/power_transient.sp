* nejit power {{procedure}} {{cell}} {{corner}}
{{models}}.include {{netlist}}
.temp {{temperature}}
.option noinit method=gear reltol=1e-4 trtol=0.15
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
.control
set num_threads=1
set norefvalue
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
.endc
.end
