* dfrbp clean measures
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.param vdd=1.2 tr=0.1n cl=5f
.option noinit method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 {vdd}
vd d 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
vclk clk 0 pwl(0 0 3n 0 '3n+tr/0.6' {vdd} 5n {vdd} '5n+tr/0.6' 0)
x1 q qn clk d rst vdd vss sg13g2_dfrbp_1
cq q 0 {cl}
cqn qn 0 {cl}
.control
set num_threads=1
set norefvalue
foreach load 5e-15 10e-15
alterparam cl=$load
reset
tran 10p 8n 0 50p
meas tran dly trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran clk_to_q_rise_delay_long trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran slew trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
meas tran qat find v(q) at=4n
meas tran tcross when v(q)=0.6 rise=1
meas tran qnat find v(qn) when v(q)=0.6 rise=1
meas tran charge integ i(vdd) from=2n to=6n
meas tran qavg avg v(q) from=2n to=6n
meas tran qmax max v(q) from=2n to=6n
meas tran qmin min v(q) from=2n to=6n
meas tran qpp pp v(q) from=2n to=6n
meas tran qrms rms v(q) from=2n to=6n
print dly slew
let pick = vector(3)
print pick[2]
echo "dly.echo = $&dly"
echo "load = $load"
echo "rows = 7"
destroy all
end
.endc
.end
