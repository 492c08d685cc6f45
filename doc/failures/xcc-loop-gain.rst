.. ----------------------------------------------------------------------------
.. xcc-loop-gain.rst    gain stage loop gain held near 0.05
.. ----------------------------------------------------------------------------

Gain stage loop gain held near 0.05
===================================

The cross connection of xcc_amp closes its loop through the drain
conductance of the input device. With a tap fraction f of the output swing
on the opposite cascode gate, the loop gain L follows
L = G0 f (gds/gm), where G0 is the gain with the cascode gates fixed. This
predicts 0.035, 0.039 and 0.042 at tt, ss and ff against 0.034, 0.038 and
0.041 measured. To hold the stage gain G = G0/(1 - L) near 1.9, a loop gain
of 0.5 needs gds/gm of about 0.5 with f = 1. The input device reaches that
only below 50 mV of Vds, which is the latching region that the design
review found. At the 120 mV floor, gds/gm is 0.055 at tt and 0.077 at ss,
which bounds L near 0.1 with f = 1.

Two ways of raising L toward that bound failed. Taking the cascode gates
straight from the outputs (f = 1) needs 800-fin cascodes to hold Vds1, and
their capacitance on the outputs brought the stage to 8.7 GHz at tt, slower
than the same stage with fixed gates (10.3 GHz), and to 7.2 GHz at rscale
1.2, under the sweep's 9 GHz floor. Narrower cascodes (160 fins) with f =
0.80 left Vds1 at 118.5 mV at full swing at ss. A tap of 0.80 to 0.86 with
the 200-fin cascodes did hold every bound that was run, but bought 6 to 9%
of bandwidth at tt for 6 to 16 mV of the ss Vds1 margin, and the response
at 6 GHz moved by less than 0.05 dB. The cell was left with its tap at 0.68.
