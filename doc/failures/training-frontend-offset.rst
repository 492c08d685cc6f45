.. ----------------------------------------------------------------------------
.. training-frontend-offset.rst    front-end offset left after the slicer trim
.. ----------------------------------------------------------------------------

Front-end offset left after the slicer trim
===========================================

1 Cause
-------

The offset trim runs with the summers' inputs zeroed. The input-zeroing
switch lies at the summers, so the offset of the front end (termination, both
CTLE stages and the gain stage) never reaches the slicers during the trim and
stays in the data path after it. The offset bench measured it at 5.34 mV rms
at the summer input over its 16 fixed seeds at tt, with a worst seed of
9.67 mV (schematic, runs of the offset bench at tt, see *Offset bench*,
section 4). The summers' gain of 1.17 to 1.58 at tt puts that worst seed near
15 mV at the slicers. The budget is 3 mV rms at the summer input. Sizing
cannot reach it, because the split tails of the second CTLE stage carry half
of the variance (see the failure note on the front-end offset budget) and
have only about 155 mV across them at ss (see the failure note on the model
eye high on the long channel at ss).

2 Fix
-----

Training gained a step after the final LMS that measures the offset where the
data are, at the error slicer. With the tap frozen, the threshold follows the
error samples whose even bit is zero, so it settles on the zeros' level. The
mean of the ones' and zeros' levels is the front end's offset at the summer
output, and it is subtracted from the three trim codes. A last short LMS pass
on the ones brings the threshold back to the ones' level. The step adds 2,500
counted word cycles, and the counted total is 19,231 cycles (25.6 us) against
the 50 us of the specification. The method, the result check and the
constants are in *Training logic*, section 5.

The logic bench plants +8 mV at the summer output on the short route and
−12 mV on the long route (model, synthetic block figures, one run of the
logic bench). The results are listed in the following table, as the offset
at each data slicer after training.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Trim only (mV, even, odd)
     - With this step (mV, even, odd)
   * - Short route, +8 mV
     - +7.7, +6.6
     - +0.1, −1.0
   * - Long route, −12 mV
     - −12.3, −13.4
     - +1.0, −0.1
   * - Short route, no offset
     - −0.3, −1.4
     - +1.6, +0.5

3 What is left
--------------

The correction is quantised. The trim moves in steps of about 1.9 mV, and
each level is known only to the dither of sign-sign LMS around it, on a
threshold step of about 7.7 mV. The means over 1,024 cycles reduce, but do
not remove, that error. Where there is no offset to correct, the step can
therefore move the trims by a code and leave a little more than before (the
third row). The bench's limit on the residual is 1.5 trim steps plus half a
threshold step (6.76 mV on the synthetic figures), and the largest residual
in the bench's five training cases was 1.6 mV.

The offset is measured at the even summer and the error slicer alone. Both
summers hang on the same gain-stage output, and their own offsets are trimmed
with the slicers, so the odd data slicer takes the same correction.
