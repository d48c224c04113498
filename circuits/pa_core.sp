* pa_core: driver, cascoded switch, cascode gate supply and shunt capacitor bank
* Each transistor is written as its drawn finger with m fingers: ngspice picks the model bin
* from an instance's own w, so w=600 nf=120 would be simulated as one 600 um finger.
.subckt pa_core drv_in drv_out sw_gate drain vcas b0 b1 b2 vdd vss

* driver
* 300 um holds drv_out near ground for most of the input's positive half, which gives the
* switch gate its flat floor, and lets L2 lift drv_out to about 3.5 V for the rectifier
xdrv drv_mid drv_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=30 ad=1.45 as=1.547 pd=10.29 ps=10.98
* The cascode keeps drv_out off the driver's gate-drain capacitance. Without it the tuned input
* and the driver tank oscillate on their own once driven, and keep running with the input removed.
xdrvcas drv_out vcas drv_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=30 ad=1.45 as=1.547 pd=10.29 ps=10.98

* output switch and cascode
* 1.6 ohm at full gate, small beside the cascode
xsw mid sw_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=120 ad=0.825 as=0.946 pd=5.33 ps=6.21
* sized at ss_hot, where the raised gate and 1000 um still carry the class E peak current
xcas drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=100 ad=1.45 as=1.479 pd=10.29 ps=10.5

* cascode gate supply
* The native device charges vcas on every peak of drv_out, to about 1 V above the supply. A wider
* one pulls the drv_out peaks and the gate lobe down more than it raises vcas at ss_hot.
xrect drv_out drv_out vcas vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* clamp, a cascode replica over two switch-type diodes, so vcas falls with the cascode threshold
* and mid stays near 1.8 V at ff_cold
xclamp vcas vcas clamp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=4 ad=1.45 as=2.175 pd=10.29 ps=15.44
xclamp1 clamp1 clamp1 clamp2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=1.65 as=3.1 pd=10.33 ps=20.62
xclamp2 clamp2 clamp2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=1.65 as=3.1 pd=10.33 ps=20.62
* bleed, returns vcas to the supply with no drive: a supply ramp leaves vcas about 80 mV under
* vdd, shared with the cascode gates. 18.75 um settles it within bias_start at ss_cold; 25 um
* took 1008 ns there, and 12.5 um cost 100 mV of vcas at ss_cold, where the rectifier is weakest.
xbleed vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=18.75

* bank, binary by repeated units
xbit0 drain b0 vdd vss pa_bank_unit
xbit1a drain b1 vdd vss pa_bank_unit
xbit1b drain b1 vdd vss pa_bank_unit
xbit2a drain b2 vdd vss pa_bank_unit
xbit2b drain b2 vdd vss pa_bank_unit
xbit2c drain b2 vdd vss pa_bank_unit
xbit2d drain b2 vdd vss pa_bank_unit

.ends pa_core

* one bank step
.subckt pa_bank_unit drain bit vdd vss
* 6.8 um a side, 1.4 times the area of the first cut's 5.7 um: the drawn core's drain takes
* about 0.25 pF more than the schematic's, so each code must move the optimum further to span
* the best code over corners and band
xcap drain plate sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
* scaled with the capacitor, so q stays near 6 at ss_hot; its off capacitance leaves about half
* the step on the drain at code 0
xswitch plate bit vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 m=11 ad=1.424 as=1.424 pd=10.13 ps=10.13
* holds an off plate at vdd so the swing never forward-biases its junction, and settles an off
* unit within 1% of a step 10 ns after it opens
xbias vdd plate vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends pa_bank_unit
