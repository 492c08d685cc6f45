.. ----------------------------------------------------------------------------
.. logic.rst    training logic, registers and training steps
.. ----------------------------------------------------------------------------

Training logic
==============

The lane's logic runs on the 750 MHz word clock. A gearbox builds each 16-bit
word from two half-words of the 1.5 GHz lanes, a sequencer trains the slicer
offsets, the CTLE code, the DFE tap, the error threshold and the front end's
offset, a PRBS15 checker
counts bit errors, and a register block serves the host. The logic is
synthesisable SystemVerilog for the ASAP7 standard cells, one module a file
under ``rtl/``.

1 Modules
---------

The modules are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - ``rx_logic``
     - Top level. Reset synchroniser (asynchronous assertion, release on the
       second rising edge) and the four blocks below.
   * - ``rx_gearbox``
     - First half-word on the falling edge, word and error samples on the
       rising edge.
   * - ``rx_training``
     - Sequencer of the offset trim, CTLE search, final LMS and front-end
       offset correction, with the result checks and time-outs. Holds the six code registers. The CTLE
       code range of each mode is a parameter of this module only.
   * - ``rx_regs``
     - Host register port and the channel-mode register.
   * - ``rx_prbs_check``
     - Self-synchronising PRBS15 checker with a saturating error count.

2 Ports
-------

The ports of ``rx_logic`` are listed in the following table. Every output is
driven from a flip-flop. The gearbox's registers (word and word_err) carry no
reset, because the lanes load them straight from the demultiplexer. The word
clock runs through reset, so they fill within one cycle. Every other output
flop has an asynchronous reset.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``clk``
     - in
     - 1
     - 750 MHz word clock (ck750)
   * - ``rst_n``
     - in
     - 1
     - Reset, active low, asserted asynchronously and released on the clock
   * - ``lane``
     - in
     - 8
     - Demultiplexed data at 1.5 GHz, two half-words a word-clock period
   * - ``err``
     - in
     - 4
     - Demultiplexed error samples, two half-words a word-clock period
   * - ``reg_write``
     - in
     - 1
     - Write strobe of the host port
   * - ``reg_address``
     - in
     - 3
     - Register address
   * - ``reg_write_data``
     - in
     - 32
     - Write data
   * - ``reg_read_data``
     - out
     - 32
     - Read data, the register addressed at the previous rising edge
   * - ``ctle_code``, ``tap_code``, ``thr_code``
     - out
     - 6 each
     - CTLE code, DFE tap code and error threshold code
   * - ``ofs_even``, ``ofs_odd``, ``ofs_err``
     - out
     - 6 each
     - Offset trim codes of the even, odd and error slicers
   * - ``zero``
     - out
     - 1
     - Input-zeroing switch of both summers, asserted during the offset trim
   * - ``word``
     - out
     - 16
     - Parallel data, bit 0 first in time
   * - ``word_err``
     - out
     - 8
     - Error samples of the even bits of ``word``

3 Word and lane bits
--------------------

Lane k carries half-word bit k, and half-word bit 0 is the first in time.
Error lane j carries the error sample of half-word bit 2j, taken by the error
slicer on ck0 and 1 where the even summer was above the threshold. The first
half-word is captured on the falling edge of the word clock, and the word is
loaded on the rising edge. The bit positions are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Output bit
     - Source
     - Edge
   * - ``word[k]``, k = 0 to 7
     - ``lane[k]``, first half-word
     - falling edge, then rising edge
   * - ``word[8 + k]``, k = 0 to 7
     - ``lane[k]``, second half-word
     - rising edge
   * - ``word_err[j]``, j = 0 to 3
     - ``err[j]``, first half-word, sample of ``word[2j]``
     - falling edge, then rising edge
   * - ``word_err[4 + j]``, j = 0 to 3
     - ``err[j]``, second half-word, sample of ``word[8 + 2j]``
     - rising edge

