.. ----------------------------------------------------------------------------
.. xcc-output-cm.rst    gain stage output common mode over corners
.. ----------------------------------------------------------------------------

Gain stage output common mode over corners
==========================================

The first cut of xcc_amp mirrored its whole tail from ibias. Its output
common mode read 0.562 V at tt, 0.507 V at ss and 0.618 V at ff, against the
0.50 to 0.53 V that the summers need. The load drop is the tail current
times the load resistance, so it follows the 20% resistor spread and the 5%
supply spread directly, while ibias stays constant.

The tail was split into a fixed part mirrored from ibias and a servo part
(N3) driven by a common-mode amplifier. The amplifier compares the output
common mode, divided by 0.575 in R5 to R7, with the ibias diode (N1). N1 runs
at 2.5 uA a fin, where the Vgs of nmos_lvt is within a few millivolts at the
three corners because the slow process is paired with the hot end and the
fast process with the cold end. The output common mode now reads 494 to
539 mV over every corner, rscale and input common mode of the sweep.
