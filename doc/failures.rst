Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix that was taken.
Figures come from schematic simulations at the typical corner (tt, 1.5 V, 27 °C) unless stated.

Class E network at the planned 100 ohm and 0.8 pF
--------------------------------------------------

The network solved by ``scripts/design_network.py`` for class E at a 170° conduction angle
(100 ohm, 1.15 pF of shunt capacitance) gave 5.8 dBm and 14% PAE in a static run with the real
driver and core. The drain never reached the class E waveform.

Cause: the cascode's gate sits at the supply, so a nfet_g5v0d10v5 at L 0.5 µm saturates near
47 µA/µm at 1.4 V of gate drive, while its drain junction carries about 0.6 fF/µm. Class E needs a
peak current of roughly 6·Vdd·ωC, about 9 V times ωC, and this device offers about 5 V times ωC.
The switch is current-limited before the zero-voltage condition can be reached.

Fix: the drain tank is tuned instead (L4 resonates the shunt capacitance, the series resonator
L0–C0 is resonant at 2.44 GHz) and the drain resistance is lowered to 70 ohm, so the cascode works
as a limited current source into a resonant load. The design script keeps the class E target for
reference and has a ``--target tuned`` mode that writes the load network of pa_passives.

Cascode saturation at 800 µm
----------------------------

With an 800 µm cascode, output power stayed near 5 dBm at every load from 50 to 150 ohm, and the
drain sat 0.6 to 1.2 V above mid while the switch conducted 30 mA. The cascode was in
saturation, not in its triode region.

Fix: 1600 µm. A 2400 µm cascode added 0.3 dB at ss_hot and cost more in drain capacitance and
L4 loss, so it was not taken.

Switch gate over-stress
-----------------------

The first gate network (C1 of 1 pF, L2 and L3 of 8.6 nH) drove the switch gate to 2.00 V at
2.40 GHz in the first pa_cal run, over the 1.95 V limit of nfet_01v8.

Fix: C1 of 0.5 pF and L3 of 12 nH. C1 and the switch gate form a divider that sets the lobe
height, and the larger L3 lowers the gate tank's resonance.

Once the driver bias was cleaned up (see below) the gate reached 1.97 V at ff_cold and 1.96 V at
ss_cold, 75 mV of it an overshoot when the drive switches on. The driver was widened from 160 to
240 µm: it clamps drv_out harder, and the steady gate peak at ff_cold fell from 1.91 to 1.73 V in
static runs, for 0.1 dB less output power.

Peak detector ranked the codes by the second harmonic
-----------------------------------------------------

With the low-Q pi section the output carries a second harmonic of 22% of the fundamental at
code 0, falling to 8% at code 7. The peak detector saw the harmonic and its output fell by 58 mV
from code 0 to code 7 while the fundamental peaked near code 3, so every calibration latched an
end of the bank.

Fix: two RC poles near 2.44 GHz in the detector tap (0.3 pF series MIM, 650 ohm and 0.1 pF twice).
A pi section of loaded Q 1.3 to 2 also removed the harmonic but cost 1 to 1.5 dB of output power.

Calibration latched code 7
--------------------------

The comparator's 600 µm input pair kicked trk and hold by +130 mV at the strobe and -140 mV at its
reset. The reset edge fell inside the hold copy, so hold ended 60 to 70 mV under the value that
trk settled to, and every later code won.

Fixes, in the order they were taken:

* The strobe now covers the first half of clock 2 only. The comparator resets half a clock before
  hold_en closes, and its set-reset latch holds the decision for the edge that reads it.
* The input pair was cut to 60 µm. Kickback fell to about 12 mV, at the cost of a larger offset.
* The detector's follower was doubled and its filter resistor shortened, so one 10 ns copy
  settles hold.
* The hold switch dumped 3 mV of channel charge on hold when it opened. A half-size dummy switch,
  driven from an inverter of hold_en, takes it back.

pa_cal then latched code 5 at 2.40 GHz and code 3 at 2.48 GHz.

Driver bias rectified by the input coil
---------------------------------------------

The input coil's return was tied straight to vdrv. It carries the full input current, so vdrv
swung by 0.9 V peak to peak and the diode-connected replica rectified it, pulling the driver bias
from 0.83 V to 0.51 V while the drive was on (cal_ramp record, tt).

Fix: the coil returns to its own 2 pF MIM, which joins vdrv through 5 kohm. vdrv now carries a few
millivolts of ripple. The first version had 5 pF there, which the 10 µA replica charged too slowly
for bias_start (1236 ns at ss_cold), so 2 pF is used.

