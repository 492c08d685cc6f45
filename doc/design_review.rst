.. ----------------------------------------------------------------------------
.. design_review.rst    review findings against the lane plan
.. ----------------------------------------------------------------------------

Design review
=============

The plan was reviewed twice before and during the first closure of the lane.
Each finding below is a case that failed on paper, with its severity, the fix
taken and the run that covers it. Where the part concerned is not built yet,
the rule that it must follow is stated and the case stands in
``signoff/pending``.

1 First review
--------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Gain stage with the cascode gates taken straight from the opposite
       output keeps about 50 mV on the input devices and latches near the
       gain singularity at 105 C, with hysteresis.
     - Blocks the slow-corner eye, the PRBS rows at ss and agreement.
     - Each cascode gate takes the tap between the two load resistors of the
       opposite side, about 60 mV above the output with 0.68 of its swing.
       A common-mode loop on part of the tail holds the output common mode.
     - ``make xcc-sweep`` (schematic, tt, ss, ff, rscale 0.8 and 1.2, input
       CM 0.34 and 0.38 V, both summers as load): hysteresis 0.33 mV or
       less, Vds1 139.9 mV or more at 150 mV output at ss, loop gain 0.031
       to 0.049. No mismatch seeds yet.
   * - R2
     - One error sample a word cannot prove a 1e-3 flag rate in 50 us, the
       metric was degenerate, and no cycles were left for latency after a
       code change.
     - Blocks both training rows.
     - Error slicer demultiplexed 1:4 (err3 to err0 built); metric and
       counting rules as in the plan.
     - Not built yet: training logic (pending ``logic``, ``training``).
   * - R3
     - First-tap loop misses one UI at ss, and the allowed clock skew
       exceeds its margin.
     - Blocks the DFE timing row.
     - Dummy StrongARM on ck180, separate slicer and divider clock buffers,
       SR latch with direct pull-downs (32.7 ps clock to output at ss,
       20 mV).
     - Lane bench prints the slicer clock to output (long channel, 21.2 ps
       at tt, 29.5 ps at ss, schematic, CI run). The first-tap loop time
       waits for the dfe_loop bench, which is not built yet.
   * - R4
     - Error sample of unknown phase and owner.
     - Training fails on silicon while every row passes.
     - Every slicer output is retimed on the opposite phase before the
       demultiplexer; even and error data take a second flop on ck0, so all
       three streams change together.
     - Lane bench aligns every data lane; err lanes built. Comparison with
       the model's err is not built yet (pending ``model``).
   * - R5
     - Model and transistors compared on unlike eyes.
     - Blocks the four agreement rows.
     - One eye function measures both waveforms at the slicer clock edges.
     - ``tests/test_measure.py`` covers the eye function; the model replay is
       not built yet.
   * - R6
     - Coupling capacitors start charged to a data level.
     - Blocks every lane row.
     - The driver holds zero differential for the operating point and the
       first 20 UI; the pattern window is chosen so that both channels'
       pads average under 1 mV over the first 127 UI.
     - Lane bench fails when the mean pad differential over the first
       127 UI exceeds 5 mV; starting on a one and on a zero is not run yet.
   * - R7
     - Slow-corner eye target leaves 4 mV of 1e-12 margin.
     - Degrades a margin.
     - Summer eye target of 55 mV at ss on the long channel.
     - ``lane_long`` at ss in CI; ISI-only model eye not built yet.
   * - R8
     - A restart trims the slicers against the previous mode's tap and
       threshold.
     - Breaks retraining.
     - Every start clears tap and threshold codes unless override is set.
     - Not built yet: logic bench case (pending ``logic``).
   * - R9
     - CI over its time aim with faults run last on shared cores.
     - Costs schedule.
     - One lane bench and one model bench per channel, 700 UI a lane run,
       5 ps largest time step.
     - Clean-clone CI run: 737 s of wall time on 8 cores, lane benches 563
       to 711 CPU s each.

2 Second review
---------------

The second review read the plan and the specification and simulated
nothing. Its cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - The termination divider charges the two 100 nF coupling capacitors
       with a time constant of about 1.5 ms, so training started at reset
       sees no valid common mode.
     - Blocks training on silicon while every bench passes.
     - The sequencer must hold training until vcm_ref is in range, by a
       ready input or a stated minimum reset time.
     - Holds on the schematic: ``make startup-vcm`` (rx_term at tt, host
       driver at 0.35 V, capacitors discharged) leaves vcm_ref at 0.353 V
       after 23 us and 0.456 V after 3 ms, against 0.475 V settled. The
       sequencer is not built yet (pending ``startup-vcm``).
   * - S2
     - On the short channel the signal exceeds the 150 mV threshold DAC, so
       the threshold pins and LMS and the CTLE search are blind.
     - Trains a wrong DFE while the PRBS rows pass.
     - The short mode must use codes that keep the data level under 150 mV
       at every corner, and the search must reject a code whose threshold
       pins.
     - Held on the first-cut schematic (summer main cursor about 270 mV at
       code 0). After the gain plan, code 56 (rs 7, cs 0) keeps the gain
       stage output at 131, 118 and 120 mV at tt, ss and ff (schematic
       pulse runs by a scratch script that is not kept in the repository),
       and ``lane_short`` runs error-free at that code at every corner in
       CI. The training rule is not built yet (pending
       ``short-channel-levels``).
   * - S3
     - Fixed-length training steps never reach their time-outs, so no
       failure flag is ever set.
     - Leaves the failing calibration case undefined.
     - Each step gets a result check (ones density near half after trim, a
       least eye threshold for the best CTLE code, tap and threshold not
       pinned after LMS); time-outs stay for stalls.
     - Not built yet (pending ``logic``).
   * - S4
     - Training starts at reset before the host can set the channel mode,
       so the first run trains the wrong mode.
     - Training from reset can exceed 50 us on a real host.
     - No automatic start: the host writes mode and start together after
       reset, and training time is measured from reset release including
       that write.
     - Not built yet (pending ``logic``).
