* pa_core: driver, cascoded switch, cascode gate supply and shunt capacitor bank
.subckt pa_core drv_in drv_out sw_gate drain vcas b0 b1 b2 vdd vss

* driver
* 300 um holds drv_out near ground for most of the input's positive half, which gives the
* switch gate its flat floor, and lets L2 lift drv_out to about 3.5 V for the rectifier
xdrv drv_mid drv_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
* The cascode keeps drv_out off the driver's gate-drain capacitance. Without it the tuned input
* and the driver tank oscillate on their own once driven, and keep running with the input removed.
xdrvcas drv_out vcas drv_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* output switch and cascode
* 1.6 ohm at full gate, small beside the cascode
xsw mid sw_gate vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.5 pd=634.8 ps=645.4
* sized at ss_hot, where the raised gate and 1000 um still carry the class E peak current
xcas drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6

* cascode gate supply
* The native device charges vcas on every peak of drv_out, to about 1 V above the supply. A wider
* one pulls the drv_out peaks and the gate lobe down more than it raises vcas at ss_hot.
xrect drv_out drv_out vcas vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* clamp, a cascode replica over two switch-type diodes, so vcas falls with the cascode threshold
* and mid stays near 1.8 V at ff_cold
xclamp vcas vcas clamp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xclamp1 clamp1 clamp1 clamp2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.2
xclamp2 clamp2 clamp2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.2
* bleed, returns vcas to the supply with no drive within about 200 ns of the 7 pF decoupling
xbleed vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=25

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
cw_drv_mid drv_mid vss 3f
cw_vcas vcas vss 5f
.ends pa_core

* one bank step, 45 fF switched at tt
.subckt pa_bank_unit drain bit vdd vss
* 68 fF gives the 45 fF step behind the switch's off capacitance
xcap drain plate sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
* q near 6 at ss_hot, and its off capacitance leaves about half the step on the drain at code 0
xswitch plate bit vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.3 ps=92.9
* holds an off plate at vdd so the swing never forward-biases its junction, and settles an off
* unit within 1% of a step 10 ns after it opens
xbias vdd plate vss sky130_fd_pr__res_high_po w=0.35 l=50
cw_plate plate vss 3f
.ends pa_bank_unit
