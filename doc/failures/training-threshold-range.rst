.. ----------------------------------------------------------------------------
.. training-threshold-range.rst    threshold pinned above the short channel
.. ----------------------------------------------------------------------------

Threshold pinned above the short channel
========================================

The first model benches on the block runs ended in ctle_fail on the short
channel at tt, ss and ff, and in lms_fail on the long channel at ff. The
threshold DAC's top, read at the error slicer input by the block runs, was
140.5 mV at tt, 128.8 mV at ss and 150.3 mV at ff, while the long channel's
data level alone was 126 mV at tt (96% of the top). Every short-channel code
drove the threshold to code 63, scored zero, and left no code above the
floor.

The threshold pair of the StrongARM was first raised from nfin 13 to
nfin 23, which read the 150 mV DAC span as 234 mV at tt and 215 mV at ss.
The final cell instead sets the DAC's output common mode to 0.50 V, the
summer output's, so the threshold and trim pairs work at the input pair's
own overdrive. The threshold pair is nfin 16 and the trim pair nfin 4 (about
60 mV of trim). The block runs of the clean-clone CI run put the threshold's
top at 244 mV at tt, 223 mV at ss and 262 mV at ff. The RTL's
10 mV floor follows the new span (threshold code 33).
