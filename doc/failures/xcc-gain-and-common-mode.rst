.. ----------------------------------------------------------------------------
.. xcc-gain-and-common-mode.rst    gain stage gain, linearity and common-mode loop
.. ----------------------------------------------------------------------------

Gain stage gain, linearity and common-mode loop
===============================================

Halving the gain of xcc_amp by its load alone would have raised the output
common mode or halved the swing at which it compresses, because the load
drop is held near 0.19 V. The gain was therefore lowered in the input pair
instead. The tails were split and a resistor was placed between the
sources, which also makes the pair linear to the 150 mV output level.

With the first degenerated sizing (0.85 mA a side, 220 ohm loads), the
input common mode of 0.34 V left the tails at 45 mV, and at rscale 0.8 the
servo gate rose to 0.55 V. The common-mode amplifier's pmos load then left
saturation, and the output common mode read 539 mV. The stage now runs at
half the current with 440 ohm loads. The pair's lower Vgs lifts the tails to
70 mV or more, and the wider servo devices (250 fins a side) stay near
0.25 to 0.35 V at their gates. The output common mode held within 5 mV over
rscale and input common mode at each corner. The remaining spread between
corners comes from the bias diode's Vgs (about 20 mV at the output between ff
and tt), so the sense divider was set to centre the window.
