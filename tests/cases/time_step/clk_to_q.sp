* nejit time step probe sg13g2_dfrbp_1 CLK to Q rise
{{models}}.include {{netlist}}
.temp {{temperature}}
.option noinit method=gear reltol=1e-4 trtol={{trtol}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vd d 0 pwl(0 0 1n 0 1.1n {{vdd}})
vr reset_b 0 {{vdd}}
vclk clk 0 pwl(0 0 3n 0 {{clock_end}} {{vdd}})
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
set norefvalue
tran 1p 12n 0 {{max_step}}
meas tran delay trig v(clk) val={{half}} rise=1 targ v(q) val={{half}} rise=1
meas tran slew trig v(q) val={{low}} rise=1 targ v(q) val={{high}} rise=1
.endc
.end
