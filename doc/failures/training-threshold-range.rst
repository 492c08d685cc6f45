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

The threshold pair of the StrongARM was raised from nfin 13 to nfin 23, so
the same 150 mV DAC span now reads as 234 mV at tt, 215 mV at ss and 255 mV
at ff (block runs of ``model/model_bench.py``). The slicer's clock to output
at 20 mV and ss moved from 32.5 ps to 33.5 ps. The RTL's 10 mV floor follows
the new span (threshold code 33).