Oscillation at ff_cold with no drive
------------------------------------

With the quiet driver bias and the driver widened to 240 µm, the quiet bench rang at 1.59 V on
rf_out at ff_cold: the tuned input and the tuned driver load, coupled by the driver's gate-drain
capacitance, oscillate once the idle driver has enough gain.

Fix: the vdrv replica runs at 0.25 µA/µm instead of 1 µA/µm, so the idle driver sits under its
threshold. The output after the kick is then under 1 nV at every corner, and 0.5 µV at ff_cold with
the replica at 0.5 µA/µm, which was tried as a margin check. Output power at tt fell by 0.01 dB.

Start-up held up by the cascode gate filter
-------------------------------------------

bias_start gave 1147 ns at the 100 ns ramp because the cascode gate filter (40 kohm and 5 pF) needed
1.24 µs to settle.

Fix: 10 kohm. The settling of vcas is taken as its drop below vdd, because it follows the supply
through the filter and the 10 µs ramp is still rising when the bench starts counting.

Reactance slope at 150°
-----------------------

At 150° the class E load has X/R of 1.57, and no series coil can zero the slope of the drain
admittance. The design script reports this and falls back to a series Q of 3. In the tuned network
the coil that would zero the slope is 7.8 nH, whose own loss is 17% of the drain resistance, so a
3 nH coil is used and the bank retunes across the band instead.

Output power at the slow corners
--------------------------------

pout_cal is 6.37 to 6.52 dBm at ss_hot and 7.17 to 7.25 dBm at ss_cold, against 8 dBm, and pae_cal
is 18.2 to 19.2% at ss_hot (signoff run, pa_cal). At 1.4 V the cascode's gate drive falls with the
supply and the slow process lowers its saturation current further. Attempts, each in static runs of
pa_core, pa_passives and beta_bias at code 3 or 4:

1. Cascode from 800 to 1600 µm: 5 dBm to 9 dBm at tt, taken.
2. Cascode 2400 µm and switch 800 µm, with the feed coil retuned: 0.3 dB more at ss_hot and 0.1 to
   0.3 dB less at tt, from the added drain capacitance and feed-coil loss. Not taken.
3. Drain resistance from 50 to 110 ohm and pi sections of loaded Q 0.6 to 2.5: 70 ohm and Q 0.6
   were best; higher Q removed the harmonics but cost 1 to 1.5 dB.
4. A diode-connected nfet_g5v0d10v5 from the drain to vcas, with and without a clamp to vdd, to lift
   the cascode gate above the supply: no change, because the drain peaks near 2.4 V and does not
   reach vcas plus the device's threshold.

An ideal 2.5 V on the cascode gate gave 11 dBm and 34% drain efficiency at tt, so a cascode gate
above the supply (a charge pump from the clock, or a rectifier from a larger drain swing with a clamp
that keeps mid under 1.95 V) is the next step. It is a change of the architecture and needs its
review first.

Raised cascode gate: pi section at the planned loaded Q
-------------------------------------------------------

The class E network was planned with a pi section of loaded Q 0.6. With a 90 ohm drain resistance
and the series coil's 9 ohm, the pi section must present 81 ohm, and an L-C-L section from 50 ohm
reaches that only above a loaded Q of 0.79 (``design_network`` refused 0.6).

Fix: a loaded Q of 0.9. It was compared with 0.8 and 1.0 in static runs at tt, which differed by
under 0.1 dB.

Raised cascode gate: series resonator that zeroes the reactance slope
---------------------------------------------------------------------

With Z1 kept in the drain admittance, the series coil that zeroes the slope of the drain
susceptance at 2.44 GHz is 8.4 nH, a loaded Q of 1.43, whose own loss is 14% of the drain
resistance. In static runs at tt and ss_hot it gave 0.1 to 0.3 dB less output and 0.5 to 1 point
less PAE than a coil of loaded Q 1 (5.9 nH), and both put the best code at the same capacitance at
2.40 and 2.48 GHz.

Fix: the design script keeps the compensated coil only when its loaded Q is at most
``--series-q`` (1 in the Makefile), and otherwise reports the slope and uses that Q.

Raised cascode gate: the half-wave gate costs driver current
------------------------------------------------------------

The first cut's driver gave a gate floor of -0.26 V and conducted for 178° at tt. Flattening the
floor to about -0.1 V with a 1.65 to 1.75 V lobe took a wider driver (300 µm) on a shorter tank
(L2 5.6 nH, L3 40 nH, C1 0.56 pF). The driver's supply current rose from 1.8 to 4.4 mA and the
static PAE at tt fell from 31.8% to 27% with an ideal 2.6 V cascode gate. The input match was
redone at the same time (cin 0.2 pF, lin 7.6 nH) and delivers 0.76 mW of the 1 mW available at tt
(pa_cal), against 0.36 mW before.

