Offset attempt 2: double-tail comparator with a 250 µm² preamplifier pair
=========================================================================

Circuit
-------

A clocked nfet_01v8_lvt integrator of 250 µm² a side (W 250 µm, L 1 µm, ten fingers) drove a
double-tail latch, whose second stage held its outputs low through release devices until the
integrating nodes had fallen. The tail was strong (nfet_01v8, W 8 µm), so that the comparator
decided within the strobe at ss_cold. The pair's source and drains were reset to vdd, there were
no cascodes, and the release devices had L 0.5 µm. A nand set-reset latch held the decision.

Run
---

Offset bench, 30 fixed-seed mismatch samples at tt, schematic. trk and hold were ramped
differentially through 20 kΩ around the envelope of the best code, with the detector idle.

Figure
------

The offset ranged from -6.7 to +5.6 mV with a sigma of 2.8 mV, against an envelope curvature of
0.36 to 0.39 mV, so the worst sample was 18 times the curvature. The pair alone gives 0.49 mV by
the kit's mismatch data. The rest came from the latch, because the strong tail left the pair in
strong inversion and its gain divided the latch's mismatch by only a few.