Even word bits come from the even data slicer on ck0 and odd bits from the odd
slicer on ck180, so ``word_err[i]`` always belongs to ``word[2i]``. The
second half-word reaches the word register at the first rising edge after it
arrives.

4 Registers
-----------

Writes are taken on the rising edge at which ``reg_write`` is high. Reads are
registered, so ``reg_read_data`` shows the register addressed one cycle
earlier. Addresses 5 to 7 read as zero. The register map is listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 60

   * - Address
     - Register
     - Access
     - Contents
   * - 0
     - CTRL
     - write, read
     - start, mode, prbs_enable, override
   * - 1
     - STATUS
     - read
     - busy, done, offset_fail, ctle_fail, lms_fail, timeout, step, metric
   * - 2
     - CODES_LINK
     - read, write under override
     - ctle_code, tap_code, thr_code
   * - 3
     - CODES_OFFSET
     - read, write under override
     - ofs_even, ofs_odd, ofs_err
   * - 4
     - PRBS
     - read
     - error count, lock

The fields are listed in the following table. Bits not named read as zero.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 10 48

   * - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - CTRL
     - 0
     - start
     - 0
     - Writing 1 starts a training if none is running. Reads as 0.
   * - CTRL
     - 1
     - mode
     - 0
     - 0 short channel (CTLE codes 56 to 63), 1 long channel (48 to 55).
       Sampled at the start, so a change takes effect at the next start.
   * - CTRL
     - 2
     - prbs_enable
     - 0
     - 1 runs the PRBS checker. 0 clears its lock and count.
   * - CTRL
     - 3
     - override
     - 0
     - 1 lets the host write both CODES registers while no training runs,
       and a start then keeps the written tap and threshold codes.
   * - STATUS
     - 0
     - busy
     - 0
     - A training is running.
   * - STATUS
     - 1
     - done
     - 0
     - The last training has ended, passed or failed.
   * - STATUS
     - 2 to 5
     - offset_fail, ctle_fail, lms_fail, timeout
     - 0
     - Failure flags, cleared at each start (section 5).
   * - STATUS
     - 10:8
     - step
     - 0
     - 0 idle, 1 offset trim, 2 CTLE search, 3 final LMS, 4 front-end
       offset.
   * - STATUS
     - 21:16
     - metric
     - 0
     - Eye metric of the best CTLE code, as a threshold code.
   * - CODES_LINK
     - 5:0, 13:8, 21:16
     - ctle_code, tap_code, thr_code
     - 0, 0, 32
     - Codes driven to the analog part.
   * - CODES_OFFSET
     - 5:0, 13:8, 21:16
     - ofs_even, ofs_odd, ofs_err
     - 32, 32, 32
     - Codes driven to the analog part.
   * - PRBS
     - 15:0
     - errors
     - 0
     - Bit errors counted while locked, saturating at 65,535.
   * - PRBS
     - 16
     - lock
     - 0
     - The checker follows the PRBS15.

5 Training
----------

Nothing starts at reset, because the channel mode is a register field. After
reset release the host writes CTRL with the mode and start together, and the
training time runs from reset release, that write included. Every start sets
the CTLE to the first code of the mode, the tap to code 0 and the threshold to
mid-scale (code 32), so that the offset trim never runs against feedback or a
threshold from an earlier training or from the host. With override set, the
tap and threshold written by the host are held during the trim and loaded
when it ends, and the LMS starts from them. No start-up hold-off is built into the logic. The host must
not start the first training before vcm_ref has settled. The least time from
power-up to the first start is 6 ms, from the start-up run of vcm_ref at
every corner (3.9 ms at tt, 4.2 ms at ss, 3.3 ms at ff to within 10 mV) and
at the crossed corners (5.0 ms at the latest).

Training runs the four steps of the following table in a fixed order. The
counted cycles assume 4 ones a word in the threshold scan. The time-out of
each step is 1.5 times its counted cycles.