Not fixed: the lobe is what the conduction angle and the gate floor ask for, and the PAE rows
hold with it (see the README).

Raised cascode gate: clamp too weak at ff_cold
----------------------------------------------

The first clamp (a 10 µm cascode replica over three 4 µm diodes) did not limit vcas. It followed
the rectifier to 2.94 to 3.2 V at ff_cold, mid reached 2.06 to 2.29 V, and the switch's drain-gate
voltage 1.94 to 2.15 V.

Fix: a 40 µm replica over two 20 µm diodes and a 10 µm native rectifier, whose source impedance
lets the clamp take over. vcas is then 2.70 V at ff_cold, 2.51 V at tt and 2.19 V at ss_hot
(core_static, code 3).

Raised cascode gate: vcas at the slow corners
---------------------------------------------

At ss_hot vcas reaches 2.19 V rather than the planned 2.5 V. The native device's threshold rises
by about 0.5 V with its source at vcas, and drv_out peaks at only 3.5 V there. A wider rectifier
loads drv_out, which lowers both its peak and the switch gate's lobe, so it gave no more vcas.
A cascode of 1000 µm instead of 750 µm made up the current: 0.3 dB more output at ss_hot in static
runs, with the optimum shunt capacitance unchanged.

Raised cascode gate: bias start-up with vcas decoupled to ground
----------------------------------------------------------------

With the 7 pF vcas decoupling returned to ground and a 10 kohm bleed, vcas lagged a supply ramp
and bias_start gave 1011 ns (100 ns ramp) and 1296 ns (10 µs ramp) at ss_cold, over 1000 ns.

Fix: the decoupling returns to vdd, so vcas follows the ramp at once and the bleed only trims it.

Driver oscillation once driven
------------------------------

At the crossing of fast transistors with a 1.4 V supply at 85 °C (res and cap low), pa_cal at
2.40 GHz failed its own settling check: rf_out beat with a tone near 2.49 GHz, its amplitude
swinging from 0.07 to 0.81 V period by period. With the drive cut after 50 ns in a static deck,
the amplifier kept running at every corner but ss_hot (0.95 V on rf_out at 2.45 GHz at tt, 1.22 V
at ss transistors with a 1.6 V supply and −40 °C), and it kept running with vcas forced and with
the switch drain grounded.

Cause: the tuned input and the driver tank oscillate through the driver's gate-drain
capacitance. The gate conductance behind the input network is negative (−0.98 mS at tt). At the
four corners the 0 dBm input locks the oscillation, and at the fast-hot crossing, with the MIMs
11% low, 2.40 GHz lies outside the lock range. The quiet bench kicks an idle driver biased under
threshold, so it never starts the oscillation. The same regeneration lifted the switch gate to
1.975 V of gate-source voltage at the drive's turn-on at the slow-cold 1.6 V crossing.

Fix: a nfet_g5v0d10v5 cascode of the driver's width, its gate on vcas, isolates drv_out from the
driver's gate. The shunt-coil input match no longer fit (1.8 to 6.5 dBm at tt with it retuned),
so it became a shunt capacitor at the port, a series coil and a DC block, with the gate biased
from vdrv through 15 kohm. L2 went to 6.8 nH and C1 to 0.72 pF to keep drv_out's peak for the
rectifier, and the driver replica runs at 2.5 µA/µm, 20 µA in all, so vdrv charges the DC block
within bias_start. With the drive cut the amplifier is silent at tt, ff_cold and the first three
crossings, and pa_cal at the fast-hot crossing gives 8.44 and 8.40 dBm.

Envelope ranked by the second harmonic
--------------------------------------

In static runs of the whole amplifier at tt and 2.40 GHz, the envelope at trk fell steadily from
code 0 to code 7 while the output peaked at code 4. pa_cal showed the same fall at every corner,
so the calibrated code (2 at tt) was not the best one.

Cause: rf_out carries 6.5 to 13% of second harmonic, and its amplitude and phase move with the
code by more than the fundamental's curvature does. The follower reads the peak, and the two-pole
tap leaves enough of the harmonic to set it. The tap is 0.31 of rf_out, not the half it was drawn
for, and a passive tap near 0.6 must keep its poles too close to the carrier to filter more.

