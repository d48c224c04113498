quiet: no drive, one kick into the input, then the output must stay silent
.include circuits/remit_pa.sp

* supply and 50 ohm ports
vdd vdd 0 {vdd}
vin src 0 pulse(0 0.632 5n 100p 100p 1n 1)
rs src rf_in 50
rl rf_out 0 50

* clock running, calibration idle at its reset code
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1n 0 1.2n {vdd})
rrst rst_src rst_n 50
ren en 0 50

xdut rf_in rf_out clk rst_n en done code0 code1 code2 vdd 0 remit_pa

.options method=gear
.tran 5p 80n 0 5p

.control
set num_threads=1
run
let vout_abs = abs(v(rf_out))
meas tran kick_peak max vout_abs from=5n to=10n
meas tran vout_peak max vout_abs from=30n to=80n
* the kick itself must reach the output, or the silence proves nothing
if kick_peak > 0.01
  let vout_peak_mv = vout_peak * 1000
  print vout_peak_mv
end
.endc
.end
