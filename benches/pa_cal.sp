pa_cal: whole amplifier, calibration at enable, then the latched code
.include circuits/remit_pa.sp
.include benches/pa_cal_save.inc
.param freq=2.44e9 drive_delay=0

* supply and 50 ohm ports
vdd vdd 0 {vdd}
* 0 dBm available, switched on over 2 ns after drive_delay, which a source carries so that
* signoff sim can set it (make late_drive)
vdelay delay 0 {drive_delay}
rdelay delay 0 1meg
vin src 0 dc 0
bin src_on src v={0.632*sin(6.283185307*freq*time)*min(1, max(0, time - v(delay))/2n)}
rs src_on rf_in 50
rl rf_out 0 50

* 100 MHz clock and controls, through 50 ohm with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_src en 50

xdut rf_in rf_out clk rst_n en done code0 code1 code2 vdd 0 remit_pa

* klu solves the whole circuit about 10% faster than the default solver, and moved PAE by
* under 0.03 points at tt. done rises about 503 ns after enable; the record ends 77 ns after
* the calibrated measure starts (done + 20 ns), 185 periods at 2.40 GHz.
.options method=gear interp klu
.tran 4p 620n 0 4p

.control
set num_threads=1
set filetype=binary
run
write pa_cal.raw
.endc
.end
