Offset attempt 3: StrongARM latch behind a clocked 250 µm² integrator
=====================================================================

Circuit
-------

The preamplifier is the clocked nfet_01v8_lvt integrator of attempt 2 (250 µm² a side, W 250 µm,
L 1 µm, ten fingers), with a 6 µm tail. Its drains are held at vdd by 48 µm precharge devices
until a few hundred picoseconds after the tail turns on, so the pair's channel forms before they integrate.
The falling drains drive the gates of a StrongARM latch with a pfet_01v8_lvt input pair
(W 16 µm, L 0.5 µm), a clocked pfet_01v8_lvt tail, a cross-coupled inverter pair, and reset
devices on both outputs and on both internal nodes. A nand set-reset latch holds the decision
after the strobe.

Run
---

Offset bench, 30 fixed-seed mismatch samples at tt, schematic. The envelope of each code is read
from one run that holds code 0 for 200 ns while vcas charges and then steps the codes every
40 ns, averaged over the last whole carrier periods of each code. vcas moved by under 0.8 mV
over the last 20 ns before the readings. trk and hold were ramped differentially through 20 kΩ
over ±6 mV in 1 µs each way around the envelope of the best code, with the detector idle.

Figure
------

The offset ranged from -2.62 to +2.01 mV with a sigma of 1.26 mV, against an envelope curvature
of 0.29 to 0.33 mV, so the worst sample was 8.4 times the curvature. The best code was 2 in
every sample. The same run with each code held for 50 ns and a 1.5 µs ramp gave -2.56 to
+1.99 mV (sigma 1.25 mV, worst 8.3 times). The same circuit with a 4 µm tail and 24 µm precharge devices, run over the same
samples with a ±12 mV ramp over 3 µs, gave -1.81 to +1.60 mV (sigma 0.99 mV, worst 5.9 times),
but its weaker precharge let the losing drain rise to 1.66 V on a 1.5 V supply when trk and
hold differed by 0.25 V (pa_cal at tt).
