.. ----------------------------------------------------------------------------
.. xcc-sense-shunt.rst    gain stage sense node under a node shunt
.. ----------------------------------------------------------------------------

Gain stage sense node under a node shunt
========================================

``make crossings`` on the gain stage with its new slow common-mode loop
failed at ff_passives_high (ff, 0 C, 0.735 V, rscale 1.2). The front end's
droop run stopped at its first steps with a time step too small, and the
operating point of that deck put the stage's output common mode at 583.7
mV, where the operating point of the front end alone read 569.9 mV.

Cause
-----

The slow loop senses the output common mode through R11 and R12, then 4.4
Mohm each, into the comparator's gate. Every transient deck of the benches
sets rshunt to 100 Mohm, which places that resistance from every node to
ground. On senses it drew about 6 nA through the 2.2 Mohm of R11 and R12 in
parallel, so senses sat 2.2% below the outputs' mean and the loop raised
the output by 12 to 15 mV. The front end's operating point, which carries
no shunt, gave the node guesses for the droop run, and at this crossing the
two solutions lay far enough apart for the run to stop.

Fix
---

R11 and R12 are 200 kohm, 0.2% of the stage's load, so the shunt moves
senses by about 0.1%. The droop run at ff_passives_high then ran through,
and the block runs print the stage's input and output common modes from
the front end's operating point with the margin to the window
(``gain_stage_cm_mv``, ``gain_stage_cm_margin_mv``). ``make crossings``
met every figure at all five crossings, and ``make xcc-sweep`` every limit
at its 60 points (schematic, runs by hand).

A second failure at the same crossing had another cause. The short
channel's block runs stopped because the error slicer's balance at
threshold code 0 lay beyond the -0.3 V end of the balance search, as the
threshold pair of nfin 18 spans about 606 mV at fast devices and 0 C. The
search now covers -0.4 to 0.4 V in 13 steps, a finer step than the 12 steps
over 0.6 V before.