Fix: a native trough clamp holds the follower gate's trough at a buffered copy of vdet, so the
follower reads peak to peak and the harmonic cancels to first order. A tap with one pole, tried
first for a larger swing, left the square of the harmonic to move the envelope by about 1% from
code to code, and the envelope peaked at code 2 while PAE peaked at code 4. The two poles were
kept. In static runs at 2.44 GHz (the offset bench's envelope deck) the envelope now peaks at
code 3 at tt, code 4 at ss_cold and ss_hot and code 2 at ff_cold, and PAE at code 4. A native
buffer drives trk.

Preamplifier kickback on hold alone
-----------------------------------

With the buffered detector driving trk directly and a double-tail comparator whose
nfet_01v8_lvt pair is 500 µm a side, pa_cal at tt latched code 7 at both band edges. At each
strobe trk minus hold rose by 50 mV within 2 ns, and every comparison was won by trk.

Cause: the pair's channel forms when the tail is pulled down and draws its charge from both
inputs. The buffer refilled trk at once and hold, a bare capacitor, dropped. Doubling trk and hold
to 2 pF changed neither.

Fix: trk is sampled from the buffer by a native switch equal to the hold switch, from mid clock 0
to mid clock 1, so both are bare 1.5 pF capacitors when the comparator strobes and the kickback
is common mode. In a scratch deck with a synthetic output of fixed amplitude the two samples agree
within 10 µV at every corner.

Comparator nodes left floating in reset
---------------------------------------

The first preamplifier of the sampled design left its source and drains floating while clk was
low. After the first strobe that followed a hold copy, hold sat 36 to 43 mV lower and stayed
there, because the pair's drains came back to another level and coupled to the gate through
the pair's gate-drain capacitance. The source also crept back up over tens of ns, so trk and hold
were sampled with different source levels.

Fix: the source and both drains are pulled to vdd while clk is low, so every strobe starts from
the same charge and its kickback returns in full. hold then moved by 0.02 to 0.05 mV per strobe.

Comparator too slow at the slow cold corner
-------------------------------------------

The kickback pulls trk and hold down by about 0.4 V during the strobe, because the 500 µm2 pair's
channel charge is several times that of the 1.5 pF capacitors. With trk near 0.72 V at ss_cold
the pair was left near its threshold and never decided. A current-limited tail (1 to 3 µm)
kept the kickback to 70 to 300 mV but did not decide within the strobe even at tt.

Fix: a strong tail (8 µm), a vdet that rises with the lvt threshold (the replica stands on a
nfet_01v8_lvt diode), a nfet_01v8_lvt peak follower, and the pair cut from 500 to 250 µm² a side,
which halves the kickback. For a 1 mV step at an 8 dBm output the comparator then decides in
3.6 ns at ss_cold and 1.6 ns at tt (decision bench, signoff run). The strong tail leaves the pair in strong
inversion while it integrates, so the preamplifier's gain is only a few, which is why the offset
is far from its target (see the offset row).

Comparator outputs over the supply
----------------------------------

The largest nfet_01v8 stress rose from 1.83 to 1.89 V at ff_cold once the double-tail comparator
was in (pa_cal, schematic), at the gate of an output inverter. When clk fell, the latch's pmos tail
opened first and the release devices' gates rose with the integrating nodes, lifting the high
output to 1.81 V on a 1.6 V supply.

Fix: a small nfet on each output, gated by clkb, resets it at once. The output then peaks at
1.65 V in a scratch deck at ff_cold.

Integrating nodes over the supply
---------------------------------

Without cascodes on the preamplifier pair, pa_cal at the slow-cold 1.6 V crossing put 2.17 V
between gate and source of the latch's release devices (make crossings). At the strobe's rising
edge the tail pulls the pair's source down, the channel forms, and part of its charge is drawn
from the integrating nodes after the precharge has let go, which lifted them to 2.1 V.

Fix: the precharge pmos (8 µm) is driven by a slow two-inverter copy of clk and lets go a few
hundred ps after the tail, so the channel charge comes from vdd. The integrating nodes then peak
at 1.80 to 1.84 V at ss and ff with a 1.6 V supply in a scratch deck of the comparator alone.

Calibration during the cascode gate's start-up
----------------------------------------------

With the sampled track and hold, pa_cal still latched a code whose envelope was 1.0 to 2.5 mV
under the largest one seen at tt, ss_cold, ss_hot and the fast-hot crossing (signoff run,
schematic). rf_out's amplitude grew by 1 to 10 mV within each of the first four windows at
ss_hot, because vcas charges from the drive through the native rectifier and rose from 1.60 V at
enable to 2.14 V at 200 ns. hold is copied 20 ns after trk is sampled, so a growing output
favours the code already held.

Fix: cal_fsm holds code 0 for 16 clocks after the synchronised enable and only then steps the
codes. Enable to done becomes about 503 ns, within the 600 ns that the specification allows.

Static runs ended before the cascode gate settled
-------------------------------------------------

core_static ran 60 ns, while vcas charges from the drive with a time constant of about 45 ns at
ss_hot. In a 500 ns run at ss_hot, vcas moved by 149 mV over 20 ns at 50 ns, by 17 mV at 150 ns and
by 1.9 mV at 250 ns, so the 60 ns record judged mid and the switch's stress on an unsettled
cascode gate. The new settling check fails the 60 ns deck with vcas_move_mv of 117 mV (ss_hot,
code 0).

Fix: core_static runs 250 ns, measures over its last ten periods and fails when the per-period
mean of vcas moves by more than 10 mV over the last 20 ns. The worst move is 1.84 mV (ss_hot,
code 0, signoff sim, schematic). The offset bench's envelope runs wait in the same way.

Stress judged on two device types
---------------------------------

The stress figures covered nfet_01v8 and nfet_g5v0d10v5 in four cells. The natives, the lvt
devices, the pfets, beta_bias and the standard cells of cal_logic were never judged, and the
netlist walk skipped instances of subcircuits it could not find, so cal_logic's buffers dropped
out without a message. With the first cut of the StrongARM, the new 1.8 V figure read 2.14 V at tt
(pa_cal, schematic) on the latch's pfet_01v8_lvt input, whose gate (a preamplifier drain) was
lifted to 2.09 V by the pair's channel charge.

Fix: every MOS type found in the netlist is judged against its own limit, and a type without one,
or an instance whose subcircuit is missing, fails the post. The comparator's drains were held at
the supply by a delayed precharge (see the StrongARM entries below).

Power-up reset without a clock edge
-----------------------------------

With the supply ramped over 1 µs and rst_n rising with it, the calibration never ran at the cold
corners. rst_n crossed the logic threshold before the clock buffer's first edge, and cal_fsm in
the co-simulation was reset only by an edge of rst_n or of the clock while rst_n was low. A rst_n
that is low from time zero has no edge, so the flops kept their unknown power-up state. The
Icarus reset test shows it: with rst_n low from time zero, the clock stopped and rst_n released
before the first edge, the old machine left 102 unknown output bits in 275 samples.

Fix: the flops reset from an active-high copy of rst_n made by an always_comb, which Icarus
evaluates once at time zero, so a reset that is low from power-up acts as the level-sensitive
reset of a flop does in silicon. The reset test then counts no unknown output.

StrongARM latch: preamplifier drains over the supply
---------------------------------------------------

With the double-tail replaced by a PMOS-input StrongARM behind the clocked integrator, the pair's
channel charge, which the model draws partly from the drains as the tail pulls the source down,
lifted the integrating nodes to 2.09 V on a 1.5 V supply when the precharge let go with the tail
(scratch deck of the comparator alone, tt). A delayed release with the 8 µm tail gave 1.71 V at tt
and 1.85 V at ff_cold, and a slowly ramped tail gate held the drains but decided in 5.1 ns at
ss_cold.

Fix: the precharge devices let go a few hundred ps after the tail, through an inverter loaded by
a 25 µm² MIM, so the channel charge comes from vdd. In pa_cal at tt the losing drain still rose to
1.66 V on 1.5 V at the first strobe, where hold was still empty and 0.25 V under trk, because the
weak side's channel keeps forming after the release. The tail went from 4 to 6 µm and the
precharge devices from 24 to 48 µm, which gave 1.62 V and raised the offset sigma from 0.99 to
1.25 mV (offset bench, same seeds). cal_fsm now also copies the envelope to hold in the last
clock of its wait, so the first strobe never compares against an empty hold.

StrongARM latch: reset and latch nodes under ground
---------------------------------------------------

The nand latch's stack nodes reached -0.20 V in pa_cal at tt, because they float while both gates
are low and the falling gates pull them down. The latch's internal nodes reached -0.15 V at
ff_cold through clkb's coupling in the reset devices and the input pfets' gate-drain overlap.

Fix: a 9 µm² MIM on each stack node and a small one on outb, reset devices of the least width and
a 2 fF wire load on each internal node. They then stay within 0.1 V of ground (-0.05 to -0.09 V
in pa_cal at tt, scratch deck at ff_cold).

Comparator offset against the envelope curvature
------------------------------------------------

The offset row asks that the untrimmed offset stay under the envelope's curvature near the best
code in every one of 30 fixed-seed samples. The curvature at trk is 0.36 to 0.39 mV with the
two-pole peak-to-peak detector (offset bench, tt), so the worst of 30 samples needs a sigma of
about 0.15 mV. A 500 µm² nfet_01v8_lvt pair alone gives 0.35 mV by the kit's mismatch data
(5.46 mV µm a device), and a pair that met the row would need about 3000 µm² a device, whose
kickback trk and hold could not carry. Attempts, each over the offset bench's 30 samples at tt unless
stated:

1. The first cut's StrongARM with a 60 µm pfet_01v8 pair at a 0.28 V common mode: sigma 3.1 mV,
   worst sample 58 times the curvature.
2. A double-tail comparator with the 500 µm² lvt pair and a weak, floating tail, with trk driven
   by the detector's buffer: 0.39 mV sigma on its own, but its kickback landed on hold alone and
   calibration latched code 7 (see above). Not taken.
3. The 500 µm² pair with a strong tail and its source and drains reset to vdd, trk sampled like
   hold: half of the 30 samples lay outside the bench's ±4 mV ramp and the rest spread from
   -6.0 to +1.4 mV. A weaker tail (2 to 3 µm) cut the spread to 0.1 to 2.1 mV in four samples
   and did not decide within the strobe at ss_cold.
4. The pair cut to 250 µm² (0.49 mV by the kit's data) so that it decides at ss_cold, with the
   strong tail and cascodes on the pair: the offsets spread over ±15 mV, and some samples
   flipped several times on one ramp.
5. The product: no cascodes, so the pair drives the integrating nodes, and release devices of
   L 0.5 instead of 1 µm, which let the outputs go only after the integrating nodes have
   fallen further. In four samples the offset fell from 2.0 to 8.8 mV without the stronger
   release devices to 0.9 to 3.3 mV with them. Over the 30 samples the offset is -6.7 to +5.6 mV
   (sigma 2.8 mV), and the worst sample is 18 times the curvature (signoff run, offset).

6. The StrongARM latch with a pfet_01v8_lvt pair (W 16, L 0.5 µm) behind the same clocked
   integrator, with a 6 µm tail and 48 µm precharge devices. The envelope runs now wait for vcas
   (under 0.8 mV of move over the last 20 ns), and the curvature reads 0.29 to 0.33 mV. Over
   the 30 samples the offset is -2.62 to +2.01 mV (sigma 1.26 mV), and the worst sample is 8.4
   times the curvature (signoff sim, offset, tt). With a 4 µm tail and 24 µm precharge devices it
   was -1.81 to +1.60 mV (sigma 0.99 mV, 5.9 times), but that precharge let the drains over the
   supply (see above).
   On the extracted core with the 10 pF vcas decoupling, the envelope's curvature reads 0.40 to
   0.50 mV and the offset -2.59 to +2.02 mV (sigma 1.27 mV), 5.8 times the curvature at worst
   (CI run of commit 736a7ea, offset, tt).

The integrator's strong tail leaves the pair in strong inversion while it integrates, so its gain
is low and the latch's mismatch is divided down only a few times. A weak tail gives the gain but
not the speed at ss_cold, where the kickback leaves the pair near its threshold. The row stays
listed with the figure of attempt 6, and the three most telling attempts (1, 5 and 6) are
recorded in doc/attempts.

Drawn core: model bins of fingered devices
------------------------------------------

Magic's extraction of the drawn core writes one transistor a finger (361 in all). A static run of
core_static at code 0 (tt) on it gave 26.99% PAE and a drain peak of 2.20 times vdd, against
23.45% and 2.41 on the schematic, which then wrote each device as its total width with nf fingers
(w=600 nf=120 for the switch). An operating-point and AC run of one switch both ways, with no
other change, gave the same drain current within 1% but a drain-to-gate capacitance of 194 fF at
2.4 GHz for w=600 nf=120 against 324 fF for 120 fingers of 5 µm, and w=600 nf=1 gave 192 fF.

Cause: ngspice picks the kit's model bin from an instance's w, so a w=600 nf=120 device is
simulated as one 600 µm finger. The kit's width terms (its vth shift in 7/w, nrd and nrs in 1/w)
also take the instance's w.

Fix: pa_core's schematic writes each transistor as its drawn finger with m fingers (w=5 m=120 for
the switch), and scripts/merge_fingers.py joins Magic's fingers the same way, so the netlist
that every bench simulates gives the per-finger figures (26.99% PAE at code 0, the same to four
digits) in the time of the schematic. Joining them as w=1000 nf=100 gave 26.26%. The other
cells still write total widths with nf; they are not drawn, and were left as they are.

Drawn core: first DRC of the layout script
------------------------------------------

Magic's full rules found 47 errors on the first cut: the cascode and driver drawn as columns of
ten-finger devices left 0.04 µm between their HV implants (hvntm.2, 0.7 µm), the ground bus's
contact rows left 0.06 µm of metal1 between them, and the drain bus, over 3 µm wide, came within
0.36 µm of each capacitor's bottom-plate strip (met4.5b, 0.4 µm). Fix: the cascode is one
100-finger device and each driver device one 30-finger device, with the switch's ten columns
under it at the pitch of ten cascode fingers; the bus has one metal1 strip under both rows; the
drain bus stops 0.5 µm under the bank. Magic then reported no error, and signoff's run of
signoff/pa_core.toml found none in either deck.

Magic does not take a label with a slash, so the bank plates, which benches find by name, are
labelled xbit0_plate and so on, the names that the flat extraction gives them.

Drawn core: best code at the end of the bank
--------------------------------------------

On the extracted core with the 90 ohm network, pa_cal's best static code was 0 at tt and ss_hot at
both band edges, so best_code_margin, met on the schematic, missed. Magic finds about 0.25 pF more
on the drain than the schematic's estimated wire loads held (161 fF to mid, from the cascode's
interleaved strips and straps, 54 fF to vcas and 14 fF to ground), so the class E optimum lay
below code 0.

