cal_ramp: supply ramped from 0 V, enable at the minimum supply-to-enable time
.include circuits/remit_pa.sp
.include benches/pa_cal_save.inc
.param freq=2.44e9 ramp_ns=100 start_ns=1000

* supply ramp with the drive already on; every node starts at 0 V
vdd vdd 0 pwl(0 0 {ramp_ns*1n} {vdd})
* 0 dBm available, switched on over 2 ns
vin src 0 dc 0
bin src_on src v={0.632*sin(6.283185307*freq*time)*min(1, time/2n)}
rs src_on rf_in 50
rl rf_out 0 50

* enable at 90% of the supply plus the start-up time that bias_start bounds
vclk clk_src 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {ramp_ns*1n} 0 {ramp_ns*1n+0.2n} {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 {(0.9*ramp_ns+start_ns)*1n} 0 {(0.9*ramp_ns+start_ns)*1n+0.2n} {vdd})
ren en_src en 50

xdut rf_in rf_out clk rst_n en done code0 code1 code2 vdd 0 remit_pa

* klu solves the whole circuit about 10% faster than the default solver, and moved PAE by
* under 0.03 points at tt
.options method=gear interp klu
.tran 4p 1770n 0 4p uic

.control
set num_threads=1
set filetype=binary
run
write pa_cal.raw
.endc
.end
