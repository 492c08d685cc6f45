.. ----------------------------------------------------------------------------
.. frontend-tail-headroom.rst    ctle tail headroom
.. ----------------------------------------------------------------------------

CTLE tail headroom
==================

The first sizing of ctle_stage had a 80-fin input pair and 136-fin tails.
With 0.45 V at the pads the pair's sources sat near 0.12 V, and the
second stage's tails ran with their drain-source voltage below the
saturation voltage (6 mV short at tt, 38 mV at ss). The tails lost about
a fifth of their mirrored current through channel-length modulation, and
the second stage's output common mode rose to 0.41 V, outside the
0.34 to 0.38 V window of the gain stage.

The pair now has 160 fins and the tails 330, which lowers the pair's Vgs
and the tails' saturation voltage. The bias cell gives the first stage half
the second stage's current, so the first stage's output (the second
stage's input) sits near 0.53 V. The worst tail margin is now 46 mV and the
worst pair margin 52 mV, both in the second stage at ss.