A lower drain resistance asks for more shunt capacitance. At 75 ohm (signoff sim, pa_cal, each
corner) the best code ran from 6 at tt, 2.40 GHz, to 0 at ss_cold, 2.48 GHz: the spread of the best
code over corners and band had grown with the drain's capacitance, past what the seven 45 fF steps
could span, and no drain resistance put both ends inside the bank.

Fix: each bank unit is 1.4 times larger (a 6.8 µm capacitor and an eleven-finger switch), and the
network is solved for 68 ohm. core_static scans of every code at both band edges on the extracted
core then put the best code between 2 and 6 at tt, ss_hot, ss_cold and ff_cold at 66 ohm and
between 0 and 4 at 70 ohm; 68 ohm lies between them.

Drawn core: vcas moved with the code during calibration
-------------------------------------------------------

On the extracted core, cal_ramp's bias drift missed its 10 mV at tt (11.39 mV, signoff sim,
cal_ramp, tt, 2.44 GHz). The move was all in vcas, and it was not start-up: vcas had settled to
0.1 mV by enable, and then followed the code, 2.308 V at code 0 and 2.289 V at code 7, so at done it
still sat at the last window's level. The drain and drv_out swings put 200 mV of ripple on the
7 pF decoupling, and the native rectifier, which charges vcas on drv_out's peaks, turns ripple that
changes with the code into a change of its mean. In 250 ns static runs (codes 0 and 7, tt) vcas
differed by 21.7 mV with 7 pF, 15.2 mV with 14 pF and 13.2 mV with 20 pF; what stays is drv_out's
own peak, which falls by 40 mV from code 0 to code 7 as mid loads the switch gate.

