core_static: pa_core at one bank code, driven through the passives and bias
.param code=3 freq=2.44e9

* the blocks around the core; a configuration that lists them simulates its own copies
.include ../circuits/pa_passives.sp
.include ../circuits/beta_bias.sp
.include ../circuits/env_detector.sp

* supply and 50 ohm ports
vdd vdd 0 {vdd}
vin src 0 dc 0
bin src_on src v={0.632*sin(6.283185307*freq*time)*min(1, time/2n)}
rs src_on rf_in 50
rl rf_out 0 50

* bank code through 1 kohm
vb0 b0_src 0 {vdd*(code-2*floor(code/2))}
rb0 b0_src b0 1k
vb1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_src b1 1k
vb2 b2_src 0 {vdd*floor(code/4)}
rb2 b2_src b2 1k

xdut drv_in drv_out sw_gate drain vcas b0 b1 b2 vdd 0 pa_core
xpass rf_in drv_in drv_out sw_gate drain rf_out vcas vdrv vsw vdd 0 pa_passives
xbias vdrv vsw vdet idet vdd 0 beta_bias

* detector idle on the output, as in the amplifier
vtrk_rst trk_rst 0 0
vhold_en hold_en 0 0
xdet rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector

* vcas charges from the drive through the rectifier onto its decoupling. With 14 pF, a time
* constant of about 90 ns at ss_hot, it still moved by 8.9 mV over the last 20 ns after 250 ns
* there (extracted core, code 0), so the run is 300 ns; the 10 pF now drawn charges faster
.options method=gear interp
.tran 4p 300n 0 4p

.control
set num_threads=1
set filetype=binary
run
write core_static.raw
.endc
.end
