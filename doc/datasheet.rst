Remit datasheet
===============

Remit is a self-calibrating 2.4 GHz class E power amplifier for the transmitter of a sensor node,
on SKY130. It delivers 8 dBm or more into 50 ohm from a 1.4 to 1.6 V rail, driven from a 50 ohm,
0 dBm source, and is judged by its power-added efficiency (PAE) after a start-up calibration that
picks one of eight shunt-capacitor codes.

A tuned common-source driver gives the switch's gate a half-wave rectified sine on a floor just
under 0 V, so the switch conducts for about 170 degrees, less than half the period. The switch
(nfet_01v8) sits under a nfet_g5v0d10v5 cascode whose gate (vcas) is raised about 1 V above the
supply by a rectifier on the driver's drain. The drain feeds a class E load network to the 50 ohm
port, and a 3-bit cap_mim_m3_1 bank at the drain trims its shunt capacitance. At enable, the
calibration logic steps the bank through its eight codes, a peak-to-peak envelope detector
samples each code's output envelope on a track capacitor (trk) and keeps the best so far on a hold
capacitor (hold), a StrongARM comparator compares the two once a code, and the code with the
largest envelope is latched.

The switch, cascode, bank with its switches, driver transistor and cascode gate rectifier are drawn
(pa_core, 162 by 92 µm, 15,032 µm²) with the coils outside. Every figure below names the run that
made it and the netlist it simulated: the extracted core with the other blocks from their
schematics, the schematic alone, or the real-number model.

.. image:: pa_core_layout.png
   :alt: pa_core as drawn


Pins
----

The top level is the subcircuit remit_pa (circuits/remit_pa.sp).

======  =========  ================================================================================
pin     direction  function
======  =========  ================================================================================
rf_in   in         RF input, matched to a 50 ohm source at 0 dBm available
rf_out  out        RF output into a 50 ohm load
clk     in         calibration clock, 100 MHz, CMOS levels from vdd
rst_n   in         asynchronous reset of the calibration logic, active low
en      in         calibration enable, a rising edge starts a calibration
done    out        high from the end of a calibration until en falls
code0   out        bank code, bit 0 (also drives the bank)
code1   out        bank code, bit 1
code2   out        bank code, bit 2
vdd     supply     1.4 to 1.6 V
vss     supply     ground
======  =========  ================================================================================


Operating conditions
--------------------

=====================  ===================  =========================================================
parameter              range                note
=====================  ===================  =========================================================
supply vdd             1.4 to 1.6 V         typical 1.5 V
temperature            -40 to 85 °C         typical 27 °C
carrier                2.40 to 2.48 GHz
input drive            0 dBm                available from a 50 ohm source
load                   50 ohm
clock                  100 MHz              the calibration's timing scales with the period
=====================  ===================  =========================================================

The corners that every row is judged at are tt (1.5 V, 27 °C), ss_cold (1.4 V, -40 °C), ss_hot
(1.4 V, 85 °C) and ff_cold (1.6 V, -40 °C), each at 2.40 and 2.48 GHz. The crossings that these
leave out were run once outside CI on each block's shortest bench (doc/crossings.rst, an earlier
schematic core). Output power at ff, 1.4 V and 85 °C and nfet_01v8 stress at ss, 1.6 V and -40 °C
are also rows of every CI run (see Every row below).


Start-up
--------

1. Bring vdd up and hold rst_n low. The reference and every bias settle within 886 ns of the
   supply reaching 90% (bias_start, worst at ss_cold with a 10 µs ramp, extracted core), so the
   supply must be up for 1000 ns before en rises.
2. Start clk. rst_n may be released before the clock's first edge or at any later time. The reset
   is asynchronous, and while it is held every output is known (code 3, done low), also with the
   clock stopped.
3. Apply the drive at rf_in. The drive must be present when en rises, because vcas charges from the
   drive and the calibration waits a fixed 16 clocks for it.
4. Raise en. done rises on the 51st rising clock edge after en is first seen, about 503 ns after
   en (pa_cal, 502.6 to 502.9 ns over the corners), and the bank then holds the latched code.

The calibration runs as follows. en passes a two-flop synchroniser. The first clock with en seen
high sets code 0 and starts a 16-clock wait, in whose last clock hold takes a first copy of code 0's
envelope. Each code k from 0 to 7 then holds for four clocks:

