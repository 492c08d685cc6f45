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

Cause
-----

The common-mode loop compares the divided output with the Vgs of the ibias
diode N1 at 10 uA. That Vgs holds within a few millivolts at the locked
corners because the slow process is paired with the hot end and the fast
process with the cold end. A crossing pairs them the other way, and the
reference moves by about 30 mV of Vgs, or 55 mV at the output.

A reference current that follows rscale does not help. With the bias cell
fed 30 uA instead of 20 uA at ss_review, the output common mode rose from
526 to 561 mV and the gain stage lost 1.1 dB (frontend operating point and
AC at code 52, schematic).

The stacked reference of the mismatch fix (see *Gain stage output common
mode under mismatch*) keeps the same tracking. Its operating points give
564 to 570 mV at ss_cold and 450 to 456 mV at ff_hot_low over no mismatch
and seeds 1 to 4 (schematic, both input common modes).

The gain stage sweep at the two crossings was run by calling the xcc step
of ``model/crossings.py`` for ss_cold and ff_hot_low alone (schematic, no
mismatch), after the mismatch fix, and at ss_cold also on the cell as
committed before it. Its figures are listed in the following table, for an
input common mode of 0.34 V and 0.38 V.

.. list-table::
   :header-rows: 1
   :widths: 26 20 18 18 18

   * - Crossing, cell
     - Output CM (mV)
     - Compression (dB)
     - Hysteresis (mV)
     - Limits missed
   * - ss_cold, before the fix
     - 570.0 and 568.7
     - 1.46 and 1.30
     - 0.36 and 0.29
     - output CM, compression
   * - ss_cold, after the fix
     - 566.7 and 566.7
     - 1.51 and 1.51
     - 3.08 and 3.85
     - output CM, compression, hysteresis
   * - ff_hot_low, after the fix
     - 453.5 and 453.5
     - 0.18 and 0.22
     - 0.27 and 0.20
     - output CM

At ss_cold the high common mode compresses the stage at full swing, and its
output common mode moves with the swing more than at any locked corner. The
slow loop of the mismatch fix follows this within the 80 ns passes, and the
two passes differ by up to 3.9 mV at the swing's ends. A
slower integrator lowers this. With 30 pF on trim instead of 3 pF, one run
at ss_cold and 0.38 V read 1.13 mV, under the sweep's 2 mV limit but not
under 1 mV, so the cell keeps the 3 pF of the runs above and the choice is
left open.

References that were weighed
----------------------------

Every lvt quantity moves the same way with process. From ff to ss the Vgs
of nmos_lvt and the Vsg of pmos_lvt rise at every current density, by 11 mV
(pmos at 0.025 uA a fin) to 250 mV (pmos at 40 uA a fin). Over 0 to 105 C
they fall by up to 87 mV at low densities and rise at the highest. A
reference that holds at both pairings of process and temperature must
therefore take a difference of such terms, which is small, so its weights
are large and so is its share of the devices' mismatch.

The references were compared at first order on operating points of single
diode-connected devices of 4 fins fed by fixed currents (0.025 to 40 uA a
fin, scratch deck not kept in the project). The five points are tt, ss, ff,
ss_cold and ff_hot_low. The range adds ss and ff at 0 C and 105 C with
0.665 V and 0.735 V, and tt at 0 C and 105 C (11 points). The error is the
largest distance from 515 mV over the points, with the reference scaled for
the least error. Weights were fitted by linear programming with a bound on
the sum of their magnitudes, and the table gives the errors of the weights
as listed. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 30

   * - Reference at the output
     - Five points (mV)
     - Range (mV)
     - Note
   * - Vgs of a 4-fin nmos at 10 uA (as committed)
     - 55.4
     - 55.4
     - Reads 42.9 mV above tt at ss_cold and 67.9 mV below at
       ff_hot_low.
   * - 0.736 vdd (resistive divider)
     - 25.8
     - 25.8
     - No mismatch, but follows the 5% supply spread.
   * - 0.95 Vgs (nmos, 40 uA a fin) - 0.68 Vsg (pmos, 40 uA a fin) -
       0.37 Vsg (pmos, 0.025 uA a fin) + 0.60 vdd
     - 8.2
     - 43.1
     - Fitted on the five points. With 0.6 of vdd, tt at 0.665 V
       would read 21 mV low.
   * - 1.86 Vsg (pmos, 10 uA a fin) - 0.62 Vgs (nmos, 0.025 uA a fin) -
       0.46 Vsg (pmos, 40 uA a fin) - 0.05 Vsg (pmos, 0.025 uA a fin) +
       0.21 vdd
     - 9.2
     - 9.2
     - Fitted on the range.
   * - 2.50 Vsg (pmos, 10 uA a fin) - 0.92 Vgs (nmos, 0.025 uA a fin) -
       0.59 Vsg (pmos, 40 uA a fin)
     - 7.3
     - 7.3
     - Fitted on the five points, no supply term.

A replica of the load carrying a scaled copy of a fixed current sets the
load drop, not the output level. The output then follows vdd and rscale,
for example 0.665 V - 1.2 x 185 mV = 443 mV at the locked slow corner
(computed), so it fails the locked corners before the crossings.

The last two rows show that three or four device terms can come within
about 10 mV of 515 mV over the whole range at first order. Rounding the
fitted weights to two decimals moved these errors by up to 4 mV, which
shows how closely the terms must be set. With stacks of narrow devices (for
example 32 in series of 8 fins, which pass 2.5 uA at the Vgs of 10 uA a
fin) each term costs little current and has about 1.3 mV of offset, and the
weights raise this to 2.5 to 3.4 mV. Such a reference needs a circuit that
adds and subtracts diode voltages with these weights (an amplifier or
stacked followers), with its own offset, start-up and second-order terms
that a first-order fit does not see, and it leaves only about 5 mV of the
15 mV half-window for them. It was not built in this pass, so the crossings
stay open.
