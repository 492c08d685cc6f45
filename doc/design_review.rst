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
       to 0.049. Mismatch seeds 1 to 4 (20 mV/sqrt(nfin)): on the cell
       with one common-mode loop the output common mode left its window in
       37 of 48 runs. With the slow second loop on stacked devices, the
       runs with no mismatch and seeds 1 and 2 (36, transient) met every
       limit (common mode 505.8 to 526.1 mV, hysteresis 0.59 mV at most),
       and seeds 3 and 4 read 507.3 to 525.6 mV at their operating points
       (``doc/failures/xcc-cm-mismatch.rst``, runs by hand).
   * - R2
     - One error sample a word cannot prove a 1e-3 flag rate in 50 us, the
       metric was degenerate, and no cycles were left for latency after a
       code change.
     - Blocks both training rows.
     - Error slicer demultiplexed 1:4 (err3 to err0); the metric is the
       highest threshold with fewer than 1 in 1,000 ones below it, by 5
       bisection steps of 1,000 ones; counting starts 4 words after every
       code change (5 with the registered tallies).
     - ``logic`` bench (cocotb against the model, synthetic figures) and
       ``model_short``, ``model_long`` at every corner (block runs of the
       schematic): cycles of each step and ``train_us`` printed.
       Results in the README.
   * - R3
     - First-tap loop misses one UI at ss, and the allowed clock skew
       exceeds its margin.
     - Blocks the DFE timing row.
     - Dummy StrongARM on ck180, separate slicer and divider clock buffers,
       SR latch with direct pull-downs (32.7 ps clock to output at ss,
       20 mV).
     - ``dfe_loop`` at every corner (schematic, both loops, 20 mV at the
       deciding slicer, ck180 moved 4 ps either way, tap code 63), by
       ``signoff sim`` at tt, ss and ff: loop time 32.7 ps at tt and
       46.3 ps at ss (50.8 ps with every wire load doubled), least timing
       margin 33.2 ps at ss (28.6 ps doubled). Report in
       ``doc/dfe_loop.rst``.
   * - R4
     - Error sample of unknown phase and owner.
     - Training fails on silicon while every row passes.
     - Every slicer output is retimed on the opposite phase before the
       demultiplexer; even and error data take a second flop on ck0, so all
       three streams change together.
     - ``lane_short`` and ``lane_long`` compare the transistor err lanes,
       as read at the word-clock edges that the gearbox's flip-flops take
       them on, with the model's error samples
       of the same bits at the stated positions and at positions moved by
       2 and 4 bits either way; they print the agreement and the best
       shift (0 expected). Results in the README.
   * - R5
     - Model and transistors compared on unlike eyes.
     - Blocks the four agreement rows.
     - The model replays each transistor run (same bits, codes, clock phase
       and starting state, noise and jitter off), and one eye function
       measures both summer waveforms at their slicer clock edges.
     - ``tests/test_measure.py`` (identical eyes 0%, a halved eye 50%, a
       swapped sign over 100%); the four agreement rows in CI.
   * - R6
     - Coupling capacitors start charged to a data level.
     - Blocks every lane row.
     - The driver holds zero differential for the operating point and the
       first 20 UI. The pads' offset is the constant of a fit of the pads
       at each bit's centre to the last 24 bits sent, so that the pattern's
       own imbalance does not read as charge. An earlier check took the
       pads' mean over a window that began before the pattern had arrived
       (see the failure note *Pads' mean read before the pattern
       arrived*).
     - Lane bench fails when the pads' offset exceeds 5 mV (0.58 mV at tt
       on the long channel, ``signoff sim`` of lane_long at b680803).
       ``make start-polarity`` trains at tt and runs 150 UI of the same
       window starting on a one and, inverted, on a zero (schematic, run
       by hand at b680803): 0 errors in 133 bits both ways on the long
       channel (offsets -1.87 and +1.87 mV) and 0 errors in 132 bits both
       ways on the short channel (-0.20 and +0.20 mV).
   * - R7
     - Slow-corner eye target leaves 4 mV of 1e-12 margin.
     - Degrades a margin.
     - Summer eye target of 55 mV at ss on the long channel.
     - ``lane_long`` at ss in CI (summer eye 188.1 mV, schematic); the
       model benches print the ISI-only eye beside the margin (222 mV on
       the long channel at ss, model, CI run).
   * - R8
     - A restart trims the slicers against the previous mode's tap and
       threshold.
     - Breaks retraining.
     - Every start clears tap and threshold codes unless override is set.
     - ``logic`` bench case ``restart`` (long, short, long without reset:
       offset codes within 1 code of a run from reset, no failure bit), and
       the planted fault ``training_start_keeps_tap``, which the case
       catches.
   * - R9
     - CI over its time aim with faults run last on shared cores.
     - Costs schedule.
     - One lane bench and one model bench per channel, sharing their block
       runs and training, 590 UI a lane run at a 4 ps largest step, data and
       clocks from B-source tables that set no breakpoints, and the input
       stages of the kit's flip-flops as the gearbox's load.
     - Clean-clone CI run of 335718a: 19 min 8 s of wall time and 5,913 CPU
       s on 8 cores, lane benches 582 to 625 CPU s each, offset bench 486 to
       502 CPU s a corner.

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
     - No start-up path in rx_term. The least time from power-up to the
       first start is stated as 6 ms, and nothing starts at reset (S4).
     - ``make startup-vcm`` (rx_term from discharged capacitors at tt, ss
       and ff, schematic, run by hand): vcm_ref within 10 mV of its level
       from 3.87 ms at tt, 4.25 ms at ss and 3.31 ms at ff; ``make
       crossings`` (run by hand): 4.96 ms at ff_passives_high, the latest
       of the crossed corners.
   * - S2
     - On the short channel the signal exceeds the 150 mV threshold DAC, so
       the threshold pins and LMS and the CTLE search are blind.
     - Trains a wrong DFE while the PRBS rows pass.
     - The short mode must use codes that keep the data level under 150 mV
       at every corner, and the search must reject a code whose threshold
       pins.
     - The short mode searches codes 56 to 63 (rs 7) and the long mode 48
       to 55 (rs 6). A code whose LMS threshold ends at code 63 scores
       zero. ``model_short`` and ``model_long`` print the trained code's
       data level against the threshold's top at every corner
       (``data_level_pct_of_top``, front-end offset of 8 mV added).
       Results in the README.
   * - S3
     - Fixed-length training steps never reach their time-outs, so no
       failure flag is ever set.
     - Leaves the failing calibration case undefined.
     - Each step gets a result check (ones densities on both sides of one
       half after trim, a least eye threshold for the best CTLE code, tap
       and threshold not pinned after LMS); time-outs stay for stalls.
     - ``logic`` bench cases ``offset_beyond_range`` (offset_fail),
       ``closed_eye`` (ctle_fail) and ``stall_timeout`` (timeout after
       exactly 1.5 times the CTLE step's count).
   * - S4
     - Training starts at reset before the host can set the channel mode,
       so the first run trains the wrong mode.
     - Training from reset can exceed 50 us on a real host.
     - No automatic start: the host writes mode and start together after
       reset, and training time is measured from reset release including
       that write.
     - Built in ``rx_training`` and ``rx_regs``; every training case of the
       ``logic`` bench and the training of ``model_short`` and
       ``model_long`` count from reset release.

3 Review of the revised training plan
-------------------------------------

A third review worked training runs through the revised plan by hand. Its
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - Threshold code 0 is the DAC's bottom, so a start that clears it to 0
       fails every offset trim.
     - Blocks both training rows.
     - The threshold is offset binary in the RTL, the model and the docs;
       every start sets it to code 32; the CTLE floor is 10 mV (code 33).
       The model takes the DAC's offset and step from the block runs.
     - ``logic`` cases ``short``, ``long`` and ``restart``; both model
       benches at every corner.
   * - T2
     - The trim's pass window was narrower than one trim step.
     - Blocks both training rows.
     - Pass when the final code and its neighbour lie on opposite sides of
       one half, the neighbour judged within 1/16 of half (see the failure
       note *Offset trim failed on a balanced slicer*).
     - ``logic`` cases ``trim_noise_off`` and ``trim_noise_on``; the model
       benches at ff, where the error slicer balances on a code.
   * - T3
     - Tap code 0 read as an end, so a small h1 set lms_fail.
     - Blocks the long training row.
     - Code 0 is a valid tap; only code 63 is an end; the tap moves one
       code per net count of 8 agreeing signs.
     - ``logic`` case ``long_small_h1`` (no lms_fail, tap 0).
   * - T4
     - The short channel's data level sat 12 mV under the threshold's top.
     - Trains a wrong DFE on part of production.
     - The threshold range was widened at the error slicer (see the failure
       note *Threshold pinned above the short channel*).
     - Model benches print ``data_level_pct_of_top`` at every corner;
       ``logic`` case ``short_frontend_offset`` (+8 mV). Results in the
       README.
   * - T5
     - A second full lane run for the start polarity breaks the lane
       bench's CPU budget.
     - Costs schedule.
     - The second-polarity runs are a make target of 150 UI each way, outside
       CI.
     - ``make start-polarity`` at tt (run by hand, results in the README).
       The lane benches print their CPU (``cpu_s``, ``cpu_lane_s``).


4 Review of the landed lane
---------------------------

A review of the landed lane, from a clean-clone CI run and lane runs at cases
outside the project, found faults in the circuits, the benches and the
model. The findings that this revision closes are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - The model and lane benches of a corner and channel mode read one set
       of block runs and one training from a cache keyed by a hash of their
       inputs.
     - A planted fault or changed cell may not reach every row through its
       own runs.
     - Every model and lane bench makes its block runs and its training in
       its own run folder, from the header and cells that it is given. The
       cache, its keys and its lock are removed.
     - ``tests/test_corner.py`` (two benches give two block runs and two
       trainings). In the CI run of 5aa18c7 each of the twelve model and
       lane benches made its own block runs (49 to 65 CPU s) and training
       in its folder and printed ``own_block_runs_cpu_s`` and
       ``own_training_cycles``.
   * - V2
     - On a channel beyond the long mode the model's sampling-phase rule
       stops training with no defined end.
     - The datasheet cannot state where a mode's supported loss ends.
     - The rule takes the isolated one as the run that carries it less the
       same run without it, keeps the summer's own half-height centre where
       the summer's peak lies in that pulse's span, and otherwise takes the
       pulse's centre or its peak, so every code has a phase. The benches
       report a training that ends with a flag as figures and a message.
       Phases on the channels that trained before are unchanged to the bit.
     - ``tests/test_bitmodel.py``, ``tests/test_training_end.py`` (the long
       route twice in series trains in Icarus to done with ctle_fail, about
       14 CPU s in CI) and ``make loss-sweep`` at tt and ss, 2 to 40 dB and
       the long route twice: every point ends done (datasheet section 8,
       run by hand on the sources of a22bf84).
   * - V3
     - The err lanes are compared with the model where the threshold sits
       on the ones' level, so the check cannot fail.
     - A swapped owner or phase slip of the error slicer passes unseen.
     - For 120 UI of the lane run the threshold code drops 16 codes below
       the trained one, and the model replays those bits at the same code.
       The first 0.5 ns after each step is left out. The data slicers do
       not read the threshold, so the counted bits are not disturbed.
     - Each lane bench prints ``err_decisive_agreement_pct`` with the
       smallest margin of the model's decisions on those samples and the
       agreement at shifts of -4, -2, +2 and +4 bits. In the CI run of
       5aa18c7 all six read 100% of 57 samples at the stated position and
       38.6 to 42.1% at every shift, with the model's smallest margin 99.8 to
       127.1 mV (``tests/test_lane.py`` for the comparison).
   * - V4
     - CI took 8,343 CPU s on a shared machine, over its 8,000, with the
       offset bench at 731 to 751 CPU s a corner against 200.
     - Breaks the CI budget.
     - The offset bench runs each seed as one transient, with the codes
       stepped as the logic steps them and four decisions counted a step,
       in place of nine runs from their own operating points. It stays over
       200 CPU s a corner, because the search needs 46 clock periods a seed
       with its DAC settled and more than one decision counted.
     - The offset bench in CI prints ``cpu_s`` at each corner, and the
       README gives the CPU of CI as a whole (clean clone, empty HOME).
   * - V6
     - One trim search in 48 failed its result check at each corner, and
       the error slicer's balance moved with its recent decisions.
     - About one die in sixteen would end training with offset_fail.
     - The precharge devices of the StrongARM are nfin 9 (the SR latch's
       gate load had left setb, resetb and the side nodes short of vdd
       after the low phase), and a crossed dummy tap pair in each summer
       stops the other phase's decision from moving a balance at tap code
       0 (see the failure notes *Error slicer balance follows its recent
       decisions* and *Tap pair at code 0 couples the phases*). The trim
       DAC's outputs sat at about 2.5 kohm then (see X5).
     - The offset bench in CI prints the failed result checks (0, 0 and 1
       of 48 at tt, ss and ff) and the error slicers' hysteresis (0.41 mV
       or less at the slicer input, one step of its bisection). The fine
       staircase runs are in the failure notes.
   * - V5
     - model/ holds the bench scripts, and the bit model imports the lane
       bench's helpers.
     - A change to a bench can change the model.
     - The bench scripts and the block runs (``characterise.py``) are in
       benches/, the model is ``model/bitmodel`` alone. Imports run from
       benches to tb to model, with no circle.
     - ``tests/test_imports.py`` reads every import of model/ and tb/ and
       fails on one from model/ to benches/ or tb/, or from tb/ to
       benches/, and on a script in model/. Every bench script was started
       with ``--help`` after the move.


