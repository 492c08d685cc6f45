.. ----------------------------------------------------------------------------
.. frontend-code0-droop.rst    ctle droop at the lowest code
.. ----------------------------------------------------------------------------

CTLE droop at the lowest code
=============================

The first cut had 45 fF across the sources. Once the gain stage's 400-fin
input pair replaced a 16-fin stand-in as the load, the two-stage chain at
code 0 lost 1.0 dB at 6 GHz against its gain at 10 MHz. The pole of the
second stage's load and the pair's gate capacitance caused the droop. A
peaking figure that meets the 2 dB maximum only by being negative is not
accepted.

The fixed capacitor across the sources is now 80 fF. With about 200 ohm of
degeneration at rs = 0, it forms a zero that offsets the load pole. The
lowest-code peaking is 0.97 dB at tt, 1.53 dB at ss and 0.46 dB at ff. The
spread of about 1.1 dB follows the passive spread of the zero (rscale times
cscale) against the load pole, which moves with rscale alone.
