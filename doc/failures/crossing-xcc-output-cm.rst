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
of ``benches/crossings.py`` for ss_cold and ff_hot_low alone (schematic, no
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
15 mV half-window for them. It was not built in the second pass.

Third attempt: a weighted reference in the slow loop
----------------------------------------------------

This is the third recorded attempt, and it holds the window at all five
points. The weights are made by resistor ratios around the slow loop's
comparator, so no amplifier is added. The loop drives senses to cref, and
senses is the weighted mean of the outputs (through R11 and R12) and of an
nmos diode voltage refn (through R13). The output common mode is therefore::

    CM = (1 + a) cref - a refn,  a = (R11 || R12) / R13 = 3.12

with cref = 0.911 refp from the divider R14, R15. refp is the voltage of a
pmos stack (16 devices of 896 fins at 40 uA, gates on vss) near moderate
inversion, and refn that of an nmos diode (4 devices of 2,432 fins at
10 uA) deep in weak inversion. Once weighted, the two move alike with both
process and temperature (by 217 and 223 mV from ss to ss_cold, and by 64
and 73 mV from ff to ss_cold), while their levels differ by the output
common mode. The weights (3.75 on refp and 3.12 on refn) were first fitted by linear
programming on operating points of single stacks at seven points (tt, ss,
ff, ss_cold, ff_hot_low, and tt at 0 C and 105 C; scratch decks not kept
in the project), and then set again from the operating points of the cell.
Only ratios of resistors enter, so rscale drops out. The reference currents
are mirrored from N1 through N19 to N22, whose pmos stacks run in strong
inversion, so that their offsets move the currents little. The comparator
stacks N15 to N18 grew to 8 devices of 512 fins, because the weights
multiply the comparator's offset by 4.1 at the output, and the integrator
C15 grew from 3 to 30 pF to keep the slow loop's crossover below the pole
of senses (about 0.5 MOhm and the gate load of N15).

The fast loop still compares the output with the Vgs of N9, which moves
with the crossings as before. The slow loop now takes that difference up in
the trim current, which therefore moves by about 9 uA over the five points.
N25 draws 7.5 uA from the sense node, so that N14 keeps its range. Without
it, seed 3 of the sweep's draws left the trim at its end at ff_hot_low
(484.5 mV at the operating point).

The cell's operating points give the output common mode in the following
table (schematic, input common mode 0.36 V, both summers as load, no
mismatch, runs by hand).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Point
     - Output CM (mV)
     - refp (mV)
     - refn (mV)
   * - tt
     - 519.5
     - 256.0
     - 142.0
   * - ss
     - 518.9
     - 220.9
     - 100.4
   * - ff
     - 519.8
     - 261.8
     - 148.7
   * - ss_cold
     - 511.8
     - 278.9
     - 172.0
   * - ff_hot_low
     - 513.4
     - 198.6
     - 75.1
   * - tt at 0 C
     - 516.7
     - 269.7
     - 159.3
   * - tt at 105 C
     - 518.8
     - 209.2
     - 86.2

The xcc step of ``benches/crossings.py`` (its function ``xcc``, called for
ss_cold and ff_hot_low alone on the cell's netlist, schematic, no mismatch)
gives the figures in the following table, for an input common mode of
0.34 V and 0.38 V.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 16 14 14

   * - Crossing
     - Output CM (mV)
     - Compression (dB)
     - Hysteresis (mV)
     - Vds1 at 150 mV (mV)
     - Loop gain
   * - ss_cold
     - 511.8 and 511.8
     - 0.33 and 0.28
     - 1.40 and 0.58
     - 189.1 and 153.2
     - 0.030 and 0.035
   * - ff_hot_low
     - 513.4 and 513.4
     - 0.37 and 0.37
     - 0.43 and 0.21
     - 178.8 and 139.7
     - 0.036 and 0.049

Every limit of the sweep holds at both crossings. The hysteresis at
ss_cold and 0.34 V (1.40 mV) is the largest of all runs, from the slow loop
following the swing within the 80 ns passes, and stays under the 2 mV
limit.

The sweep's 12 runs at the locked corners with no mismatch (``measure`` of
``benches/xcc_sweep.py`` on the same netlist, two runs at a time) met every
limit: output common mode 518.6 to 520.1 mV, compression 0.44 dB at most,
hysteresis 0.77 mV at most, Vds1 at 150 mV of output at ss 139.0 mV at
least, loop gain 0.032 to 0.050 and bandwidth 17.4 GHz at least.
Mismatch was read at the operating point only, with the sweep's draws.
Seeds 1 to 4 give 515.3 to 520.2 mV at tt, ss and ff and 508.4 to
513.6 mV at the two crossings, and 40 seeds at tt give 514.4 to 526.4 mV
with a sigma of 2.85 mV (2.5 mV on the cell with the single diode
reference). The comparator stacks carry the largest share of it.

With the bias cell in place of the ideal 10 uA (the front end of the CTLE
deck at its operating point, code 0, pads at 0.45 V), the output common
mode reads 524.5, 523.0 and 527.9 mV at tt, ss and ff and 510.8 and
524.3 mV at ss_cold and ff_hot_low. The cell as committed before read
529.2, 523.5, 518.0, 565.7 and 465.3 mV in the same deck. The reference
follows ibias by about 0.8 mV per percent, and the bias cell's output
differs from 10 uA by a few percent, so the margin at ff is only 2.1 mV
there.

The reference costs current and devices. At tt the stage draws 1.055 mA
instead of 0.861 mA (the sweep's copy at rest), mostly the 80 uA of N19
and N20 and the 40 uA of refp, and the cell holds 146 devices instead of
93. A 20 ns transient of the sweep's deck (four copies of the cell and
eight summers) took 45.4 CPU s against 20.1 CPU s before, so the sweep
and the lane benches run longer. The seeded sweep runs in transient, the
lane benches and ``make crossings`` as a whole were not run on this cell.
