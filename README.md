# Remit

Remit is a self-calibrating 2.4 GHz power amplifier IP on SKY130 for the transmitter of a sensor
node. It delivers 8 dBm or more into 50 ohm from a 1.4 to 1.6 V rail and is judged by its
power-added efficiency after a start-up calibration that picks one of eight shunt-capacitor codes.

A tuned common-source driver (nfet_g5v0d10v5, cascoded from vcas so that it cannot oscillate through
its gate-drain capacitance) drives the gate of a cascoded switch (nfet_01v8 under a nfet_g5v0d10v5
cascode) with a half-wave lobe on a flat floor near -0.1 V, centred on a bias (vsw)
that a switch replica holds under the switch threshold, so the switch conducts for about 171° of the
period. A native nfet_05v0_nvt rectifier on the driver's drain raises the cascode gate (vcas) about
1 V above the supply, under a clamp that tracks the cascode's threshold, so a cascode small enough for
class E carries the peak current. The drain feeds a class E load network to 50 ohm, and a 3-bit MIM
bank at the drain trims its shunt capacitance. At enable, a state machine waits 16 clocks for the
cascode gate to charge from the drive, then steps the bank through its eight codes. A peak-to-peak
envelope detector samples each code's envelope on trk and copies the best so far to hold, a
StrongARM latch behind a clocked nmos integrator compares them once a code, and the code with the
largest envelope is latched. hold takes a first copy in the last clock of the wait, so the first
comparison never starts from an empty capacitor.

```
rf_in ─ Csh/Lin ─ driver ─ L2, C1 ─ sw_gate ─ L3 ─ vsw
                    │                 switch ─ cascode ─ drain ─┬─ L0–C0 ─ C2–L5–C3 ─ rf_out (50 ohm)
               drv_out ─ rectifier ─ vcas ┘   bank b[2:0] ──────┘                       │
           beta_bias ─ vdrv, vsw, vdet, idet                     env_detector (trk, hold)┘
     clk, rst_n, en ─ cal_fsm (d_cosim) ─ code[2:0], trk_rst, hold_en, cmp_clk ◄─ strongarm
                                done ◄─┘
```

| cell | file | contents |
|---|---|---|
| pa_core | circuits/pa_core.sp, drawn by layout/pa_core.tcl | driver, switch, cascode, cascode gate rectifier, clamp and bleed, 3-bit bank of seven units |
| pa_passives | circuits/pa_passives.sp | input match, driver tank, gate return, load network, decoupling |
| env_detector | circuits/env_detector.sp | filtered tap, trough clamp and source-follower peak detector (peak to peak), buffer, sampled track and hold |
| strongarm | circuits/strongarm.sp | StrongARM latch with a pfet_01v8_lvt input pair behind a clocked integrator (250 µm² nfet_01v8_lvt pair) whose precharge lets go after the tail, set-reset latch |
| beta_bias | circuits/beta_bias.sp | beta-multiplier reference with start-up, replicas for vsw, vdrv and vdet, detector sink bias |
| remit_pa | circuits/remit_pa.sp | top level with the logic interface (circuits/cal_logic.sp) |
| cal_fsm | rtl/cal_fsm.sv | calibration state machine, run in ngspice through d_cosim and Icarus |

Every coil is an ideal inductor with the series resistance that gives it a Q of 10 at 2.44 GHz.
The load network values come from the class E target of `scripts/design_network.py` (`make network`),
which solves class E with a finite feed coil for the drain resistance (68 ohm), conduction angle
(170°) and feed coil (0.75 times the drain resistance).

## Results

