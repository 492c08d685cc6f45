.. ----------------------------------------------------------------------------
.. droop-tap-sources.rst    droop run stopped by ideal tap sources at ff
.. ----------------------------------------------------------------------------

Droop run stopped by ideal tap sources at ff
============================================

The clean-clone CI run of bf039a6 ended SIGNOFF FAIL. At ff on the short
channel the lane and model benches stopped in their own block runs, whose
droop run (the front end with both summers, after runs of ones and zeros)
ended at 0.1 ps with a time step too small on vtn, the ideal source that
holds the summers' tap gates at 0 V. Every other row of the lane was met
and the four planted faults were caught.

Cause
-----

The run starts from node guesses carried from the front end's operating
point. On the repaired gain stage its slow loop's high-impedance nodes
(trim, cmtail, cmd) start a few millivolts from the droop deck's own
solution, and the first steps are cut short. A branch current of an ideal
source on a gate is only the gate's displacement current, and ngspice holds
it to 1 pA plus reltol of itself, so a step cut that far never converged
again. Dropping any one of several of those guesses, or feeding the tap
gates through a resistance, let the same deck run through (the deck of
that CI run, by hand). The same stop had once been cured in the lane deck
by feeding the code bits through the drive of a flip-flop (see *Lane
operating point failed at ss* and *Lane stopped on slicer clock edges at ff*).

Fix
---

The droop run holds the tap gates through 2.2 kohm, the drive of a latch
output, as the lane does its code bits. The block runs at ff on both
channels and at tt and ss on the short channel then ran through
(``benches/characterise.py``, run by hand, schematic), and the next
clean-clone CI run is the one that the README quotes.