5 Review of the released lane
-----------------------------

A review of the released lane, from a clean-clone CI run, its operating
points and waveforms, the RTL and the routed logic, found ten faults. The
previous revision closed the faults of the logic, the benches and the
datasheet, and this one closes the faults of the circuits (X5 to X7). They
are listed in the following table. X9 and X10 belong to the recovered-clock mode, which
is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - X1
     - The trim's result check counted the final code's unmeasured
       neighbour within 32 of 512 samples of one half, while the slicer
       that shares a summer output moves a balance by 0.35 to 0.55 mV.
     - Roughly 2 to 10% of dies would end training with offset_fail.
     - The check counts at F − 1 and F + 2 after the search and passes when
       n(F − 1) ≤ 256 + 64, n(F + 2) ≥ 256 − 64, n(F + 2) − n(F − 1) ≥ 128
       and F lies within 1 to 61. The trim takes 552 cycles. The offset
       bench follows the same rule.
     - Logic bench cases trim_partner_small and trim_partner_large (0.4 and
       1 mV of partner coupling in the model, 6 seeds each): no flag, codes
       within 1. The previous check failed 1 and 6 of the 6 seeds. Cases
       trim_stuck_dac and trim_stuck_balanced end in offset_fail.
   * - X2
     - A start under override trimmed against the host's tap and
       threshold.
     - Data slicers 15 to 31 mV off with no flag, or offset_fail.
     - Every start trims at tap 0 and threshold 32. The host's codes are
       held and loaded when the trim hands over to the LMS.
     - Logic bench case override_live (tap 4, threshold 36, live data): no
       flag, trim residuals +0.3, +1.4 and +1.6 mV against a 1.9 mV step.
       The planted fault that keeps the codes at a start fails it and the
       restart case.
   * - X3
     - In the err lanes' decisive section the threshold sat 16 codes low,
       where every err sample equals the even data bit, and the lane bench
       failed on no err figure.
     - Err lanes fed from the even data slicer would pass.
     - The same transient holds a second section of 120 UI at threshold
       code 63, above the ones' peak, where every err sample is a zero. The
       bench exits non-zero unless both sections agree with the model on
       every sample at the stated position, moved positions agree less,
       and the model decides each sample by at least 20 mV.
     - Every lane bench of the CI run named in the README: 100% of 45 in
       both sections at every corner and channel (57 before the sections
       skipped 2.5 ns for the slower threshold DAC), best shift 0, the
       model's margin above the ones 87.7 mV or more. ``tests/test_lane.py`` runs
       the check on err lanes carrying the even data samples, and it fails.
   * - X4
     - The model bench added 8 mV of front-end offset to the data level,
       while the offset bench measures up to 11.85 mV at the summer input,
       and more through the summer's gain.
     - The long channel's data level reached 83.6% of the threshold's top
       at tt, over the 80% that the threshold scan needs.
     - The model bench carries 12 mV at the summer input through the
       corner's summer gain and fails over 80%. The StrongARM's threshold
       pair is nfin 18 (was 16), the logic's span 267 mV and its threshold
       to trim ratio 73/32.
     - Every model bench of the CI run named in the README: 65.5% at most
       (long channel, tt), 49.4 to 65.5% over both modes and three
       corners (75.3% at most before the repairs of X6 and X7).
   * - X8
     - Datasheet tables named runs that had not made them, and the eye
       plots predated circuit changes.
     - The datasheet did not describe the released lane.
     - ``doc/tables.py`` writes the datasheet's row tables from a run's
       ``values.csv``, and every other table names its run. The eye plots
       were made again on the current cells.
     - The datasheet's tables of sections 6, 10, 12 and 13 come from the
       values of the CI run named in the README. ``tests/test_tables.py``
       for the script.
   * - X5
     - Each offset DAC drew about 125 µA against a 15 µA plan.
     - Half the planned power of slicers, latches and DACs.
     - The ladder is 4.5 times its old resistance, and the divider to vss
       is replaced by a pull-up on each output and a shunt between them,
       so only the pull-ups carry the common-mode current. Output common
       mode, full scale and step are unchanged within 0.3%. The threshold
       DAC uses the same cell, because its hysteresis did not change with
       the higher impedance. The offset bench skips more decisions after
       each move, as the DACs settle with 2.3 to 5.0 clock periods.
     - Each DAC draws 28.0 µA or less at every corner and crossing (probe
       runs of the netlist, schematic), and the lane bench prints each
       DAC's current from its own zero-volt source, 10.7 to 24.4 µA at
       the trained codes in the CI run named in the README (section 9 of
       the datasheet). The error slicers' hysteresis read 0.39 mV against 0.38
       mV on the old DAC (offset bench with ``--memory`` at tt, run by
       hand). *Trim DACs over their current plan* in the failure notes.
   * - X6
     - At ss and tap code 0 the summer's tap mirrors sat at 54 mV of drain
       voltage, out of saturation, so the summer's gain moved with the
       tap.
     - The MSB current was 17% short on the dump path.
     - The dump pair N6 and N7 is 16 fins, half the tap pair, which grew
       from 24 to 32 fins, and the steering switches are 1.5 times wider,
       so that the tap tail no longer starves the mirrors at full scale.
     - Lowest mirror drain 123.9 mV at ss (118.6 mV at code 63), 190.7 mV
       at tt and 243.3 mV at ff; MSB current 237.5 µA on the dump path and
       234.0 µA on the tap path at ss; the main pair's current moves by
       under 1% with the code (summer block runs and the dfe_loop bench at
       every corner, run by hand, schematic). Every lane and model bench
       prints the mirror drains and the tap step at codes 0 and 63, and
       the dfe_loop bench the drains at code 63: 116.9 mV at ss in the CI
       run named in the README.
       *Tap DAC mirrors out of saturation at ss* in the failure notes.
   * - X7
     - The gain stage's common-mode reference held 82% of the lane's fins
       and a 30 pF integrator.
     - Area, and an output common mode 0.9 mV inside its limit at ff.
     - The slow loop holds the output common mode at 0.775 of vdd, from a
       resistor divider, against a comparator of 644 fins and a 2.7 pF
       integrator. The plan's window of 0.50 to 0.53 V holds at 0.665 V
       and is read as the same fraction of the supply at 0.7 and 0.735 V,
       where the summers accept it.
     - ``make xcc-sweep`` and the crossings' gain-stage sweep meet every
       limit, with the output common mode 9.6 mV or more inside its
       window. ``make xcc-startup`` settles within 2 mV by 1.67 µs at ss
       and 1.54 µs at ff from a discharged integrator. The lane holds
       13,524 fins and 6.1 pF (datasheet, section 17). The lane benches of
       the CI run named in the README put the output common mode at 543.2,
       517.4 and 570.0 mV at tt, ss and ff, 12.6 mV or more inside its
       window.
   * - X9
     - The logic has no lock input, no edge slicer and no edge lanes.
     - The recovered-clock mode has nowhere to land.
     - Section 10.1 of the plan, with the mode.
     - Pending as ``fault X9``.
   * - X10
     - The edge path would skew against the data path.
     - A static skew in the data sampling phase.
     - Matched clock loads, a tied-off edge summer, the gain stage run with
       three summers, with the mode.
     - Pending as ``fault X10``.

