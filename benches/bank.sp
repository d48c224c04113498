bank: switch path and cascode on-resistance, drain capacitance and bank steps of pa_core

* vcas comes from the bench at its raised level, and drv_out sits at the supply with the driver
* off, so the rectifier, clamp and bleed on vcas carry no signal
vdd vdd 0 {vdd}
vcas vcas 0 2.6

* switch path on, drain held 0.1 V above ground
vdrain_on drain_on 0 0.1
xon 0 vdd vdd drain_on vcas 0 0 0 vdd 0 pa_core

* switch off, bank at code 0 and at code 7
* the drain sits at twice the supply, about its mean while the switch is off. at the supply the
* cascode conducts and adds its channel and mid, which the drain sees only on the low part of its swing
vdrain0 drain0 0 dc {2 * vdd} ac 1
xcode0 0 vdd 0 drain0 vcas 0 0 0 vdd 0 pa_core
vdrain7 drain7 0 dc {2 * vdd} ac 1
xcode7 0 vdd 0 drain7 vcas vdd vdd vdd vdd 0 pa_core

* one bank unit off and on
* the drain without its bank is code 0 less seven off units, so no second core is needed
vunit_off unit_off 0 dc {2 * vdd} ac 1
xunit_off unit_off 0 vdd 0 pa_bank_unit
vunit_on unit_on 0 dc {2 * vdd} ac 1
xunit_on unit_on vdd vdd 0 pa_bank_unit

.control
set num_threads=1
op
let ron_path_ohm = -0.1 / i(vdrain_on)
let ron_cascode_ohm = (0.1 - v(xon.mid)) / -i(vdrain_on)
print ron_path_ohm ron_cascode_ohm

ac lin 1 2.44e9 2.44e9
let w = 2 * pi * 2.44e9
let y0 = -i(vdrain0)
let y7 = -i(vdrain7)
let cdrain_code0_ff = imag(y0) / w * 1e15
let cdrain_code7_ff = imag(y7) / w * 1e15
let step_ff = (cdrain_code7_ff - cdrain_code0_ff) / 7
let cdrain_nobank_ff = cdrain_code0_ff - 7 * imag(-i(vunit_off)) / w * 1e15
let residue_ff = cdrain_code0_ff - cdrain_nobank_ff
let unit_step_ff = imag(i(vunit_off) - i(vunit_on)) / w * 1e15
let q_bank = (imag(y7) - imag(y0)) / (real(y7) - real(y0))
print cdrain_code0_ff cdrain_code7_ff step_ff cdrain_nobank_ff residue_ff unit_step_ff q_bank
.endc
.end