=====  ==========================================================================================
clock  action
=====  ==========================================================================================
0      code set to k, trk follows the detector from the falling edge
1      trk's switch opens at the falling edge
2      cmp_clk high for the first half, the comparator decides once and its latch holds the result
3      if k is 0 or the comparator found trk above hold, k becomes the best so far and hold takes
       a copy of the detector for this clock
=====  ==========================================================================================

After the eighth code, the bank takes the best code and done rises. When en falls, done falls and
the code stays. If en falls before done, the calibration stops and the bank returns to the code of
the last finished calibration (code 3 if none has finished). A new enable always starts again at
code 0. A reset at any time returns the logic to code 3 at once.


Electrical characteristics
--------------------------

After calibration, on the extracted core (pa_cal, CI run of commit 70c0b1d):

=========================================  ====================  ===========================  ==========
parameter                                  tt, 2.40 / 2.48 GHz   over the corners             limit
=========================================  ====================  ===========================  ==========
output power                               10.16 / 10.10 dBm     8.66 dBm (ss_hot)            8 dBm min
PAE                                        25.5 / 25.3%          21.3% (ss_hot) to 28.8%      20% min
total supply power                         36.9 / 36.8 mW        30.0 (ss_hot) to 44.4 mW     75 mW max
power into rf_in                           0.97 / 0.92 mW        0.89 to 0.97 mW
enable to done                             502.7 ns              502.9 ns (ss_cold)           600 ns max
switch conduction angle                    171 / 169 degrees     167.5 to 170.5 degrees       under 180
switch gate peak, floor                    1.41 V, -0.08 V       1.52 V, -0.09 V
drain peak over vdd                        2.01 / 2.15           (judged at tt only)          2.7 min
nfet_01v8 stress                           1.59 V                1.70 V (ff_cold)             1.95 V max
nfet_g5v0d10v5 stress                      2.86 to 2.91 V        3.08 V (ff_cold)             5.5 V max
=========================================  ====================  ===========================  ==========

The drain peaks at 2.0 to 2.2 times vdd rather than the class E figure of about 3, because the
drain takes on the capacitance of the node between switch and cascode once it falls to that node's
level. That row is unmet and listed in signoff/pending.

Every row of the specification, with its worst corner, the spread over corners and carriers, and
the netlist that its bench simulates, is in the generated table below (Every row).

.. image:: pa_cal_codes.png
   :alt: output power and PAE of each code's window in pa_cal at every corner

Output power and PAE of each code's window during calibration, every corner at 2.40 GHz (solid)
and 2.48 GHz (dashed), extracted core (pa_cal, CI run of commit 70c0b1d; scripts/datasheet_tables.py).

.. image:: pa_cal_waveforms.png
   :alt: switch gate, drain and output after calibration at tt

Switch gate, drain and output over three periods after calibration, tt at 2.40 GHz, extracted core
(pa_cal, CI run of commit 70c0b1d; scripts/plot_waveforms.py).


What the calibration is worth
-----------------------------

The bank moves PAE by 0.6 to 2.5 points over its eight codes at every corner and carrier (pa_cal
windows, extracted core, CI run of commit 70c0b1d), so the calibration is worth little against the reset code on this
design. After calibration PAE lies between 0.17 points under and 0.46 points over the reset code's
window, and at most 0.22 points under the best window (table below). Each window's PAE is measured
over its own 40 ns while the calibration runs, and the calibrated PAE after done, so the calibrated
figure can lie a little above the best window's. At ss_hot and 2.40 GHz code 0 gives 19.2%, under
the 20% of the PAE row, and the calibration keeps it off that code. The calibration's use is to
find the best code where process, temperature and the carrier move it. The best window's code
runs from 2 to 5 over the corners and carriers, and the model puts the best code from 4 down to 0 over
2.30 to 2.58 GHz (doc/sweep.rst, model).

With the drive started 180 ns after en, the runs at tt and ss_hot latched the same codes as with
the drive on at en, but trk rose by 11 to 23 mV from code 0 to code 1, against the envelope's
curvature of under 2 mV, so a later drive or a slower vcas would favour a later code
(doc/late_drive.rst, pa_cal on an earlier schematic core with a 90 ohm network).


Comparator offset
-----------------

