.. ----------------------------------------------------------------------------
.. ctle-bank-data-level.rst    larger CTLE bank lifts the long-mode data level
.. ----------------------------------------------------------------------------

Larger CTLE bank lifts the long-mode data level
===============================================

To bring code 63 above 12 dB of peaking at the crossing ss_passives_low, the
switched capacitor bank of ctle_stage was first scaled by 1.4 (70, 140 and
280 fF), with each switch scaled with its capacitor. The ctle deck then gave
12.76 dB there (schematic). The model bench on the long channel trained code
55, the top of the long range, at tt and ff, and the data level rose to
81.7% of the threshold DAC's top at tt and 85.0% at ff (model on schematic
block runs), above the 80% that training allows. At ss the same bench
trained code 52, on a tie of eye scores, and the margin fell from 210 mV to
198 mV.

More capacitance moves the zero down and raises the CTLE's gain from the
zero upward, so the long channel's main cursor grows with the 6 GHz peaking.
A lower switch resistance acts mostly near 6 GHz. With the bank at 50, 100
and 200 fF and every switch at twice its fins, peaking at ss_passives_low
rose from 11.42 dB to 12.00 dB, while the long channel's data level at code
55 moved by 0.6 mV at tt and 0.5 mV at ff (stat eye of the model with the
front end rerun, schematic).

The bank is now 50, 110 and 220 fF, with switches of 32, 256 and 512 fins.
Bit 0 is left as it was because the short channel trains on it alone. The
results are given in the table below, the peaking from the ctle deck
(schematic) and the rest from the model bench (model on schematic block
runs).

=====================================  ======  =====
Figure                                 Before  Now
=====================================  ======  =====
Code 63 peaking, ss_passives_low (dB)  11.42   12.49
Code 0 peaking, worst corner (dB)      0.68    0.90
Long data level at tt (% of top)       77.6    79.0
Long data level at ff (% of top)       72.9    75.6
Long margin at ss (mV)                 210.4   209.2
=====================================  ======  =====

The long range still tops out at code 55 at tt, so any further increase in
peaking at the top of the bank would raise the tt data level past 80%.