.. list-table::
   :header-rows: 1
   :widths: 12 40 28 10 10

   * - Step
     - Method
     - Result check (flag)
     - Counted cycles
     - Time-out
   * - Offset trim
     - Zero asserted, tap at 0, threshold at code 32. A binary search of 6
       steps runs on all three slicers at once, 64 words a step, on the ones
       density (512 samples a slicer), and ends on code F. Two more counts
       of 64 words are then taken, at F − 1 and at F + 2, and F is loaded.
     - n(F − 1) is at most 256 + 64, n(F + 2) at least 256 − 64, n(F + 2)
       − n(F − 1) at least 128, and F lies within 1 to 61 (offset_fail).
     - 552
     - 828
   * - CTLE search
     - For each of the mode's 8 codes, sign-sign LMS on tap and threshold for
       500 words from the previous code's result. Then a 5-step binary
       search over the 32 threshold codes below the LMS level for the
       highest threshold at which fewer than 1 in 1,000 ones fall below it,
       each step counting 1,000 ones (about 250 words). A code whose LMS
       threshold ends at code 63 scores zero and is not scanned.
     - The best code's metric is at least code 34 (ctle_fail).
     - 14,282
     - 21,372
   * - Final LMS
     - The best code with its tap and level, LMS to the end of the step.
     - The tap is not at code 63, and the threshold is neither at 0 nor at
       63 (lms_fail).
     - 2,000
     - 3,000
   * - Front-end offset
     - Tap frozen. The threshold starts at the ones' level mirrored about
       code 32 and follows the error samples whose even bit is zero for
       2,000 words. The ones' and zeros' levels are the mean threshold
       codes over the last 1,024 cycles of the final LMS and of this pass.
       Their mean less code 32 is the offset at the summer output, which
       is subtracted from all three trim codes at 2.28 trim codes a
       threshold code of ones + zeros − 64. The threshold then follows the
       ones again for 500 words.
     - The ones' level is above code 32, the zeros' level below it and
       not at code 0, and every corrected trim code lies within 1 to 62
       (offset_fail). After the last 500 words, the check of the final LMS
       (lms_fail).
     - 2,500
     - 3,750
   * - Total
     -
     -
     - 19,334 (25.8 µs)
     -

Counting starts 4 words after every code change, to cover the data path's
latency. The word tallies are registered, so 5 cycles pass after each change
before a word is counted. The CTLE step's cycles depend on the data, because
the scan counts ones and not words. A PRBS15 gives 14,282 cycles.

The check brackets the search's result. The ones density rises with the code,
so a slicer balanced inside code F reads at most one half at F − 1 and at
least one half at F + 2. The bracket is three codes wide because the error
slicer and the even data slicer share a summer output, and each one's
balance moves by up to about 1 mV with the other's last decision, which is
half a trim step. The search and the check count under different partner
decisions, so a one-code bracket would fail good slicers. The slack of 64
(one eighth of the samples) covers the counting noise of 512 samples. Where
a balance falls near a code, the partner's shift can bring one end of a good
bracket to one half, so the spread between the two ends must be at least one
quarter. A slicer whose DAC does not move its balance reads the same at both
codes and fails on the spread. A code that passes lies within about two
codes of the balance.