The comparator's offset is not trimmed, and the specification row that weighs it against the
envelope step between adjacent codes near the optimum is not met. Over 30 fixed-seed mismatch
samples at tt, the offset spans -2.59 to +2.02 mV (sigma 1.27 mV) against an envelope curvature of
0.40 to 0.50 mV, 5.8 times the curvature at worst (offset bench, CI run of commit 70c0b1d, latch
and detector from their schematics, envelope from the extracted core). On silicon the latched code
would therefore be set partly by mismatch. Its cost is bounded by the bank's worth: every code lies
within 2.5 points of PAE of the best window and gives 8.2 dBm or more.

The comparator's integrator pair (250 µm² nfet_01v8_lvt a device) gives 0.49 mV by the kit's
mismatch data. A sigma near 0.1 mV needs about 2600 µm² a device, whose gate charge the 1.5 pF track
and hold capacitors cannot carry. The three most telling attempts are recorded in doc/attempts and
the analysis in the design failures (doc/failures.rst).


Calibration logic
-----------------

cal_fsm (rtl/cal_fsm.sv) is synthesisable SystemVerilog. In the whole-circuit benches it runs
inside ngspice through d_cosim under Icarus, between sky130_fd_sc_hd buffers at transistor level.

The self-checking bench (benches/cal_fsm_tb.sv, bench fsm_sim) runs cal_fsm in Icarus around the
real-number model with its parameters at tt and 2.44 GHz, and an ideal comparator that decides
4.2 ns after its strobe. Eight bank shifts put the largest envelope at each code from 0 to 7, and
one bank repeats the largest code so that two codes are equal. It also checks done's timing, one
half-clock strobe a code in order, an enable that falls in window 5 and a new enable, a reset in
window 2, and a reset held from time zero with the clock stopped. Unknown outputs are counted
every 5 ns throughout. In the CI run of commit 70c0b1d it made its 286 checks over 11 cases with
no failure and counted no unknown output bit. Every case latched a code of the largest envelope,
and done rose on the 51st clock edge after en each time.

========================  =======================  =============
bank case                 largest envelope (code)  latched code
========================  =======================  =============
shift +240 fF             0                        0
shift +150 fF             1                        1
shift +90 fF              2                        2
shift +30 fF              3                        3
shift -60 fF              4                        4
shift -90 fF              5                        5
shift -150 fF             6                        6
shift -270 fF             7                        7
codes 3 and 4 equal       3 and 4                  4
en falls in window 5      6                        6 (new enable)
reset in window 2         1                        1
========================  =======================  =============

The logic goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (scripts/fsm_flow.py,
bench fsm_flow), timed at the slow and fast Liberty corners with a 5% derate. In the CI run of
commit 70c0b1d the routed block (29 flip-flops, 70 by 70 µm) had a worst setup slack of
0.16 ns, a worst hold slack of 0.24 ns and no violation after detailed routing. The setup path runs
from cmp, which arrives 6.7 ns after the clock. The slow corner is
ss_n40C_1v40, because at this low rail the kit's cells are slower cold than hot, and the fast corner
is ff_100C_1v65. The figures of both benches are rows of the table below (Every row).

The reset has no synchroniser. rst_n must be released before the clock starts or away from a rising
edge of clk, within the flops' recovery and removal times.


Model
-----

model/remit_model.sv is a real-number SystemVerilog model of the output stage. It gives the output
power, supply power and PAE at one code, supply and carrier, with every parameter from block
simulations at the corner modelled. At tt it lies within 0.24 dB of the transistors' output power
and within 2.45 points of their PAE at every code, at both band edges (model bench, extracted
core, CI run of commit 70c0b1d). It is optimistic by 0.3 to 2.5 points of PAE, and its best code
lies one or two codes below the transistors'.

.. image:: model_frequency.png
   :alt: model output power and PAE against frequency at tt

.. image:: model_codes.png
   :alt: model output power and PAE against code at every corner

Output power and PAE of the model against frequency at tt and against code at every corner at
2.44 GHz (model, make sweep on commit 736a7ea; scripts/model_sweep.py, doc/sweep.rst).


Unmet rows
----------

Two rows of the specification are out of reach and stay listed in signoff/pending with their best
figures: the comparator offset (above) and the drain peak over vdd (2.01 to 2.15 at tt against
2.7). Four attempts at the drain peak are recorded in the design failures.


.. include:: datasheet_tables.rst
