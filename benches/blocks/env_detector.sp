env_detector block testbench
* run from the project root: ngspice -b benches/blocks/env_detector.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.temp 27
.param vsup=1.5 amp=1.0
.include circuits/beta_bias.sp
.include circuits/env_detector.sp

vdd vdd 0 {vsup}
xbias vdrv vsw vdet idet vdd 0 beta_bias
cvsw vsw 0 10p

* amplifier output from 50 ohm
vrf rfs 0 sin(0 {2*amp} 2.44g 0 0 0)
rsrc rfs rf_out 50
rload rf_out 0 50

* one calibration window: reset 5 ns, track 15 ns, hold 10 ns
vrst trk_rst 0 pulse(0 {vsup} 100n 100p 100p 5n 40n)
vhold hold_en 0 pulse(0 {vsup} 125n 100p 100p 10n 40n)
xdut rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector

* comparator input load
ctrkin trk 0 1p
choldin hold 0 1p

.control
set num_threads=1
tran 5p 380n 0 20p
* seventh window: reset 340 to 345 ns, compare at 360 ns, hold 365 to 375 ns
meas tran trk_cmp find v(trk) at=360n
meas tran trk_late find v(trk) at=379.5n
meas tran hold_late find v(hold) at=379.5n
meas tran ripple_pp pp v(trk) from=359.18n to=360n
meas tran idd avg i(vdd) from=340n to=380n
let settle_mv = 1000*(trk_late - trk_cmp)
let hold_mv = 1000*(hold_late - trk_late)
print settle_mv hold_mv
.endc
.end
