.. ----------------------------------------------------------------------------
.. xcc-slow-loop-headroom.rst    slow CM loop comparator without headroom
.. ----------------------------------------------------------------------------

Slow common-mode loop comparator without headroom
=================================================

The first cut of the supply-fraction reference kept N14 at 8 fins. Its
operating points (schematic, both summers as load, input common mode
0.36 V, no mismatch, scratch deck not kept in the project) left the output
common mode well away from cref. At ss and rscale 0.8 the output sat at
562.5 mV against a cref of 515.4 mV, and at ss_passives_low and ss_review
it did the same. Only ff and ss_cold came within 4 mV.

Cause
-----

The comparator's inputs sit at the output common mode (about 0.52 V at
0.665 V), and its weak-inversion pair holds its tail near 0.38 to 0.41 V.
An 8-fin N14 needs about 0.28 V of Vsg for the 12 to 19 uA that the fast
loop's sense node takes, so trim had to rest near 0.39 V. That is at the
tail's level, where the output stack N15 runs with about 10 mV of Vds in
triode and the comparator has no gain left.

Fix
---

N14 was widened to 96 fins. At the same current its Vsg falls to about
0.16 V at ss and 0.2 V at ff, so trim rests 0.1 V or more above the tail
(438 to 549 mV over the locked corners and the crossings). The output
common mode then reads 515.7 to 518.0 mV at the locked corners and the
crossings, taken at 0.665 V (the level times 0.665 V over vdd).
