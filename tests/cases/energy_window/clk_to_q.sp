* nejit energy window probe sg13g2_dfrbp_1 CLK to Q rise into 0.3 pF
{{models}}.include {{netlist}}
.temp {{temperature}}
.option noinit method=gear reltol=1e-4 trtol=0.15
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vd d 0 {{vdd}}
vr reset_b 0 pwl(0 0 0.1n 0 0.12n {{vdd}})
vclk clk 0 pwl(0 0 1.5n 0 1.531n {{vdd}})
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 {{load}}
cqn q_n 0 {{load}}
.control
set num_threads=1
set norefvalue
tran 1p {{tstop}} 0 10p
meas tran quiet integ i(vvdd) from=1.2n to=1.5n
meas tran drawn integ i(vvdd) from=1.5n to={{end}}
.endc
.end
