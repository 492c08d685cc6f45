.. ----------------------------------------------------------------------------
.. crossing-xcc-output-cm.rst    gain stage output CM at crossed corners
.. ----------------------------------------------------------------------------

Gain stage output common mode at crossed corners
================================================

The gain stage sweep of ``make xcc-sweep``, run by ``make crossings`` at
the crossing's rscale (schematic, xcc_amp as committed before the crossings
were run), leaves the 0.50 to 0.53 V window of the output common mode at
two crossings. At ss_cold (slow, 0 C, rscale 1.2) the output sits at 569 to
570 mV and the compression at 150 mV reaches 1.45 dB, over the 1 dB limit.
At ff_hot_low (fast, 105 C, 0.665 V, rscale 0.8) it sits at 446 to 447 mV.
Hysteresis, Vds1 at full swing and the loop gain stay within their limits.
The lane's own block runs show the same shift with the bias cell feeding
the stage: 569 mV at ss_cold and 461 mV at ff_hot_low.

The common-mode loop compares the divided output with the Vgs of the ibias
diode N1 at 10 uA. That Vgs holds within a few millivolts at the locked
corners because the slow process is paired with the hot end and the fast
process with the cold end. A crossing pairs them the other way, and the
reference moves by about 30 mV of Vgs, or 55 mV at the output.

A reference current that follows rscale does not help. With the bias cell
fed 30 uA instead of 20 uA at ss_review, the output common mode rose from
526 to 561 mV and the gain stage lost 1.1 dB (frontend operating point and
AC at code 52, schematic).

The fix belongs in xcc_amp and is not made here. Its common-mode reference
needs a voltage that does not follow the threshold of one device, whose
process and temperature terms only cancel at the locked corners. The same
reference also moves with mismatch (see *Gain stage output common mode
under mismatch*).
