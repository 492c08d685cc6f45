.. ----------------------------------------------------------------------------
.. lane-over-equalised-codes.rst    high CTLE codes over-equalise the long channel
.. ----------------------------------------------------------------------------

High CTLE codes over-equalise the long channel
==============================================

After the gain plan was fixed, pulse runs of the front end and summers at tt
(schematic, the deck of make lane's phase run with the tap off, cursors read
by a scratch script that is not kept) gave a negative first post-cursor on the long channel at every
code with full capacitance: h1 is -37 mV at code 63, -30 mV at 61 and
-21 mV at 55. The tap DAC only subtracts a positive h1, so at those codes
the DFE can do nothing and the residual ISI closes the eye. The CTLE's
peaking range reaches 16.7 dB at tt, more than the 16 dB channel needs with
a DFE behind it. The lane bench uses code 50 (rs 6, cs 2), with h1 of
5.6 mV, and training must keep to codes whose h1 stays positive. Whether
the top of the CTLE range should come down is left to the model's code
search.
