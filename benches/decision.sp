decision: comparator strobed on the detector's trk and hold, about 1 mV apart
.include circuits/beta_bias.sp
.include circuits/env_detector.sp
.include circuits/strongarm.sp

vdd vdd 0 {vdd}
xbias vdrv vsw vdet idet vdd 0 beta_bias
cvsw vsw 0 10p
cvdrv vdrv 0 2p

* 8 dBm at the output, the least a calibrated code may give, stepped by 0.2%
* so that trk ends about 1 mV over hold in one window and under it in the next
vamp amp 0 pwl(0 0.8 300n 0.8 300.5n 0.7990 340n 0.7990 340.5n 0.8006 380n 0.8006 380.5n 0.7990)
brf rfs 0 v=2*v(amp)*sin(6.283185307*2.44e9*time)
rsrc rfs rf_out 50
rload rf_out 0 50

* calibration timing of one window from 300 ns: trk from 5 to 15 ns, strobe from
* 20 to 25 ns, hold copy from 30 to 40 ns, 100 ps edges
vtrk trk_rst 0 pulse(0 {vdd} 25n 100p 100p 9.8n 40n)
vhold hold_en 0 pulse(0 {vdd} 10n 100p 100p 9.8n 40n)
vstrobe strobe 0 pulse(0 {vdd} 0n 100p 100p 4.8n 40n)
rstrobe strobe cmp_clk 50
xdet rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector
xcmp trk hold cmp_clk cmp vdd 0 strongarm
ccmp cmp 0 5f

.tran 5p 420n 0 10p

.control
set num_threads=1
run
let half = vdd/2
meas tran up_diff find v(trk) at=359.9n
meas tran up_hold find v(hold) at=359.9n
meas tran down_diff find v(trk) at=399.9n
meas tran down_hold find v(hold) at=399.9n
meas tran strobe_up when v(cmp_clk)=half rise=1 td=355n
meas tran out_up when v(cmp)=half rise=1 td=355n
meas tran strobe_down when v(cmp_clk)=half rise=1 td=395n
meas tran out_down when v(cmp)=half fall=1 td=395n
let trk_over_hold_up_mv = (up_diff - up_hold)*1e3
let trk_over_hold_down_mv = (down_diff - down_hold)*1e3
print trk_over_hold_up_mv trk_over_hold_down_mv

* kickback that is not common mode, from just before each strobe to just before the next hold copy
meas tran after_up_trk find v(trk) at=369.9n
meas tran after_up_hold find v(hold) at=369.9n
meas tran after_down_trk find v(trk) at=409.9n
meas tran after_down_hold find v(hold) at=409.9n
let kick_up_mv = (after_up_trk - after_up_hold - up_diff + up_hold)*1e3
let kick_down_mv = (after_down_trk - after_down_hold - down_diff + down_hold)*1e3
let split = v(trk) - v(hold)
meas tran split_up_max max split from=360n to=369.9n
meas tran split_up_min min split from=360n to=369.9n
meas tran split_down_max max split from=400n to=409.9n
meas tran split_down_min min split from=400n to=409.9n
let kick_peak_mv = max(max(abs(split_up_max - up_diff + up_hold), abs(split_up_min - up_diff + up_hold)), max(abs(split_down_max - down_diff + down_hold), abs(split_down_min - down_diff + down_hold)))*1e3
print kick_up_mv kick_down_mv kick_peak_mv

* both steps must be seen the right way round, or the timing means nothing
if trk_over_hold_up_mv > 0.3 and trk_over_hold_down_mv < -0.3
  let decision_ns = max(out_up - strobe_up, out_down - strobe_down)*1e9
  print decision_ns
end
.endc
.end
