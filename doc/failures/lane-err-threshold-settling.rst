.. ----------------------------------------------------------------------------
.. lane-err-threshold-settling.rst    err section read before the threshold settled
.. ----------------------------------------------------------------------------

Err section read before the threshold settled
=============================================

With the trim DAC drawing at most 30 uA, the lane bench on the long channel
at tt failed its err check: the err lanes agreed with the model on 56 of
the 57 samples of the section above the ones (code 63), with the model
deciding every sample of it by 62.1 mV or more (``python3 benches/lane.py
--channel long --corner tt``, schematic).

The bench left out only the samples within 0.5 ns of each threshold step,
which held 0.3% of a step when the DAC's outputs sat at 2.5 kohm. The
threshold DAC now settles with a time constant of 0.40 ns at tt and 0.53 ns
at ss into the error slicer's threshold pair (probe runs by hand of the DAC
with one StrongARM, schematic). After 0.5 ns about a quarter of the step
from code 53 to 63 was still to come, about 60 mV at the error slicer, so
the first sample of the section lay under the threshold that the model
applied.

The samples within 2.5 ns of each step now count in no check, which leaves
0.2% of a step at tt and 0.9% at ss, about 2 mV of the 26-code step at the
error slicer. Each section compares 45 samples in place of 57, and the same
run passed with both sections at 100%.
