Offset attempt 1: StrongARM with a 60 µm pfet_01v8 pair
=======================================================

Circuit
-------

The first cut's comparator was a StrongARM latch with a pfet_01v8 input pair of 60 µm a side,
driven directly by trk and hold at a common mode of 0.28 V. There was no preamplifier. The pair
had been cut from 600 µm to 60 µm to bring its kickback on the 1 pF track and hold capacitors
down to about 12 mV.

Run
---

Offset bench, 30 fixed-seed mismatch samples at tt, schematic.

Figure
------

The offset sigma was 3.1 mV, and the worst sample was 58 times the envelope's curvature near the
best code. The small pair set the offset, so the calibrated code was decided by mismatch rather
than by the envelope.
