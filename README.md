# Remit

Remit is a self-calibrating 2.4 GHz power amplifier IP on SKY130 for the transmitter of a sensor
node. It delivers 8 dBm or more into 50 ohm from a 1.4 to 1.6 V rail and is judged by its
power-added efficiency after a start-up calibration that picks one of eight shunt-capacitor codes.

A tuned common-source driver (nfet_g5v0d10v5, cascoded from vcas so that it cannot oscillate through
its gate-drain capacitance) drives the gate of a cascoded switch (nfet_01v8 under a nfet_g5v0d10v5
cascode) with a half-wave lobe on a flat floor near -0.1 V, centred on a bias (vsw)
that a switch replica holds under the switch threshold, so the switch conducts for about 155° of the
period. A native nfet_05v0_nvt rectifier on the driver's drain raises the cascode gate (vcas) about
1 V above the supply, under a clamp that tracks the cascode's threshold, so a cascode small enough for
class E carries the peak current. The drain feeds a class E load network to 50 ohm, and a 3-bit MIM
bank at the drain trims its shunt capacitance. At enable, a state machine steps the bank through its
eight codes, an envelope detector and a StrongARM comparator keep the code with the largest output
envelope, and that code is latched.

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
| pa_core | circuits/pa_core.sp | driver, switch, cascode, cascode gate rectifier, clamp and bleed, 3-bit bank of seven units |
| pa_passives | circuits/pa_passives.sp | input match, driver tank, gate return, load network, decoupling |
| env_detector | circuits/env_detector.sp | filtered tap, source-follower peak detector, track and hold |
| strongarm | circuits/strongarm.sp | StrongARM latch with a pmos input pair and a set-reset latch |
| beta_bias | circuits/beta_bias.sp | beta-multiplier reference with start-up, replicas for vsw and vdrv |
| remit_pa | circuits/remit_pa.sp | top level with the logic interface (circuits/cal_logic.sp) |
| cal_fsm | rtl/cal_fsm.sv | calibration state machine, run in ngspice through d_cosim and Icarus |

Every coil is an ideal inductor with the series resistance that gives it a Q of 10 at 2.44 GHz.
The load network values come from the class E target of `scripts/design_network.py` (`make network`),
which solves class E with a finite feed coil for the drain resistance (90 ohm), conduction angle
(170°) and feed coil (0.75 times the drain resistance).

## Results

Schematic simulations at transistor level, including the standard cells that the logic drives,
from `signoff sim` runs of each bench at each corner on this commit, and the same benches run
whole by `signoff run signoff/remit.toml` in CI. pa_cal enables at 20 ns and measures after done;
corners are those of the specification (tt 1.5 V 27 °C, ss_cold 1.4 V -40 °C, ss_hot 1.4 V 85 °C,
ff_cold 1.6 V -40 °C), each at 2.40 and 2.48 GHz. No figure comes from an extracted layout yet.