pa_core is drawn (`make layout`: layout/pa_core.tcl places the kit's own Magic device generators
and wires them) and every bench of signoff/remit.toml simulates Magic's extraction of it, with its
wiring capacitance, while the other cells are simulated from their schematics. `make layout` has
signoff extract the GDS (its LVS must match) and joins each transistor's fingers into one instance
with m (scripts/merge_fingers.py), which gives the same figures as Magic's one-transistor-a-finger
netlist in the time of the schematic; signoff holds that netlist to the schematic and to Magic's
capacitance. `signoff run signoff/pa_core.toml` signs off the drawn core alone: zero DRC errors in
the kit's KLayout deck and in Magic's full rules, an LVS match, both core stress rows of
core_static at codes 0 and 7 at tt, ss_hot and ff_cold (1.55 V and 2.91 V at worst, ff_cold), a planted
layout fault caught by LVS. Its area is 15,032 µm² (pa_core.area_um2 of `signoff run
signoff/pa_core.toml` in the CI run of commit 70c0b1d, SIGNOFF PASS), about 162 by 92 µm.

![pa_core as drawn](doc/pa_core_layout.png)

The datasheet (doc/datasheet.rst) gives the pins, operating conditions, start-up order and every
row of the specification with the netlist that its bench simulates, from the same run as the table
below. The figures below come from the CI run (`.ci/run` on a clean clone, `signoff run
signoff/remit.toml`) of commit 70c0b1d, the commit before the one that recorded them. Rows marked
"extracted" simulate the extracted core with the other cells from their schematics; rows marked
"schematic" simulate blocks that hold no part of the core (the detector and the latch). pa_cal
enables at 20 ns and measures after done; corners are those of the specification (tt 1.5 V 27 °C,
ss_cold 1.4 V -40 °C, ss_hot 1.4 V 85 °C, ff_cold 1.6 V -40 °C), each at 2.40 and 2.48 GHz.
doc/crossings.rst, doc/late_drive.rst, doc/bank_figures.rst and doc/vcas_sweep.rst come from an
earlier schematic core with a 90 ohm network and 45 fF bank steps and were not rerun.

