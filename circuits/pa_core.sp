* pa_core: driver, cascoded switch and shunt capacitor bank
.subckt pa_core drv_in drv_out sw_gate drain vcas b0 b1 b2 vdd vss

* driver
* wide enough to clamp drv_out near ground on each input peak, which flattens the gate floor
* and holds the gate peak under 1.95 V at ff_cold, turn-on overshoot included
xdrv drv_out drv_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* output switch and cascode
* 1.6 ohm at full gate, small beside the cascode
xsw mid sw_gate vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.5 pd=634.8 ps=645.4
* its saturation current at a 1.5 v gate, about 75 mA, sets the output power
xcas drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1600 l=0.5 nf=160 ad=232 as=234.9 pd=1646.4 ps=1667

* cascode gate filter
* 10 kohm with the 5 pF decoupling outside filters drain ripple and settles in 250 ns at power-up
xrcas vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=9

* bank, binary by repeated units
xbit0 drain b0 vdd vss pa_bank_unit
xbit1a drain b1 vdd vss pa_bank_unit
xbit1b drain b1 vdd vss pa_bank_unit
xbit2a drain b2 vdd vss pa_bank_unit
xbit2b drain b2 vdd vss pa_bank_unit
xbit2c drain b2 vdd vss pa_bank_unit
xbit2d drain b2 vdd vss pa_bank_unit

* wire loads
cw_drain drain vss 20f
cw_mid mid vss 15f
cw_gate sw_gate vss 10f
cw_drv drv_out vss 8f
.ends pa_core

* one bank step: a 140 fF mim behind a switch whose off capacitance leaves about 80 fF switched
.subckt pa_bank_unit drain bit vdd vss
xcap drain plate sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
* q of the on step above 10 at ss_hot
xswitch plate bit vss vss sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
* holds an off plate at vdd so the swing never forward-biases its junction
xbias vdd plate vss sky130_fd_pr__res_high_po w=0.35 l=37
cw_plate plate vss 3f
.ends pa_bank_unit