Fix: the vcas decoupling is 85 µm a side, about 14 pF. cal_ramp's drift is then 6.78 mV (same run).
vcas charges about twice as slowly, so core_static runs 300 ns: at 250 ns vcas still moved by
8.9 mV over the last 20 ns at ss_hot, code 0, under the bench's 10 mV but without margin.

Model: first cut 5 points of PAE above the transistors
-------------------------------------------------------

The model's first cut drove the switch with a half-wave sine between the gate's peak and floor,
took the switch path as a linear conductance fitted at 50 mV on the drain, and the load as one
series R, L and C fitted at the carrier with a network efficiency from the same ac run. At code 3,
tt, 2.44 GHz it gave 30.1% PAE against the transistors' 24.9% (extracted core, 7 pF vcas
decoupling). Four causes, each measured on that static run:

- the gate is a sine on vsw's bias, mean 0.61 V, clipped near -0.1 V, not a half-wave lobe with a
  mean of 0.36 V;
- the switch path saturates: at a 1.4 V gate it carries 118 mA from 1 V on the drain up, where a
  linear conductance gives 236 mA;
- with the drain held at 0 V, mid does not swing, and the gate's carrier was 13% larger (0.87 V
  against 0.76 V) than in operation, where mid loads it through the switch's gate-drain
  capacitance; the driver also drew 0.9 mA less;