| figure | tt | worst corner | limit | run |
|---|---|---|---|---|
| output power after calibration (extracted) | 10.10 to 10.16 dBm | 8.66 dBm (ss_hot) | 8 dBm min | pa_cal |
| PAE after calibration (extracted) | 25.3 to 25.5% | 21.3% (ss_hot) | 20% min | pa_cal |
| calibrated PAE under the best static code (extracted) | 0.08 to 0.22 points | 0.22 points (ss_cold) | 3 points max | pa_cal |
| calibrated code, best static PAE code (extracted) | 4 and 5, 2 and 4 (2.40, 2.48 GHz) | 0 to 4, 2 to 5 | best code 1 from either end | pa_cal |
| latched envelope under the largest seen (extracted) | 0.15 to 0.26 mV | 0.61 mV (ss_cold) | 1 mV max | pa_cal |
| enable to done (extracted) | 502.7 ns | 502.9 ns (ss_cold) | 600 ns max | pa_cal |
| total supply power (extracted) | 36.8 to 36.9 mW | 44.4 mW (ff_cold) | 75 mW max at tt | pa_cal |
| nfet_01v8 stress (extracted) | 1.59 V | 1.70 V (ff_cold) | 1.95 V max | pa_cal |
| nfet_g5v0d10v5 stress (extracted) | 2.86 to 2.91 V | 3.08 V (ff_cold) | 5.5 V max | pa_cal |
| stress of every 1.8 V device (nfet_01v8, lvt, pfet_01v8, lvt, hvt) (extracted) | 1.74 to 1.75 V | 1.86 V (ff_cold) | 1.95 V max | pa_cal |
| nfet_03v3_nvt stress (extracted) | 1.04 to 1.06 V | 1.26 V (ff_cold) | 3.3 V max | pa_cal |
| nfet_g5v0d10v5 and nfet_05v0_nvt stress (extracted) | 2.86 to 2.91 V | 3.08 V (ff_cold) | 5.5 V max | pa_cal |
| switch conduction angle (extracted) | 169° to 171° | 171° (tt, ss_hot, ff_cold) | under 180° | pa_cal |
| switch gate peak and floor, per period (extracted) | 1.40 to 1.41 V, -0.06 to -0.08 V | 1.52 V (ss_cold), -0.09 V (ss_hot) | | pa_cal |
| drain peak over vdd at the calibrated code (extracted) | 2.01 to 2.15 | | 2.7 min, not met | pa_cal |
| drain at switch turn-on over vdd, drain while conducting (extracted) | 0.97 to 1.13, 0.55 to 0.59 V | | | pa_cal |
| power delivered into rf_in (extracted) | 0.92 to 0.97 mW | 0.89 to 0.97 mW over the corners | | pa_cal |
| comparator decision for 1 mV at an 8 dBm output (schematic) | 1.78 ns | 4.17 ns (ss_cold) | 4.8 ns max | decision |
| comparator offset over envelope curvature (extracted core for the envelope) | 5.8 at worst (offset -2.59 to +2.02 mV, curvature 0.40 to 0.50 mV), not met | | 1 max | offset |
| trk minus hold for one envelope held through two windows, from empty capacitors (schematic) | 0.38 mV | 0.56 mV (ss_cold) | 1 mV max | chain_error |
| supply to reference and bias settled, 100 ns and 10 µs ramps (extracted) | 632 and 842 ns | 886 ns (ss_cold, 10 µs ramp) | 1000 ns max | bias_start |
| output after a kick, no drive (extracted) | 0.35 µV | 1.7 µV (ff_cold) | 3 mV max | quiet |
| output 50 to 80 ns after a 60 ns drive is removed (extracted) | 0.46 µV | 3.6 µV (ss_cold) | 3 mV max | drive_cut |
| output power at ff, 1.4 V, 85 °C; nfet_01v8 stress at ss, 1.6 V, −40 °C (extracted) | | 8.51 dBm, 1.69 V | 8 dBm min, 1.95 V max | pa_cal |
| bias drift over calibration, enabled 1000 ns after a 100 ns ramp (extracted) | 8.85 mV on vcas, 0.12 mV on vsw (calibrated PAE 0.08 points under the best) | | 10 mV max | cal_ramp |
| model output power against the transistors, largest over the eight codes (model and extracted core) | 0.24 dB (2.40 GHz), 0.22 dB (2.48 GHz) | | 1 dB max at tt | model |
| model PAE against the transistors, largest over the eight codes (model and extracted core) | 2.11 points (2.40 GHz), 2.45 points (2.48 GHz) | | 3 points max at tt | model |
| codes between the model's best PAE code and the nearer end of the bank (model) | 3 (2.40 GHz), 2 (2.48 GHz) | | 1 min at tt | model_codes |
| failed checks of the self-checking bench of cal_fsm around the model (Icarus) | 0 of 286 | | 0 | fsm_sim |
| unknown outputs after reset, and throughout the bench (Icarus) | 0 | | 0 | fsm_sim |
| cal_fsm worst setup and hold slack, ss_n40C_1v40 and ff_100C_1v65, 5% derate (sky130_fd_sc_hd flow) | 0.16 ns, 0.24 ns | | 0 min | fsm_flow |
| cal_fsm violations after detailed routing (sky130_fd_sc_hd flow) | 0 | | 0 | fsm_flow |

Four planted faults, each a patch applied to a copy, are caught in that run: a switch loop
one column short in the drawn core (LVS, signoff/pa_core.toml), the feed coil a decade too large
(model_code_margin), the hold switch's dummy on the wrong drive (chain_error), and cal_fsm reading
the comparator on the edge where its strobe rises (fsm_bench).

