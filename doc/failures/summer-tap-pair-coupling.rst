.. ----------------------------------------------------------------------------
.. summer-tap-pair-coupling.rst    tap pair at code 0 couples the phases
.. ----------------------------------------------------------------------------

Tap pair at code 0 couples the phases
=====================================

With the StrongARM's own memory removed (see *Error slicer balance follows
its recent decisions*), each slicer's balance still moved with the decisions
of the other slicers. Each slicer's balance was read with a staircase of
0.05 mV steps at the summer input, two decisions a level, while one other
slicer was held at one decision by its trim code (63 for ones, 0 for zeros).
The shifts are listed in the following table (seed 8 at tt, runs by hand
with a scratch script around the offset bench's ``Slicers`` class,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slicer read
     - Slicer held
     - Balance shift (mV at summer input)
   * - Error
     - Even
     - 0.35
   * - Error
     - Odd
     - 0.45
   * - Even
     - Odd
     - 0.50
   * - Odd
     - Even
     - 0.55

A trim step is about 1.5 mV at the summer input, so a slicer within a third
of a step of a code edge read one way in one step of the search and the
other way in the result check, as the other slicers' codes moved.

Cause
-----

With the even summer's tap pair gates tied to vss in a copy, the odd
slicer's decision no longer moved the even or the error slicer's balance
(0.00 mV). At tap code 0 the tap pair carries no current, but the device on
the side of the other phase's last decision still ties the tap tail, with
the drains of the six tap switches, to one output. The slicers' kickback then
meets a larger capacitance on one output than on the other, and the
difference reads as a small tap.

Fix
---

A crossed dummy pair (N50, N51, nfin 24) ties a second tail of equal
capacitance (N52, nfin 63, off) to the other output from the same gates. In
a copy with the dummy pair the even slicer's balance moved 0.05 mV between
the odd slicer held at ones and at zeros. The tap gates carry twice the
load, and the dfe_loop bench at ss gave a timing margin of 30.5 ps and
26.0 ps with the wire loads doubled, against 30.1 and 25.5 ps without the
dummy pair.

The error slicer shares the even summer's output and clock edge with the
even slicer, so the even slicer's regeneration still reaches it through
the summer output. On the cells with the dummy pair it moved the error
slicer's balance by 0.43 mV (seed 8 at tt, trim codes 34, 28 and 16).
Capacitors from each input of every StrongARM to the opposite side node were
tried against it. With 2 fF the shift turned to -1.9 mV or more, and with
0.35 fF to -0.74 mV, so the coupling changes sign below 0.35 fF and a fixed
capacitor cannot hold it near zero over process and mismatch. The capacitors
were not kept, and this path is not removed.
