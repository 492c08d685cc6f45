.. ----------------------------------------------------------------------------
.. threshold-top-frontend-offset.rst    front-end offset over the threshold's top
.. ----------------------------------------------------------------------------

Front-end offset takes the long data level past 80% of the threshold's top
==========================================================================

1 Cause
-------

Training needs each mode's data level, front-end offset included, at no more
than 80% of the threshold DAC's top at the error slicer's input, at every
corner. The threshold scan runs before the front-end step corrects the
offset, so the scan sees the offset whole. The model bench added a fixed
8 mV to the data level and read the long channel at 79.7% of the top at tt.

The offset bench found the worst front end at 10.24 mV at tt and 11.85 mV at
ff at the summer input (offset bench in the clean-clone CI run of 5aa18c7,
schematic). The data level and the top are both read at the summer output,
which is the slicers' input, so the offset reaches them through the summer's
DC gain of 1.455 at tt, 1.238 at ss and 1.564 at ff (the summer's DC sweep
in each model bench's own block runs). Taken as 12 mV at the summer input,
it is 17.5 mV at the slicers at tt and 18.8 mV at ff, and the long channel
read 83.6% at tt and 82.6% at ff.

2 Fix
-----

The model bench now carries 12 mV at the summer input and refers it through
the summer gain of its own block runs. It prints that offset as
``frontend_offset_mv`` beside ``data_level_pct_of_top``, and it fails when
the block runs give no balance above zero at threshold code 63.

The threshold pair of the StrongARM (N13 and N14) was widened from nfin 16
to nfin 18. The threshold's top at the error slicer's input rose from
240.2 mV to 266.7 mV at tt, from 223.9 mV to 248.4 mV at ss and from
255.4 mV to 283.5 mV at ff. The trim DAC and the trim pair are unchanged, so
the trim step stays at about 1.9 mV. With nfin 17 the top was 253.2 mV at tt
(slicer balance run alone), which leaves the long channel at 79.3%, too
close to the limit to hold from run to run. Code 0 balances at −285.9 mV at
ff, inside the ±300 mV search of the block runs' balance deck, so a wider
pair needs a wider search.

The wider pair moves the logic's constants. The nominal half-span is now
267 mV (tt), 8.5 mV a code, and the 10 mV floor stays at code 34. The ratio of
half a threshold step to one trim step is 2.23 to 2.30 over the whole scale
and near mid-scale at tt, ss and ff (it was 2.00 to 2.07), and the logic
takes it as 73/32 (2.28) in place of 65/32.

3 Results
---------

The model benches were run by hand on both channels at each corner, before
and after the change (model on schematic block runs). The data level's share
of the top is listed in the following table. The middle column takes the
12 mV through the summer gain on the block runs of the old pair.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Channel and corner
     - 8 mV, nfin 16 (%)
     - 12 mV, nfin 16 (%)
     - 12 mV, nfin 18 (%)
   * - Long, tt
     - 79.71
     - 83.64
     - 75.33
   * - Long, ss
     - 62.06
     - 65.12
     - 58.71
   * - Long, ff
     - 78.38
     - 82.60
     - 74.41
   * - Short, tt
     - 71.52
     - 75.45
     - 67.93
   * - Short, ss
     - 52.69
     - 55.75
     - 50.26
   * - Short, ff
     - 70.92
     - 75.13
     - 67.68

Training chose the same CTLE codes as before at every corner (55 long, 57
short at tt and ff, 56 short at ss), with the threshold two to four codes
lower for the same level. The margins at ss moved by less than 2 mV and
0.01 UI, except the short channel at 14 GBd, which lost 5.0 mV (187.5 to
182.5 mV) because training ended there on tap code 1 instead of 0.

The wider pair also loads the internal nodes of the data slicers, whose
threshold pair is held off. In the block runs at tt the sampling delay rose
by 0.19 ps and the aperture fell by 0.25 ps. The lane and offset benches
have not yet been run on the new pair.
