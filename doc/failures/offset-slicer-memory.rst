.. ----------------------------------------------------------------------------
.. offset-slicer-memory.rst    error slicer follows its recent decisions
.. ----------------------------------------------------------------------------

Error slicer balance follows its recent decisions
=================================================

At its trimmed code, with the summer input held at 0 mV, the error slicer of
seed 7 at ff decided one once and zero from then on. In another run it
decided one at every level from +4 mV down to -4 mV at the summer input,
having started from ones. After a run of ones its balance therefore lay
below -4 mV, and after a few zeros above 0 mV, a spread of more than 4 mV at
the summer input (about 7 mV at the slicer input). Both were probe runs by
hand of the offset bench's slicer copies, schematic.

The offset bench's staircase (``model/offset.py --memory``) steps the summer
input of every seed from +8 mV down to -8 mV and back in steps of 1 to 4 mV,
two decisions a level, at the trimmed codes. Its least bounds of the
hysteresis at the slicer input are listed in the following table, the
largest over the 16 seeds (schematic, runs named in the offset bench
document).

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - Corner
     - Data slicers (mV)
     - Error slicer (mV)
   * - tt
     - none resolved
     - 1.43 (seed 8, at most 5.71)
   * - ss
     - none resolved
     - 1.26 (seed 2, at most 5.04), six seeds above 1 mV
   * - ff
     - none resolved
     - 1.61 (seed 4, at most 6.43), six seeds above 1 mV

A data slicer's hysteresis stays under the staircase's 1 mV resolution at
the summer input, so the memory belongs to the error slicer. It also reaches
further back than one decision. In the staircase at ff, seed 7's error
slicer turned to zero only at -8 mV after sixteen ones, and back to one at
-2 mV after four zeros. In the first probe, started from its operating
point, it decided zero five times in a row at 0 mV after a single one. The
balance therefore depends on how long the slicer has decided alike. The error
slicer differs from the data slicers only in its threshold pair, nfin 16 on
each side against the trim pair's 4, whose gates sit on the threshold DAC's
output. That node has about 40 kohm of source resistance and 20 fF to vss,
a time constant near 1 ns or six clock cycles. The drain of the threshold
pair swings differently after a one than after a zero, and its gate-drain
capacitance leaves a charge on the DAC node that decays only over several
cycles. The balance would then follow the recent decisions.

A probe run refuted this. With 200 fF added from each threshold DAC output
(thp and thn in the DFE) to vss, ten times the node's own capacitance, the
bench with ``--memory`` at ff (run by hand on a copy of the project,
schematic) gave the error slicer a largest least bound of 1.50 mV against
1.61 mV, the same worst trimmed offset (6.03 mV, error slicer of seed 4)
and one failed result check, now on a data slicer. The DAC node is
therefore not the cause, and the capacitors were not kept.

A second probe ran one StrongARM alone at ff (schematic, ideal drive through
440 ohm at the summer's 0.50 V common mode, trims and threshold through 40
kohm, 2 fF on each output), with its threshold pair at 0.5 V as in the error
slicer and at 0 V as in the data slicers, on ±10 mV inputs in runs of eight
and then alternating. Just before each rising clock edge, sidep less siden
held 0.10 mV (threshold pair on) and 0.27 mV (off) of the opposite sign to
the last decision, and setb less resetb 0.05 mV. A latch alone therefore
keeps far less than the millivolts seen in the DFE, so the memory comes from
its surroundings there.

A third probe held both summers' tap inputs static (at vdd and vss instead
of the other phase's SR latch) in a copy of the DFE, and ran the bench with
``--memory`` at tt on seeds 2, 8, 9 and 12 beside an unchanged copy (runs by
hand, schematic). Seed 8's error slicer kept the same band, from 1.43 to
5.71 mV at the slicer input, in both. The tap feedback is therefore not the
cause either. A fourth probe of the same kind, with 200 fF from each output
of the error slicer's trim DAC to vss, also kept that band. The staircase's
levels are 1 to 4 mV apart at the summer input, so these probes show only
that none of the changes brought the band under 1 mV, as the data slicers'
bands are. What remains is the summer's own output network under the
kickback of two slicers, which has not been probed.

A hysteresis this wide makes a balance point known only to within it. The
trim search settles inside the band from whatever history its counts leave,
and the error slicer's threshold in operation moves with the last error
decision, which the model leaves out.
