.. ----------------------------------------------------------------------------
.. dfe-loop-drive-shortfall.rst    deciding slicer short of its 20 mV
.. ----------------------------------------------------------------------------

Deciding slicer short of its 20 mV in the dfe_loop bench
========================================================

After the StrongARM's precharge devices went to nfin 9, the trim DAC's
ladder to 2.5 kohm and the summer gained its dummy tap pair, the dfe_loop
bench stopped at tt and ff in CI: the early copy's bit 10 was decided on
+15.8 mV at tt and bit 18 on -15.7 mV at ff, outside the bench's 20 mV
within 4 mV. At ss the slicer saw 16.6 mV and the bench ran on. The same
bench on a copy with the gain stage as it was before its new reference read
16.6 mV at tt and failed at ff alike (runs by hand of ``signoff sim`` on
copies of the project, schematic).

Cause
-----

The bench sets its source levels from a DC run with the clocks at rest,
where the summer reads exactly +20 mV or -20 mV. At the sampling edge of a
running transient the summer stands short of that level after the large
swing that precedes each decided bit, and the earlier notes of the bench
already measured up to 2.1 mV of it. The changed slicers and summer load
made it larger. The margin itself was not at stake.

Fix
---

A first transient reads the mean summer sample of the decided ones and of
the decided zeros, and each source level moves by its shortfall over the DC
transfer's slope at that level. The figures come from a second transient at
the moved levels, and the 4 mV check stays. Runs by hand of the bench at
each corner after the fix read the deciding slicer at 18.7 to 19.5 mV, with
timing margins of 45.3, 30.7 and 53.3 ps at tt, ss and ff (42.4, 26.1 and
51.7 ps with the wire loads doubled), at 69 to 90 CPU s a run.
