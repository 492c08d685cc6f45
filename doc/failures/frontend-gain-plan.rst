.. ----------------------------------------------------------------------------
.. frontend-gain-plan.rst    front end gain too high for a linear lane
.. ----------------------------------------------------------------------------

Front end gain too high for a linear lane
=========================================

In the first transistor lane at tt, the second CTLE stage carried a main
cursor of about 310 mV on the long channel at code 63, and the gain stage
(gain 3.9) drove the summers rail-limited near 250 mV. The short channel
saturated the chain at every code. The DFE then worked on a limited signal,
so it could not cancel ISI linearly, and the data level lay outside the
error slicer's 150 mV threshold range. Both CTLE stages had been sized for
gain, with 395 ohm loads alone, and the gain stage for 3.9.

Each CTLE stage now has 680 ohm across its outputs. The resistor lowers the
differential load to about a half, so the chain lost about 12.5 dB at every
code while the output common mode and the current stayed as before. The
higher load pole needed less of the zero at code 0, so the fixed capacitor
across the sources went from 80 fF to 25 fF. This also removed most of the
peaking at rs 7 and cs 0, which became the short channel's code. At code 63
the long channel's main cursor at the second stage's output is now 83 mV at
tt, 86 mV at ss and 63 mV at ff.
