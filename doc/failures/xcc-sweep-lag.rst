.. ----------------------------------------------------------------------------
.. xcc-sweep-lag.rst    gain stage sweep read lag as hysteresis
.. ----------------------------------------------------------------------------

Gain stage sweep read lag as hysteresis
=======================================

With 20 ns passes the hysteresis sweep of xcc_amp reported up to 6.6 mV at
rscale 0.8 and an input common mode of 0.34 V, over the 2 mV limit. The
difference between the passes was even in the input, largest near 140 mV
on both sides and nearly zero at the origin, so it was settling of the tail
node and common-mode loop rather than a latch, which shows an odd jump of
hundreds of millivolts. A pass four times slower read a quarter of it
(1.2 mV). The passes were lengthened to 80 ns.
