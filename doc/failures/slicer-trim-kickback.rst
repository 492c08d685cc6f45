.. ----------------------------------------------------------------------------
.. slicer-trim-kickback.rst    trim and threshold gain lost to kickback
.. ----------------------------------------------------------------------------

Trim and threshold gain lost to kickback
========================================

With the gates of the trim and threshold pairs fed from a 10 kohm source (the
output of the resistor-string DAC), a threshold pair of nfin 24 mapped 150 mV
to only 43 mV at the input, and its gain per fin was a quarter of that of the
trim pair beside it.

The rising clock pulls the shared tail node down, and the gate-source
capacitance of each pair carries that step onto its gates. The input pair is
held by 300 ohm, but the static gates recover with a time constant of about
12 ps, comparable to the integration time, so the large pair worked with a
reduced overdrive throughout the decision.

A 20 fF capacitor to vss is placed on each of trimp, trimn, thrp and thrn
inside the cell. The same nfin 24 pair then mapped 150 mV to 258 mV, and the
final sizes (trim nfin 5, threshold nfin 13) give 0.41 and 1.0 mV per mV at
the typical corner.