- the detector's tap on rf_out takes about 4% of the output, which an ac run of pa_passives alone
  does not see, and a series R, L and C at the carrier gave the drain 67 + j112 ohm at twice the
  carrier, where the network has 21 + j40 ohm.

Fix: the gate as its mean and three harmonics from a driver run whose drain follows the model's own
drain; the switch law with a saturated current proportional to the overdrive, fitted to sweeps at
seven drain voltages; the load network as its series resonator and pi section with the detector's
loss, fitted to the drain impedance and the port's transfer from half to three times the carrier.
The model then lies within 0.21 dB and 2.32 points of the transistors at every code at both band
edges (model bench, tt, extracted core).

Bias start-up and the ss corners with the 14 pF vcas decoupling
---------------------------------------------------------------

With the vcas decoupling at 14 pF and the 25 µm bleed, bias_start on the extracted core gave
1150.85 ns at ss_cold and 1101.97 ns at ss_hot with the 100 ns supply ramp, over its 1000 ns, and
vcas was the last net to settle each time. The cascode gates load vcas with about 0.6 pF towards
mid and ground, so the ramp leaves vcas a capacitive share below the supply (62 mV under vdd at
100 ns at ss_cold), which the bleed returns with a time constant near 480 ns. The same decoupling
left pa_cal at ss_hot, 2.40 GHz with no figure: vcas was still charging in the first code's window,
whose third and fourth quarters differed by 0.11 dB (CI run on the extracted core).

