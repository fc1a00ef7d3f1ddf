* nejit paths {{design}} {{corner}}
{{models}}.include {{netlist}}
.temp {{temperature}}
.option noinit method=gear reltol=1e-4 trtol=0.15
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{sources}}
{{instances}}
{{parasitics}}
{{loads}}
.control
set num_threads=1
set norefvalue
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
