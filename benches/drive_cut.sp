drive_cut: 0 dBm drive for 60 ns, then none, and the output must fall silent
.include circuits/remit_pa.sp
.param freq=2.44e9

* supply and 50 ohm ports
vdd vdd 0 {vdd}
vin src 0 dc 0
bin src_on src v={0.632*sin(6.283185307*freq*time)*min(1, time/2n)*(time < 60n ? 1 : 0)}
rs src_on rf_in 50
rl rf_out 0 50

* clock running, calibration idle at its reset code
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1n 0 1.2n {vdd})
rrst rst_src rst_n 50
ren en 0 50

xdut rf_in rf_out clk rst_n en done code0 code1 code2 vdd 0 remit_pa

.options method=gear
.tran 5p 140n 0 5p

.control
set num_threads=1
run
let vout_abs = abs(v(rf_out))
meas tran driven_peak max vout_abs from=40n to=60n
meas tran vout_peak max vout_abs from=110n to=140n
* the drive must have reached the output, or the silence proves nothing
if driven_peak > 0.5
  let vout_peak_mv = vout_peak * 1000
  print vout_peak_mv
end
.endc
.end
