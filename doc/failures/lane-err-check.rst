.. ----------------------------------------------------------------------------
.. lane-err-check.rst    err-lane check passed on the data slicer's samples
.. ----------------------------------------------------------------------------

Err-lane check passed on the data slicer's samples
==================================================

The lane bench compared the err lanes with the model over one decisive
section of 120 UI, with the threshold 16 codes under its trained code.
There every err sample equals the even data bit, so err lanes fed from the
even data slicer would have agreed on every sample. The bench judged no
err figure at all and failed only on the pads' offset and the lanes'
order.

The same transient now holds a second section of 120 UI right after the
first, with the threshold at code 63, the top of its DAC. The model's
highest summer sample of a one lies 36 to 96 mV under that code's
threshold at every corner and channel (least at ff on the long channel,
from each corner's own block runs and training), so every err sample
there is a zero and differs from the data bit wherever that bit is a one.
The model replays the run at each section's code. The bench fails unless
the err lanes agree with the model on every sample of both sections at
the stated position, every moved position agrees less in the decisive
section, the model decides no sample above the ones as a one, and the
model decides each section by at least 20 mV. Above the ones every sample
is a zero, so that section cannot place the samples and the decisive
section does.

No sample may differ, because the model and the transistors differ by far
less than these margins. At the trained code the err lanes differ from the
model on 8 of 139 samples at tt on the short channel, each of them decided
by the model within 2.9 mV.

The figures of the lane bench at tt on the short channel are listed in the
following table (``python3 benches/lane.py --channel short``, schematic).

.. list-table::
   :header-rows: 1

   * - Section
     - Code (trained 54)
     - At the stated position (%)
     - Moved -4 / -2 / +2 / +4 bits (%)
     - Smallest margin (mV)
     - Samples on a one
   * - Decisive
     - 38
     - 100.0 of 57
     - 40.4 / 40.4 / 40.4 / 40.4
     - 103.2
     - 33
   * - Above the ones
     - 63
     - 100.0 of 57
     -
     - 62.4
     - 35

On ideal blocks, err lanes that carry the even data bits agree on all of
the decisive section and on half of the section above, and the bench
fails.

In the clean-clone CI run of commit 6e8a75a, on the threshold pair of
nfin 18, both sections agreed with the model on 100% of 57 samples at every
corner and channel with best shift 0, and the model decided the section
above the ones by 55.4 mV (ff, long channel) to 129.2 mV (ss, short
channel).