The threshold DAC is offset binary. Code c gives 267 mV·(2c − 63)/63 nominal
at tt, about 8.5 mV a step, with no zero code. The metric of a CTLE code is the
highest passing threshold code, and the best code is the one with the highest
metric (the lower code on a tie). The floor of 10 mV at the summer output is
counted from code 32, where the error slicer was trimmed, at 2·267/63 =
8.5 mV a code, and is code 34 (17.0 mV above the slicer's zero).

The front end's own offset (termination to gain stage) enters ahead of the
summers' input-zeroing switch, so the offset trim cannot see it. The error
slicer sees it as a shift of both data levels. Its trim was found with the
threshold at code 32, so the error slicer's zero lies at code 32 and not at
the DAC's nominal 31.5, and the offset is the mean of the two levels less
code 32. A positive offset lifts the summer output, so each slicer's balance
point must rise by the same voltage, which is a lower trim code. The trim
DACs cover ±60 mV at the slicer input in steps of about 1.9 mV. The ratio of
half a threshold step to one trim step is 2.23 to 2.30 over each DAC's whole
scale and 2.26 to 2.30 near mid-scale, at tt, ss and ff (block runs of the
model benches, schematic). The logic takes it as 73/32 (2.28), within 2.2% of
every corner, so the ratio adds at most 0.4 mV to the correction of a 15 mV
offset.

The error slicer's trim is corrected with the data slicers' trims. All three
slicers then share one zero, and the final threshold reads the ones' level
above the data slicers' decision point. The threshold is therefore moved to
32 + (ones − zeros)/2 before the last 500 words. The levels are means over
1,024 cycles, because sign-sign LMS dithers between the codes on either side
of each level. The mean resolves the offset more finely than the 4.2 mV that
one code of ones + zeros would give.

A failed check sets its flag and ends the sequencer with done set, busy
clear and zero released. The codes of the failed step stay readable: the
trim's final codes, the best CTLE code with its tap and level, or after a
failed front-end check the trim's own codes with the threshold on the zeros'
level. A time-out
sets timeout and ends the sequencer the same way. It can only come from a
stall, such as lanes held at zero during a threshold scan.

6 PRBS checker
--------------

The checker follows x^15 + x^14 + 1 with bit 0 of the word first in time. It
locks after 4 consecutive words that follow the sequence of the received bits
(an all-zero history never counts). Once locked it runs on its own reference,
so each bit in error is counted once, and it drops lock after 8 consecutive
words with errors.

7 Verification
--------------

``python3 tb/logic_bench.py`` runs the cocotb testbench in Icarus Verilog 13
against the bit-by-bit model, word by word, and then the reset test. It
prints its figures as ``name = number`` lines, counts a failed case in
``failures`` and names it, and exits non-zero only when it cannot run. The
model is built from its stated synthetic block figures at no corner, with a
PRBS15 pattern, 1.5 mV rms noise and planted slicer offsets of +7, −11 and
+4 mV (even, odd, error) unless a case says otherwise. Each training case
also checks the trim's codes, before the front-end correction, against the
DAC figures (within 1 code), the offset left at each data slicer after
training (the front-end offset less the slicer's balance point) against 1.5
trim steps plus half a threshold step (7.10 mV on these figures), the tap
reached at every CTLE code against the model's first post-cursor (within 2
codes), the registers read through the host port, and 4,096 bits at the codes
found (no errors). The cases are listed in the following table, with their
results from the last run.

.. list-table::
   :header-rows: 1
   :widths: 20 40 24 16

   * - Case
     - Condition
     - Result
     - Cycles (trim, CTLE, final, front end)
   * - short
     - Short route, short mode
     - Pass, 25.8 µs, CTLE 59, residual +1.6 and +0.5 mV
     - 552, 14,282, 2,000, 2,500
   * - long
     - Long route, long mode
     - Pass, 25.8 µs, CTLE 55, residual +1.6 and +0.5 mV
     - 552, 14,282, 2,000, 2,500
   * - restart
     - After long, short mode and start, then long mode and start, no
       reset. Each start clears tap and threshold, offset codes within 1 of
       the run from reset.
     - Pass
     - 552, 14,262, 2,000, 2,500 and 552, 14,245, 2,000, 2,500
   * - offset_beyond_range
     - Even slicer offset of 100 mV, beyond the ±60 mV trim
     - offset_fail, ofs_even at 63, ends after 557 cycles
     - 552, 0, 0, 0
   * - closed_eye
     - Long route with a tenth of the summer gain, so every code's data
       level is under 9 mV
     - ctle_fail, metric code 32, ends after 14,815 cycles
     - 552, 14,258, 0, 0
   * - stall_timeout
     - Lanes held at zero from the start of the CTLE search, so the first
       threshold step never counts its ones
     - timeout after exactly 21,372 CTLE cycles
     - 552, 21,372, 0, 0
   * - prbs_errors
     - PRBS15 driven on the lanes, 7 bits flipped in 4 words after lock
     - 7 counted, lock kept, cleared by prbs_enable = 0
     - none
   * - short_frontend_offset
     - Short route with a +8 mV front-end offset
     - Pass, 25.8 µs, trims 4 codes lower, residual +0.1 and −1.0 mV
       (+7.7 and +6.6 mV before the correction)
     - 552, 14,282, 2,000, 2,500
   * - long_frontend_offset
     - Long route with a −12 mV front-end offset
     - Pass, 25.8 µs, trims 7 codes higher, residual +1.0 and −0.1 mV
       (−12.3 and −13.4 mV before the correction)
     - 552, 14,324, 2,000, 2,500
   * - trim_noise_off
     - Offsets of +13.3, −24.9 and +5.1 mV, no noise
     - Pass, codes exactly at the DAC figures' crossings
     - 552
   * - trim_noise_on
     - The same offsets with 1.5 mV rms noise
     - Pass, codes within 1
     - 552
   * - trim_partner_small
     - The even data and error slicers' balances move by 0.4 mV with the
       other's last decision, 6 seeds with the offsets at sixths of a trim
       step apart
     - Pass, no offset_fail, codes within 1
     - 552 each
   * - trim_partner_large
     - The same with 1 mV
     - Pass, no offset_fail, codes within 1
     - 552 each
   * - trim_stuck_dac
     - The odd slicer's DAC stuck at code 32 with −11 mV of offset
     - offset_fail
     - 552
   * - trim_stuck_balanced
     - The even slicer's DAC stuck at code 32 with the slicer balanced
       there, so every count reads about one half
     - offset_fail, from the spread of the bracket
     - 552
   * - long_small_h1
     - Long route with a tap step of 59.5 mV (32 times the DAC figure),
       more than twice the first post-cursor at every code
     - Pass, tap 0, no lms_fail
     - 552, 14,235, 2,000, 2,500
   * - override
     - Codes written without and with override, and while busy; a start
       under override with the lanes at zero
     - Pass, trim at tap 0 and threshold 32, host codes loaded at its end,
       trim ends in offset_fail
     - 552, 0, 0, 0
   * - override_live
     - Override with tap 4 and threshold 36 written, long route, live data
     - Pass, 25.8 µs, trim residuals +0.3, +1.4 and +1.6 mV against one
       trim step, CTLE 55
     - 552, 14,282, 2,000, 2,500

The residuals are the even and odd data slicers' offsets at the summer output
after training. The table comes from one run of ``python3 tb/logic_bench.py``
(model, synthetic block figures): 18 cases, no failure, no unknown output in
the reset test. The same partner cases on the previous check, which compared
the final code with one neighbour within 32 of 512 samples, ended in
offset_fail on 1 of 6 seeds at 0.4 mV and on 6 of 6 at 1 mV, and passed the
balanced stuck DAC into the CTLE search (synthetic threshold span of 246 mV
at that time).

The reset test is a plain Icarus run of ``rx_logic``. It asserts reset
between clock edges, releases it, reads every address, starts a training,
asserts reset again mid-training and releases it once more, with the lanes
driven from a fixed-seed LFSR. Every output bit is checked on both clock
edges from the first release on, and any bit found at x or z is counted in
``reset_unknown``.

The whole bench took 70 CPU seconds on one core in that run.
``tb/train.py`` runs one training from reset against the model of a JSON
file of block figures, for the model and lane benches, in about 16 CPU
seconds.
