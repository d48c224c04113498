bank: cascode on-resistance, drain capacitance and bank steps of pa_core

* switch path on, drain held 0.1 V above ground
vdd vdd 0 {vdd}
vcas vcas 0 {vdd}
vgate_on gate_on 0 {vdd}
vdrain_on drain_on 0 0.1
xon drive_on vdd gate_on drain_on vcas 0 0 0 vdd 0 pa_core
vdrive_on drive_on 0 0

* switch off, drain at the supply, bank at code 0 and at code 7
vgate_off gate_off 0 0
vdrain0 drain0 0 dc {vdd} ac 1
xcode0 drive0 vdd gate_off drain0 vcas 0 0 0 vdd 0 pa_core
vdrive0 drive0 0 0
vdrain7 drain7 0 dc {vdd} ac 1
xcode7 drive7 vdd gate_off drain7 vcas vdd vdd vdd vdd 0 pa_core
vdrive7 drive7 0 0

.control
set num_threads=1
op
let ron_path_ohm = -0.1 / i(vdrain_on)
let ron_cascode_ohm = (0.1 - v(xon.mid)) / -i(vdrain_on)
print ron_path_ohm ron_cascode_ohm
ac lin 1 2.44e9 2.44e9
let w = 2 * 3.14159265 * 2.44e9
let cdrain_code0_ff = imag(-i(vdrain0)) / w * 1e15
let cdrain_code7_ff = imag(-i(vdrain7)) / w * 1e15
let step_ff = (cdrain_code7_ff - cdrain_code0_ff) / 7
let q_bank = (imag(-i(vdrain7)) - imag(-i(vdrain0))) / (real(-i(vdrain7)) - real(-i(vdrain0)))
print cdrain_code0_ff cdrain_code7_ff step_ff q_bank
.endc
.end
