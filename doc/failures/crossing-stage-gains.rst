.. ----------------------------------------------------------------------------
.. crossing-stage-gains.rst    stage gains fall with the resistor spread
.. ----------------------------------------------------------------------------

Stage gains fall with the resistor spread
=========================================

On trained codes the long channel's summer eye is 75.8 mV at ss_review
(slow, 105 C, 0.665 V, rscale 0.8, cscale 1.1) against 188.1 mV at the
locked slow corner (rscale 1.2), from the lane bench run by
``make crossings`` and by the sign-off run (schematic). The row's 40 mV is
met, but 60% of the eye is lost to the resistors alone. With the later
ctle_stage the crossing reads 77.7 mV, and ss_passives_low 73.3 mV. An
earlier run on hand-picked codes gave 20.9 mV at ss_review.

Operating point and AC runs of the block runs' front-end deck (driver,
long channel, front end and both summers at code 52, schematic), made by a
scratch script that is not kept, place the loss. From ss to ss_review the gain at 6 GHz from the
pads to the summer output falls by 7.5 dB. The CTLE stages lose 4.85 dB,
the summer 2.04 dB (1.86 to -0.18 dB) and the gain stage 0.78 dB. The
40 ohm termination costs a further 2.0 dB at the pads at DC.

The gain stage's and summers' currents do not come from the fixed
reference. Each stage's common-mode loop sets its current to the load drop
over the load resistance, so the current already rises as the resistors
fall. The gain is then gm/Id times a fixed load drop, and gm/Id falls as the
current density rises. The summer's loads carry 1.52 mA at ss_review
against 1.12 mA at ss, and its tail node sits at 126 mV against 165 mV.

A reference that follows 1/rscale, as a constant-gm bias gives, makes it
worse. In these cells ibias sets the gain stage's common-mode reference and
the summers' tap DAC, whose current flows in the summer loads at every code.
With 30 uA into the bias cell instead of 20 uA at ss_review, the gain stage
lost 1.1 dB and the summer 0.14 dB. With only the summers' ibias raised by
half, the summer lost 0.07 dB. The bias cell is therefore left as it is.

The fix belongs in dfe_summer and is not made here. With its main pair at
108 fins instead of 72, the summer's gain rises by 1.9 dB at ss and by
2.3 dB at ss_review (same runs), so the spread costs 1.6 dB instead of
2.0 dB. The larger pair loads the gain stage, so its bandwidth, the DFE
loop timing and the offset runs must be repeated with it.

The tap DAC follows the resistors as well. Code 63 gives 84.5 mV at
rscale 0.8 and the slow process, and 105 mV at ff_hot_low, against the
120 mV of the plan. The trained taps are small (codes 0 to 3 at the
crossings), so this costs no eye yet.