The smaller findings of the same review were fixed as follows. The offset
bench's trimmed bisection reaches 20.4 mV or more at the slicer input at
every corner. The eye floor of training is code 34, 10 mV counted from code
32 (``doc/failures/training-floor-code.rst``). The flow bench fails when a
driver with a load has no parasitics. Each lane output in the lane bench
drives one port buffer that drives both gearbox flops, as in the routed
logic. The benches take the kit from ``$PDK_ROOT`` only and stop with a
message when it is unset. CI's CPU is in the README, with where it goes.


6 Reviews of the recovered-clock plan
-------------------------------------

Two reviews of the recovered-clock plan, before it was built, found the
faults of the following table. The mode is not built yet, so each stands
in ``signoff/pending`` under the key given, except Y1, which concerns the
CPU of CI as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Failing case
     - Fix, and where it stands
   * - W1
     - The closed-loop transistor run does not fit CI.
     - A recorded make target, with the interpolator bench and rx_cdr
       around the model in CI. Pending as ``fault W1``.
   * - W2
     - The closed-loop row passes with a dead loop.
     - Start on the far side of lock and judge the code trace. Pending as
       ``fault W2``.
   * - W3
     - The CDR runs away during the offset trim.
     - Both loop-filter paths hold while zero is asserted. Pending as
       ``fault W3``.
   * - W4
     - A binary code at the interpolator glitches the sampling clock.
     - Unit lines and polarity bits, one line a step. Pending as
       ``fault W4``.
   * - W5
     - The integral step is half a bit of the stated accumulator.
     - At least 9 fractional bits, jitter tolerance at +300 ppm. Pending as
       ``fault W5``.
   * - Y1
     - CI's CPU does not close once the mode lands.
     - The offset bench now takes 897 CPU s in place of 1,640 and the flow
       skips the reports that no row reads, but the clean-clone CI runs of
       this revision took 5,953 and 7,219 CPU s against the 5,500 planned.
       Pending as ``ci-cpu``.
   * - Y2
     - A voltage scan through the trim cannot reach the eye.
     - Scan the error slicer's threshold, walk edge_offset slowly. Pending
       as ``fault Y2``.
   * - Y3
     - The lock rule locks on silence and loses lock on a healthy lane.
     - Lock on vote counts over four windows. Pending as ``fault Y3``.
   * - Y4
     - The interpolator bench cannot settle the converter's duty loop.
     - An open-loop sign run, a settled sweep and a planted reversed-sign
       fault. Pending as ``fault Y4``.