The gate swings as a lobe on a floor near -0.07 V around vsw and conducts for 169° to 171°, and
the drain sits at 0.55 to 0.59 V while the switch conducts (tt, extracted). The drain's hump peaks
at 2.0 to 2.2 times vdd rather than the class E figure of about 3, because the drain takes on mid's capacitance once
it falls to mid's level. The detector reads the envelope peak to peak behind a two-pole tap, and
its envelope peaks within one or two codes of the best static PAE, so the calibrated code is at
most 0.22 points of PAE under the best at the four corners (0.41 points at ff, 1.4 V, 85 °C). The comparator decides within its strobe at every corner
and keeps its nodes within 0.09 V of the rails, but its untrimmed offset (sigma 1.27 mV) is several
times the envelope's curvature near the best code, so on silicon the latched code would be set
partly by mismatch. Every MOS device is judged against the limit of its own type, and the worst
1.8 V stress, 1.86 V at ff_cold, is on the logic's code2 output buffer. The drive must be present
when en rises. With the drive started 180 ns after en, the runs at tt and ss_hot latched the same
codes as with the drive on at en (doc/late_drive.rst). The bank's cascode and
step figures are in doc/bank_figures.rst and the cascode gate sweep in doc/vcas_sweep.rst. The corner crossings are in
doc/crossings.rst. The supply must be up for 1000 ns before en rises. Every unmet row is listed
with its reason in `signoff/pending`, and the design failures met on the way in
`doc/failures.rst`.

![pa_cal waveforms at tt](doc/pa_cal_waveforms.png)

## Model

model/remit_model.sv is a real-number SystemVerilog model of the output stage that reads like the
class E equations in its header: the switch gate as its mean and first three harmonics, the switch
path as a triode conductance with the cascode in series that saturates at a current proportional to
the overdrive, the drain's capacitance at each code with mid's capacitance joining below mid's
level, the feed coil, and the load network as its series resonator and pi section with the coils'
loss, the detector's loss and the 50 ohm port. It integrates 120 carrier periods at 800 steps a
period and gives the carrier's power into the port, the supply power and PAE at one code. The model
bench (scripts/model_bench.py, bench `model`) takes every parameter from block simulations at its
corner and carrier: an ac run of pa_passives from the drain (with the detector on the port), dc
sweeps of pa_core's switch gate at seven drain voltages, charge ramps on pa_core's drain at each
code, and two runs of the driver, first with the switch's drain held at 0 V and then with it
following the model's own drain at code 3, so that mid loads the gate as in operation. It then runs
the model in Icarus and the transistors at each of the eight static codes, every static run
starting vcas at the driver run's level and failing if vcas moves by more than 10 mV over its last
20 ns. `model_codes` is the same bench without the static runs. `make sweep` runs model_codes at
tt from 2.30 to 2.58 GHz and at each corner at 2.44 GHz and writes doc/sweep.rst with
doc/model_frequency.png and doc/model_codes.png (model figures; the committed ones are from `make sweep`
on commit 736a7ea, all 18 points ran).

At tt the model lies within 0.24 dB of the transistors' output power and within 2.45 points of their
PAE at every code (model bench, both band edges, extracted core, CI run of commit 70c0b1d). It is
optimistic by 0.3 to 2.5 points of PAE, most at the low codes, and its best code lies one or two
codes below the transistors' (4 and 2 against 5 and 4 at 2.40 and 2.48 GHz, where the transistors'
codes 3 to 5 lie within 0.12 points), so it is a guide to trends and not to the latched code. The
fit of the load network also shows that the detector's tap takes about 0.45 mW from the port (a
1.1 kohm equivalent at the carrier), about 4% of the output.

| port or parameter | unit | meaning | from |
|---|---|---|---|
| vdd, freq, code[2:0] (in) | V, Hz | supply, carrier, bank code | the bench |
| pout, pdc, pae, vd_peak (out) | W, W, %, V | carrier into 50 ohm, supply power, PAE, drain peak | |
| VT_SW, BETA_SW, R_CAS, G_SAT | V, S/V, ohm, A/V | switch threshold, conductance per volt, cascode in series, saturated current per volt | switch dc sweeps |
| C_CODE0 to C_CODE7, C_MID, V_MID | F, F, V | drain capacitance at each code, mid's capacitance, mid's level | bank charge ramps |
| L_F, R_F | H, ohm | feed coil and its loss | passives ac |
| L_0, R_0, C_0, C_2, L_5, R_5, C_3, R_DET, R_LOAD | H, ohm, F | series resonator, pi section, detector loss, port | passives ac, fitted |
| VG0, VG1 to VG3, PH1 to PH3 | V, rad | switch gate's mean and harmonics | driver run, drain following the model |
| I_DRV, P_IN | A, W | supply current of all but the switch path, input power | driver run |
| STEPS, PERIODS, AVERAGE, WAVE_POINTS | | integration | fixed |

