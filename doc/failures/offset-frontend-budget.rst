.. ----------------------------------------------------------------------------
.. offset-frontend-budget.rst    front-end offset over its 3 mV budget
.. ----------------------------------------------------------------------------

Front-end offset over its 3 mV budget
=====================================

The front end (termination to gain stage) must keep its own offset under
3 mV sigma at the summer input, because the input-zeroing switch lies at the
summers and the slicer trim cannot see it. The offset bench measured 5.34 mV
rms at tt, 4.01 mV at ss and 6.95 mV at ff over its 16 fixed seeds, with
a worst seed of 9.67 mV at tt (schematic, ``benches/offset.py`` runs by hand,
see the offset bench document). The budget is missed at every corner.

Two thirds of the variance comes from current sources, not from input pairs.
Each device alone at +1 sigma gives the offsets in the following table (tt,
long-mode code 48, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Devices
     - nfin
     - Offset at +1 sigma (mV)
     - Share of the variance
   * - CTLE 2 split tails (xctle2 N3, N4)
     - 330
     - 4.16 each
     - 52%
   * - Gain stage servo tails (xgain N3, N13)
     - 250
     - 1.90 each
     - 11%
   * - Gain stage input pair (xgain N4, N5)
     - 400
     - 1.87 each
     - 10%
   * - Gain stage fixed tails (xgain N2, N12)
     - 70
     - 1.86 each
     - 10%
   * - CTLE 2 input pair (xctle2 N1, N2)
     - 160
     - 1.65 each
     - 8%
   * - CTLE 1 split tails (xctle1 N3, N4)
     - 330
     - 1.46 each
     - 6%
   * - CTLE 1 input pair (xctle1 N1, N2)
     - 160
     - 0.85 each
     - 2%

A tail's share is set by its current mismatch. With the channel length fixed
at 20 nm, a device at a given current mismatches by nearly the same fraction
whatever its fin count, since more fins lower the overdrive about as much as
they lower the threshold sigma. Four times the fins on both CTLE tails, with
the mirror diode scaled alike to keep the current, lowered the second
stage's tail offset only from 4.14 to 3.39 mV per device at +1 sigma (tt,
long-mode code, a probe run on a copy of the cell). Sizing therefore cannot
reach 3 mV at any reasonable cost in capacitance.

The fix taken is a training step that sees the front end's offset on live
data (see *Front-end offset left after the slicer trim*). After the final LMS the
threshold is also run on the zeros' level, the offset at the error slicer is
the mean of the two levels, and it is subtracted from all three trim codes.
It needs no idle line from the host. In the logic bench a planted offset of
+8 mV (short channel) and -12 mV (long channel) at the summer output was
left at 1.0 mV or less at the data slicers, against the whole planted offset
with the trim alone. Running the trim with the summers' zero released while
the host holds the line idle would also cancel it, but it makes the idle
line a requirement on the host. Degenerating the CTLE tails with source
resistors would reduce the tails' share, at a cost in headroom that has not
been simulated.
