.. ----------------------------------------------------------------------------
.. summer-tap-mirror-headroom.rst    tap DAC mirrors out of saturation at ss
.. ----------------------------------------------------------------------------

Tap DAC mirrors out of saturation at ss
=======================================

The tap DAC of dfe_summer steers each binary mirror either to the tap pair
or to the dump pair, which splits the unused current between the outputs.
At ss the mirror drains sat at 54 mV at tap code 0 and at 79 mV at code 63,
and the mirrors carried less current on the dump path than on the tap path.
The output common-mode loop holds the load current, so the main pair took
up the difference and its current moved with the tap code. The summer's
gain therefore moved with the tap. The figures are listed in the following
table (the summer's operating-point deck of the block runs, both tap
steers, gain stage at the dfe_loop bench's CTLE common mode, runs by hand
on the old and new cells, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, old / new cells
     - tt
     - ss
     - ff
   * - Lowest mirror drain, code 0 (mV)
     - 84.3 / 190.7
     - 54.1 / 123.9
     - 138.1 / 250.4
   * - Lowest mirror drain, code 63 (mV)
     - 130.9 / 182.5
     - 79.2 / 116.9
     - 192.3 / 242.1
   * - Bit 5 on the dump path, code 0 (uA)
     - 224.6 / 264.3
     - 166.8 / 237.5
     - 268.7 / 292.5
   * - Bit 5 on the tap path, code 63 (uA)
     - 249.6 / 262.7
     - 203.9 / 234.0
     - 281.9 / 291.1
   * - Main pair, code 0 / code 63 (uA)
     - 985.0 / 938.9 then 911.8 / 914.7
     - 793.6 / 727.5 then 667.4 / 673.7
     - 1355.9 / 1331.7 then 1312.2 / 1314.7

Cause
-----

The dump pair (N6, N7) had 8 fins a side, a third of the 24-fin tap pair's
width for the same current, so the dump node sat 37 mV below the tap tail
at ss (95.6 mV at code 0 against 132.8 mV at code 63). The tap path itself
left too little. Its tail sat at 0.13 V at ss and full scale, and the
32-fin switch of bit 5 dropped 54 mV of it. A dump pair of 12 fins a side
alone, tried first, brought the dump node to the tap tail's level, but the
drains still sat at 82.8 mV at code 0 and 79.2 mV at code 63 at ss.

Fix
---

The tap pair (N4, N5) and its crossed dummy (N50, N51) have 32 fins, which
lifts the tap tail to 0.16 V at ss and full scale. The dump pair has 16 fins
a side, half the tap pair for half the current, so the dump node follows the
tap tail. The switches have 1.5 times their fins (2, 3, 6, 12, 24 and 48, on
both paths), and the off device N52 that copies their drains onto the
dummy tail has 95. The lowest drain is now 116.9 mV at ss, and the main
pair's current moves by under 1% with the code. A 36-fin tap pair with the
old switches reached 114.7 mV, and the dfe_loop bench gave it the same
timing margin within 0.3 ps at tt and ss (runs by hand), so the wider
switches were kept for their headroom.

Note that the main pair at code 0 now carries less than before, by 16% at
ss, because the dump path now draws its full share of the load current. The
summer's gain at 10 MHz fell from 1.85 to 1.06 dB at ss, and the tap at
code 63 rose from 122.65 to 138.08 mV (block runs of the long channel).