## Using it

Two commands do all the set-up on a fresh machine with the tools below. The first runs the
calibration bench at typical, both band edges; the second runs the tests and the sign-off:

    make pa_cal
    make test

`make pa_cal` prints every figure of both runs and the verdict of `signoff sim` on each row that
pa_cal carries at tt. `signoff sim` exits non-zero when any of those rows misses, listed rows
included, so make then reports an error after the figures. class_e_peak is such a row (it stays in
signoff/pending), so `make pa_cal` ends in Error 1 today, and the row lines above it say which rows
missed. A zero exit means that every row of pa_cal was met at tt.

`make test` builds the drawn core (`make layout`), a Python environment in build/venv, runs the measurement tests with pytest,
then `signoff run` whole on each configuration in signoff/ and prints signoff/pending. Other
targets: `make bank` (cascode and bank figures at every corner, doc/bank_figures.rst),
`make ss_cold` (pa_cal at ss_cold), `make network` (rewrites the load network of pa_passives),
`make saves` (probe list of pa_cal), `make plots` (the waveform plot from a pa_cal run),
`make layout_png` (doc/pa_core_layout.png from the built GDS, with KLayout's Python as
$PYTHON_EXE), `make vcas_sweep` (output power, PAE and stress against a forced cascode gate, doc/vcas_sweep.rst),
`make crossings` (each block's shortest bench at the corner crossings that CI leaves out, with
signoff's verdict on every row, doc/crossings.rst), `make late_drive` (pa_cal at tt and ss_hot with
the drive on at enable and 180 ns after it, doc/late_drive.rst), `make fsm` (the self-checking
bench of cal_fsm in Icarus), `make flow` (cal_fsm through the kit's OpenROAD flow),
`make model_params` (the model's parameters at tt and 2.44 GHz for that bench,
tests/cases/model_tt_2440.params, from one model_codes run), `make datasheet ROOT_RUN=DIR`
(doc/datasheet_tables.rst and doc/pa_cal_codes.png from the sign-off run in the project root DIR).

The project needs `signoff`, the project's sign-off tool. Its last line is its verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending. It also needs ngspice 45 with d_cosim, Icarus Verilog, GNU make, Python 3 with
venv, the sky130A PDK under $PDK_ROOT, and OpenROAD, Yosys, KLayout and OpenROAD-flow-scripts in
$FLOW_HOME (/opt/orfs/flow when unset) for the logic's flow.

The whole of CI (`.ci/run` on a clean clone, which ends in `make test`) took 25 minutes of wall time
(1498 s) and 131 CPU-minutes (user 128.5, system 2.1) on 8 cores, on commit 70c0b1d, the commit
before the one that recorded this time. pa_cal simulates 620 ns, because the calibration ends
about 503 ns after enable. The logic's flow takes about 2.3 CPU-minutes on one thread, and its
bench about one.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file |
| rtl/ | cal_fsm |
| benches/ | ngspice decks, the self-checking Icarus testbench of cal_fsm, the bias block testbench in benches/blocks |
| flow/ | cal_fsm's configuration and constraints for the kit's OpenROAD flow |
| measure/ | the measurement package (raw files, PAE, windows, stress, netlist flattening) |
| scripts/ | post-processing, the design script, command benches, plots |
| signoff/ | the configuration, the copy of the locked limits and the pending list; signoff/crossings/ is never run by CI |
| tests/ | pytest tests; tests/cases holds their generated inputs and the generator |
| doc/ | design review, design failures, bank figures, corner crossings |