| figure | tt | worst corner | limit | run |
|---|---|---|---|---|
| output power after calibration | 9.46 to 9.50 dBm | 8.31 dBm (ss_hot) | 8 dBm min | pa_cal |
| PAE after calibration | 24.0 to 25.2% | 21.2% (ss_hot) | 20% min | pa_cal |
| calibrated PAE under the best static code | 0.02 to 0.06 points | 0.16 points (ss_cold) | 3 points max | pa_cal |
| calibrated code, best static PAE code | 2, 2 to 4 | 2 to 3, 1 to 4 | best code 1 from either end | pa_cal |
| enable to done | 342.7 ns | 342.9 ns | 600 ns max | pa_cal |
| total supply power | 32.2 to 33.6 mW | 40.5 mW (ff_cold) | 75 mW max at tt | pa_cal |
| nfet_01v8 stress | 1.74 V | 1.88 V (ff_cold) | 1.95 V max | pa_cal |
| nfet_g5v0d10v5 stress | 4.65 V | 5.00 V (ff_cold) | 5.5 V max | pa_cal |
| switch conduction angle | 153 to 160° | 164° (ss_cold) | under 180° | pa_cal |
| switch gate peak and floor, per period | 1.60 to 1.68 V, -0.07 to -0.12 V | 1.75 V, -0.20 V (ff_cold) | | pa_cal |
| drain peak over vdd at the calibrated code | 2.10 to 2.14 | | 2.7 min, not met | pa_cal |
| drain at switch turn-on over vdd, drain while conducting | 1.06 to 1.08, 0.47 V | | | pa_cal |
| power delivered into rf_in | 0.76 to 0.77 mW | | | pa_cal |
| vcas, its ripple, mid's peak (code 3) | 2.51 V, 316 mV, 1.67 V | 2.70 V, 1.86 V (ff_cold) | | core_static |
| supply to reference and bias settled | 574 ns | 764 ns (ss_cold) | 1000 ns max | bias_start |
| output after a kick, no drive | under 1 nV | 13 nV (ff_cold) | 3 mV max | quiet |
| latched envelope under the largest seen | 2.3 to 2.9 mV, not met | 6.9 mV (ff_cold) | 1 mV max | pa_cal |
| comparator offset over envelope curvature | listed, comparator unchanged | | 1 max | offset |
| bias drift over calibration, enabled 1000 ns after a 100 ns ramp | 0.14 mV (calibrated PAE 0.01 points under the best) | | 10 mV max | cal_ramp |
| unknown outputs after reset | 0 | | 0 | fsm_sim |

The gate swings as a half-wave lobe on a floor near -0.1 V around vsw (0.61 V at tt), and the
drain sits at 0.47 V while the switch conducts. The drain's hump peaks at 2.1 times vdd rather
than the class E figure of about 3, because the drain takes on mid's capacitance once it falls to
mid's level. The bank's cascode and step figures are in doc/bank_figures.rst and the cascode gate
sweep in doc/vcas_sweep.rst. The supply must be up for 1000 ns before en rises. Every unmet row is
listed with its reason in `signoff/pending`, and the design failures met on the way in
`doc/failures.rst`.

![pa_cal waveforms at tt](doc/pa_cal_waveforms.png)

## Using it

Two commands do all the set-up on a fresh machine with the tools below. The first runs the
calibration bench at typical, both band edges; the second runs the tests and the sign-off:

    make pa_cal
    make test

`make test` builds a Python environment in build/venv, runs the measurement tests with pytest,
then `signoff run` whole on each configuration in signoff/ and prints signoff/pending. Other
targets: `make bank` (cascode and bank figures at every corner, doc/bank_figures.rst),
`make ss_cold` (pa_cal at ss_cold), `make network` (rewrites the load network of pa_passives),
`make saves` (probe list of pa_cal), `make plots` (the waveform plot from a pa_cal run),
`make vcas_sweep` (output power, PAE and stress against a forced cascode gate, doc/vcas_sweep.rst),
`make crossings` (each block's shortest bench at the corner crossings that CI leaves out,
doc/crossings.rst).

The project needs `signoff`, the project's sign-off tool. Its last line is its verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending. It also needs ngspice 45 with d_cosim, Icarus Verilog, GNU make, Python 3 with
venv, and the sky130A PDK under $PDK_ROOT.

One pa_cal run (one corner, one frequency) takes about 4 CPU-minutes. The whole of CI (`.ci/run` on
a clean clone, which ends in `make test`) took 23 minutes of wall time and 84 CPU-minutes on
8 cores; the longest single run is cal_ramp, about 12 CPU-minutes.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file |
| rtl/ | cal_fsm |
| benches/ | ngspice decks, the Icarus reset test, block testbenches in benches/blocks |
| measure/ | the measurement package (raw files, PAE, windows, stress, netlist flattening) |
| scripts/ | post-processing, the design script, command benches, plots |
| signoff/ | the configuration, the copy of the locked limits and the pending list; signoff/crossings/ is never run by CI |
| tests/ | pytest tests; tests/cases holds their generated inputs and the generator |
| doc/ | design review, design failures, bank figures, corner crossings |
