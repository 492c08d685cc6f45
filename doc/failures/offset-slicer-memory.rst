.. ----------------------------------------------------------------------------
.. offset-slicer-memory.rst    error slicer follows its recent decisions
.. ----------------------------------------------------------------------------

Error slicer balance follows its recent decisions
=================================================

The trim search's result check failed for one or two of the 48 slicers at
each corner, and the error slicer's balance after a run of ones lay below its
balance after a run of zeros. The coarse staircase of the offset bench (steps
of 1 to 4 mV at the summer input) bounded that band from 1.3 to 6.4 mV at the
slicer input but could not place it.

Measurement
-----------

The band was measured again on the offset bench's slicer copies of seed 8 at
tt with a finer staircase: 16 decisions at +8 mV, then +4 mV down to -4 mV in
0.25 mV steps at the summer input, 16 decisions a level, then the same from
-8 mV upwards. Each turn is the first level that reads the other way. Eight
decisions a level gave the same turns as sixteen. The results are listed in
the following table (runs by hand with a scratch script around the bench's
``Slicers`` class, schematic, trim codes 34, 35 and 27).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Copy of the DFE
     - Even (mV)
     - Odd (mV)
     - Error (mV)
   * - As committed
     - 0.50
     - 0.50
     - 1.25
   * - Threshold DAC outputs driven from 1 kohm at their code-32 levels
     - 0.50
     - 0.50
     - 1.25
   * - All four DAC outputs driven from 1 kohm
     - 0.50
     - 0.50
     - 1.25
   * - Slicer inputs behind ideal unity buffers from the summer outputs
     - 0.50
     - 0.50
     - 1.25
   * - No latch loads on the SR latch outputs
     - 0.50
     - 0.25
     - 1.25
   * - SR latch gates behind ideal buffers from setb and resetb
     - 0.25
     - 0.25
     - 0.00
   * - Precharge devices N1, N4, N7, N8 at nfin 6
     - 0.25
     - 0.25
     - 0.50
   * - N1 and N4 only at nfin 6
     - 0.50
     - 0.25
     - 0.50
   * - N7 and N8 only at nfin 6
     - 0.50
     - 0.50
     - 1.00
   * - Precharge devices N1, N4, N7, N8 at nfin 9
     - 0.00
     - 0.00
     - 0.25

Each figure is the level of the turn after zeros less the level of the turn
after ones, at the summer input, so the band lies within 0.25 mV of it.

Cause
-----

The DAC outputs, the summer's output network and the latch loads were
cleared: none of them moved the band. The SR latch loads setb and resetb
with about 22 fins of gate, and the precharge devices of nfin 3 did not
restore setb, resetb and the side nodes within the low half of the clock.
Each decision therefore started from what the last one left. The error
slicer shows most of it because its threshold pair shares the tail and takes
current from the input pair, so the same residue refers to a larger input.

Fix
---

N1, N4, N7 and N8 are nfin 9. With the even and odd slicers held at one
decision (trim code 63 or 0), the error slicer's own band is 0.1 mV or less
(0.05 mV steps, seed 8 at tt), and at ss and ff the bands of seeds 8, 2 and 4
lie within 0.25 to 0.5 mV, where the slicers dither over a few levels rather
than hold. The dfe_loop bench at ss gave a timing margin of 30.1 ps against
33.2 ps before, and 25.5 ps with the wire loads doubled.

What remains of the interaction is coupling between slicers, described in
*Tap pair at code 0 couples the phases*.
