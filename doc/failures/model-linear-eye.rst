.. ----------------------------------------------------------------------------
.. model-linear-eye.rst    statistical eye above the gain stage's swing
.. ----------------------------------------------------------------------------

Statistical eye above the gain stage's swing
============================================

The first statistical eye used the small-signal pulse of the whole chain. On
the short channel at code 62 it gave a data level of 490 mV and a margin of
323 mV at the summer output, where the model's own compression holds that
code's main cursor at 290 mV (its small-signal pulse peaks at 570 mV), so
the margins of the high-peaking codes were not estimates of anything the
lane can do.

The pulse of the statistical eye is now fitted by least squares to a run of
a repeating PRBS through the model with its compression, at every point of
the UI. On the long channel at tt the fitted and the small-signal pulses
differ by 1% at code 48 and by 3% at code 55. The small-signal pulse still
sets the sampling phase.
