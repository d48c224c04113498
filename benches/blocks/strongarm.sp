strongarm block testbench
* run from the project root: ngspice -b benches/blocks/strongarm.sp
* edit the .lib corner, .temp and vsup lines for the other corners
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.temp 27
.param vsup=1.5 vdiff=1m
.include circuits/strongarm.sp

vdd vdd 0 {vsup}

* input sign flips every 20 ns, behind 1 pf as on trk and hold
vinp inps 0 pwl(0 {0.28-vdiff/2} 19n {0.28-vdiff/2} 20n {0.28+vdiff/2} 39n {0.28+vdiff/2} 40n {0.28-vdiff/2})
vinn inns 0 pwl(0 {0.28+vdiff/2} 19n {0.28+vdiff/2} 20n {0.28-vdiff/2} 39n {0.28-vdiff/2} 40n {0.28+vdiff/2})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 1p
cinn inn 0 1p

vclk clks 0 pulse(0 {vsup} 5n 100p 100p 4.9n 10n)
rclk clks clk 50
xdut inp inn clk out vdd 0 strongarm
cout out 0 5f

.control
set num_threads=1
tran 5p 60n 0 20p
meas tran t_high trig v(clk) val=0.7 rise=3 targ v(out) val=0.7 td=20n rise=1
meas tran t_low trig v(clk) val=0.7 rise=5 targ v(out) val=0.7 td=40n fall=1
meas tran out_low find v(out) at=19n
meas tran out_high find v(out) at=39n
meas tran ivdd avg i(vdd) from=20n to=60n
.endc
.end
