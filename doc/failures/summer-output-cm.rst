.. ----------------------------------------------------------------------------
.. summer-output-cm.rst    summer output common mode with fixed tail currents
.. ----------------------------------------------------------------------------

Summer output common mode with fixed tail currents
==================================================

The first cut of dfe_summer mirrored every tail from ibias into 300 ohm
loads. Its output common mode cannot hold 0.45 to 0.55 V over the corners,
because the current is fixed while the load resistance moves by 20% and the
supply by 5%. The load drop has to stay under 0.18 V at ss (0.665 V, rscale
1.2) and above 0.23 V at ff (0.735 V, rscale 0.8), which no single drop
satisfies. With 0.2 V at tt the estimate is 0.41 V at ss and 0.57 V at ff.

The main tail is now set by a common-mode loop. Two 10 kohm resistors sense
the output common mode, a five-transistor error amplifier biased from ibias
compares it with 5/7 of vdd from a resistor divider, and its output drives
the main tail gate. The tap DAC keeps its ibias mirror and steers unused
current into a dump pair that feeds both loads equally, so the loop sees the
same total current at every tap code and the main-path gain does not move
with the code. The output common mode is 0.500 V at tt, 0.476 V at ss and
0.524 V at ff.
