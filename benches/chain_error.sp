chain_error: trk minus hold at the strobe for one unchanging envelope held through two windows
.include circuits/beta_bias.sp
.include circuits/env_detector.sp
.include circuits/strongarm.sp

vdd vdd 0 {vdd}
xbias vdrv vsw vdet idet vdd 0 beta_bias
cvsw vsw 0 10p
cvdrv vdrv 0 2p

* The output is an ideal 8 dBm carrier through 50 ohm rather than the amplifier at a fixed
* code, because the amplifier needs 250 ns for vcas to settle and its output still creeps
* with vcas, and any creep would read as the chain's own error.
brf rfs 0 v=1.6*sin(6.283185307*2.44e9*time)
rsrc rfs rf_out 50
rload rf_out 0 50

* controls as cal_logic drives them, windows from 120 ns
* Every edge lags its 100 MHz clock edge by 300 ps, the flop delay of the co-simulation,
* and passes a kit buffer as in cal_logic, so the switches see the real edges. trk and
* the strobe run every window. hold copies once, in the fourth clock of the first window
* at 120 ns, and the second window's strobe compares the two copies.
vtrk trk_src 0 pulse(0 {vdd} 5.3n 100p 100p 9.8n 40n)
vhold hold_src 0 pwl(0 0 150.3n 0 150.4n {vdd} 160.2n {vdd} 160.3n 0)
vstrobe strobe_src 0 pulse(0 {vdd} 20.3n 100p 100p 4.8n 40n)
xbtrk trk_src 0 0 vdd vdd trk_rst sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vdd vdd hold_en sky130_fd_sc_hd__buf_2
xbcmp strobe_src 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_4
cwtrk trk_rst 0 10f
cwhold hold_en 0 10f
cwcmp cmp_clk 0 10f

xdet rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector
xcmp trk hold cmp_clk cmp vdd 0 strongarm
xbcmpin cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

* both capacitors start empty, as after power-up, so the first copies take the largest step
.ic v(trk)=0 v(hold)=0

.options method=gear
.tran 5p 187n 0 10p

.control
set num_threads=1
save v(trk) v(hold) v(cmp_clk) v(vdd)
run
let half = vdd/2
let diff = v(trk) - v(hold)
* a failed measure keeps these values, and then nothing is printed
let strobe_rise = 0
let strobe_fall = 0
meas tran strobe_rise when v(cmp_clk)=half rise=1 td=175n
meas tran strobe_fall when v(cmp_clk)=half fall=1 td=175n
* The figure is the larger of trk minus hold at the strobe's rise and its mean over the
* strobe, which holds any kickback that is not common mode. The latch's regeneration adds
* a blip of up to about 0.9 mV for about 0.3 ns after the decision, and that blip is
* printed apart and left out.
if strobe_rise > 175n and strobe_fall > strobe_rise + 4n
  meas tran diff_start find diff at=strobe_rise
  meas tran diff_mean avg diff from=strobe_rise to=strobe_fall
  meas tran diff_high max diff from=strobe_rise to=strobe_fall
  meas tran diff_low min diff from=strobe_rise to=strobe_fall
  let trk_minus_hold_start_mv = diff_start*1e3
  let trk_minus_hold_mean_mv = diff_mean*1e3
  let trk_minus_hold_mv = trk_minus_hold_start_mv
  if abs(trk_minus_hold_mean_mv) > abs(trk_minus_hold_start_mv)
    let trk_minus_hold_mv = trk_minus_hold_mean_mv
  end
  let chain_error_mv = abs(trk_minus_hold_mv)
  let differential_kick_mv = abs(diff_high - diff_start)*1e3
  if abs(diff_low - diff_start)*1e3 > differential_kick_mv
    let differential_kick_mv = abs(diff_low - diff_start)*1e3
  end
  print trk_minus_hold_start_mv trk_minus_hold_mean_mv trk_minus_hold_mv chain_error_mv differential_kick_mv
end
.endc
.end
