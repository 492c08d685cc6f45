.. ----------------------------------------------------------------------------
.. frontend-load-drop.rst    ctle load drop over corners
.. ----------------------------------------------------------------------------

CTLE load drop over corners
===========================

Currents mirrored from the fixed 20 uA reference keep the CTLE load drop
proportional to rscale. At ss (rscale 1.2, 0.665 V) the second stage's
output common mode would fall to about 0.26 V, and at ff (rscale 0.8,
0.735 V) it would rise to about 0.46 V, against a window of 0.34 to 0.38 V.

The bias cell therefore takes the two CTLE currents from a separate branch,
a 2-fin pmos_lvt diode with 44 kohm to ground. Its current is
(vdd - Vsg)/R, so the load drop tracks both the supply and the resistor
spread. The diode runs near 4 uA a fin, where its Vsg stays between 0.32 and
0.36 V over the three corners. The second stage's output common mode is
0.364 V at tt, 0.346 V at ss and 0.369 V at ff.
