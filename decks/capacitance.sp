* nejit capacitance {{cell}} {{pin}} {{corner}}
{{models}}.include {{netlist}}
.temp {{temperature}}
.option noinit method=gear reltol=1e-4 trtol=0.15
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{held}}
vstep step 0 pwl({{step}})
rdrive step {{pin}} {{ohms}}
{{dut}}
{{loads}}
.control
set num_threads=1
set norefvalue
tran {{tstep}} {{tstop}} 0 {{tstep}}
let drop = v(step) - v({{pin}})
{{measures}}
.endc
.end