A bleed of half the length (12.5 µm) settled bias_start at 717.95 ns (ss_cold) and pa_cal at
ss_hot, but lowered vcas by about 100 mV at ss_cold, where the rectifier is weakest, and the
envelopes of codes 2 and 3 at ss_cold, 2.40 GHz then lay 1.09 mV apart. The calibration latched
code 2, so cal_code read 1.087 mV (limit 1 mV; CI run). The comparison favours the older code: hold
copies the detector 30 to 40 ns after a code step and trk 5 to 15 ns after it, and the detector's
output still rises by about 1.2 mV between the two at ss_cold (0.4 to 0.65 mV at tt), after the
4% dip that the output takes for about 2 ns as the bank switches. The output itself is flat to
0.01% from 4 ns after the step. In ngspice runs of copies of that deck, made outside signoff
and without its ngspice settings, so read as trends only, a faster ripple pole and twice the cref
or peak current moved that tail by under 0.1 mV, and a tap bleed of a third the length cut it to
0.8 mV but lowered trk by 40 mV. It stands as a property of the detector.

Fix: the vcas decoupling is 72 µm a side, about 10 pF, and the bleed 18.75 µm. With 10 pF and the
25 µm bleed, bias_start gave 1008 ns at ss_cold; with 18.75 µm it gives 836.0 ns at ss_cold and
756.5 ns at ss_hot (100 ns ramp). pa_cal then settles in every window at ss_hot and gives 8.66 dBm
and 21.31% PAE at 2.40 GHz, cal_code is 0.61 mV at ss_cold, 2.40 GHz, and cal_ramp's drift at tt,
2.44 GHz is 8.81 mV (10 pF with the 25 µm bleed; 6.78 mV with 14 pF), inside its 10 mV
(signoff sim of each bench on the extracted core).

An interrupted calibration left a window's code on the bank
------------------------------------------------------------

With en falling in the middle of a calibration, cal_fsm stopped and kept whatever code the window
in progress had set, so the amplifier was left on an arbitrary code until the next enable. The
self-checking bench showed it on the machine before the fix: en fell after window 5's strobe, the
synchroniser passed it on once window 6 had begun, and the code stayed at 6 where the last
calibration had latched 4 (two failed checks, the bench of benches/cal_fsm_tb.sv in Icarus).

Fix: a 3-bit register keeps the code of the last finished calibration (code 3 after a reset), and
the bank returns to it when en falls before done. The bench then makes no failed check.

cal_fsm setup at the slow corner
--------------------------------

The path from cmp to best and hold_en is the longest of the logic, because cmp arrives 6.7 ns after
the clock (2.5 ns for the strobe and 4.2 ns for the comparator's decision). With synthesis free to
use mux2, whose select takes about 1.3 ns at ss_n40C_1v40, the routed block missed setup there by
0.76 ns. The flow had first been given ss_100C_1v40 as its slow corner, where the same block
showed a positive slack, because at a 1.4 V rail the kit's cells are slower cold than hot.

Fix: the slow corner is ss_n40C_1v40, mux2 cells are not used (synthesis builds the enables from
mux2i), and the ports are buffered with buf_2 rather than the flow's delay buffer. Setup slack is
then 0.16 ns and hold slack 0.24 ns (fsm_flow).
