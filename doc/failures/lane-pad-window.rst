.. ----------------------------------------------------------------------------
.. lane-pad-window.rst    pads' mean read before the pattern arrived
.. ----------------------------------------------------------------------------

Pads' mean read before the pattern arrived
==========================================

The lane bench checked that the coupling capacitors were centred by the
pads' mean differential over the first 127 UI of the pattern, which had to
stay within 5 mV. Its window began at the pad delay counted from time zero,
not from the first bit, so it held the 20 UI of idle before the pattern and
read 1.36 mV at tt on the long channel. Over the first 127 UI that reach
the pads the mean is 11.8 mV. Every PRBS15 window with its run of 15 ones
away from both ends holds 3 or more ones over zeros in its first 127 bits,
so no choice of window can bring that mean under 5 mV.

The bench now fits the pads at each bit's centre to that bit and the 23
before it plus a constant, over every bit that has reached the pads, and
checks the constant (``pad_offset_mv``) against 5 mV. On the same run it
reads 0.58 mV. The mean over the corrected window is still printed
(``pad_mean_mv``). The start-polarity bench judges the same offset.
