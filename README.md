<!-- ----------------------------------------------------------------------------
     README.md    quay-sampler receiver lane
     ---------------------------------------------------------------------------- -->

# quay-sampler

quay-sampler is a 12 GBd NRZ receiver lane for the host port of an accelerator, designed pre-layout on the ASAP7 low-threshold FinFETs at 0.7 V ± 5% from 0 to 105 C. It is transistors from pad to parallel word: a 100 Ω termination behind 200 fF pads, two source-degenerated CTLE stages with switched RC codes, a gain stage with cross-coupled NMOS cascodes (the core amplifier of an optical-receiver TIA), a half-rate direct one-tap DFE with StrongARM slicers and SR latches, dividers and a demultiplexer to eight lanes at 1.5 GHz. SystemVerilog logic on the 750 MHz word clock builds the 16-bit word and trains the lane: the slicer offsets, the CTLE code, the DFE tap and the error threshold. A bit-by-bit Python model, whose parameters come from block runs at the same corner, closes the training loops and estimates the margins. One design serves a 5 dB and a 16 dB channel at 6 GHz.

```
 pad/ESD ─ rx_term ─ ctle_stage ─ ctle_stage ─ xcc_amp ─┬─ dfe_summer even ─┬─ strongarm data even ──┐
                                                        │      ▲ tap        └─ strongarm error even ─┤
                                                        └─ dfe_summer odd ──── strongarm data odd ───┤
                                                               ▲ tap           (+ dummy on ck180)     │
 ck0/ck180 ─ clk_buf ─┬─ slicer clocks                                                               ▼
                      └─ div2 ─ div2 ─ div2 ─ 3 / 1.5 / 0.75 GHz ─ retiming ─ demux2 tree ─ lane[7:0], err[3:0]
                                                                                                      ▼
                      rx_logic: gearbox ─ 16-bit word, training sequencer ─ codes, PRBS checker, registers
```

## Results

Every figure below comes from the clean-clone CI run of commit c71d740 (`signoff run signoff/lane.toml`, described at the end of this section), unless its line says otherwise; its model, logic and deck figures were the same in the earlier run of 58bbf8c. Lane figures are from the schematic netlists (no layout is drawn on ASAP7), and model figures from the bit-by-bit model on that corner's block runs. The model and lane benches of one corner and channel mode share one set of block runs and one training of the RTL in Icarus against the model (made once under `build/shared`, keyed by a hash of everything they read). Each lane bench runs 590 UI of PRBS15 through pads, channel and the transistor lane on the codes that training found, with the input stages of the kit's flip-flops as the gearbox's load, reads the word from the lane outputs at each word-clock edge with the kit's largest setup and hold times as a keep-out window, and then replays the same run in the model. A run of a few hundred bits proves no error rate.

The lane figures at each corner are listed in the following table, as short channel / long channel. They come from the clean-clone CI run of commit c71d740, on the enlarged CTLE bank and with the front-end offset step in training. The lane benches ran six at once and took 1,428 to 1,628 CPU s each, over their 1,000 CPU s budget.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors (schematic) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Bits compared (schematic) | 528 / 520 | 528 / 520 | 528 / 520 | at least 500 |
| Summer eye height (mV, schematic) | 275.1 / 300.4 | 200.7 / 190.9 | 319.9 / 272.9 | at least 40, long at ss |
| Summer eye width (ps, schematic) | 79.0 / 74.0 | 78.5 / 72.5 | 79.5 / 70.0 |  |
| Eye height, model against schematic (%) | 3.5 / 1.5 | 4.6 / 16.5 | 2.5 / 0.3 | at most 20 |
| Eye width, model against schematic (%) | 1.9 / 0.7 | 3.2 / 1.4 | 1.3 / 2.1 | at most 20 |
| err lanes agreeing with the model's error samples (%) | 100.0 / 99.6 | 100.0 / 88.1 | 82.6 / 92.1 |  |
| Energy per bit (pJ, schematic) | 0.392 / 0.393 | 0.294 / 0.295 | 0.558 / 0.559 | at most 1.2 at tt |
| Latency, pad to word register clock edge (UI) | 24.6 / 24.5 | 25.1 / 25.0 | 24.3 / 24.1 | at most 48 (40 stretch) |
| Trained CTLE, tap and threshold codes | 57, 0, 53 / 55, 0, 57 | 57, 0, 49 / 54, 0, 51 | 57, 0, 53 / 54, 0, 55 |  |
| CPU of the bench (s) | 1,520 / 1,541 | 1,428 / 1,464 | 1,584 / 1,628 | 1,000 (budget) |

The model benches train the RTL against the model at each corner and estimate the margins from a statistical eye with 1.5 mV rms noise at the summer output and 300 fs rms jitter, at 1e-12 (Q = 7.03 a side), before residual offset. Their figures are listed in the following table, as short channel / long channel.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Training time from reset (µs) | 25.67 / 25.67 | 25.67 / 25.67 | 25.67 / 25.67 | at most 50 |
| Vertical margin at 12 GBd (mV) | 276 / 299 | 199 / 209 | 315 / 261 | at least 15 at ss |
| Horizontal margin at 12 GBd (UI) | 0.93 / 0.86 | 0.93 / 0.84 | 0.93 / 0.83 | at least 0.2 at ss |
| ISI-only eye at 12 GBd (mV) | 291 / 309 | 216 / 221 | 328 / 268 |  |
| Vertical margin at 14 GBd (mV) | 274 / 289 | 198 / 195 | 311 / 250 | stretch, 15 at ss |
| Horizontal margin at 14 GBd (UI) | 0.92 / 0.83 | 0.91 / 0.80 | 0.91 / 0.81 | stretch, 0.2 at ss |
| Data level with 8 mV of offset, share of the threshold's top (%) | 69.9 / 79.0 | 57.3 / 63.2 | 71.3 / 75.6 | at most 80 (review T4) |
| Trained CTLE code | 57 / 55 | 57 / 54 | 57 / 54 |  |
| CPU of the bench (s) | 158 / 159 | 159 / 161 | 162 / 158 | at most 200 (budget) |

The logic bench (`tb/logic_bench.py`, cocotb in Icarus against the model on stated synthetic block figures, no corner) ran 13 cases with 0 failures, and the Icarus reset test found 0 unknown output bits. Training took 25.67 µs in every model bench, counted from reset release with the host's write: 483 cycles of offset trim, 14,267 of CTLE search, 2,000 of final LMS and 2,500 of the front-end offset step. That last step runs the threshold on the zeros' level as well as the ones', takes the mean of the two as the front end's offset, which the trim cannot see, and subtracts it from the three trim codes. In the logic bench it left a planted front-end offset of +8 mV (short channel) and -12 mV (long channel) at 1.0 mV or less at the data slicers. The trained tap is 0 at every corner, because the search picks the CTLE code with the largest eye, which leaves a first post-cursor at or below zero.

The eye plots `doc/eye_short.png` and `doc/eye_long.png` come from `make lane` at tt on the earlier hand-picked codes (short 56, long 50) and have not been made again on trained codes.

The front-end decks give the figures in the following table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Return loss, worst to 6 GHz (dB) | 14.33 | 12.24 | 14.47 | at least 8 |
| CTLE peaking, code 0 (dB) | 0.52 | 0.71 | 0.33 | at most 2 |
| CTLE peaking, code 63 (dB) | 17.84 | 16.86 | 16.26 | at least 12 |

The `dfe_loop` bench drives both first-tap loops (even slicer into the odd summer and odd into even) with the deciding slicer at 20 mV, tap code 63, and ck180 moved 4 ps early and late against ck0. The timing margin is the time from the tap's settling to 95% to the receiving slicer's clock edge. Its figures from the clean-clone CI run of c71d740 (58 to 66 CPU s a run) are listed in the following table (schematic), at the nominal wire load / with every wire load doubled; `doc/dfe_loop.rst` gives the bench and how each figure moves.

| Figure (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| First-tap timing margin, worst (ps) | 46.7 / 44.1 | 33.2 / 28.6 | 54.1 / 52.8 | at least 0 |
| Loop time, clock edge to tap settled to 95% (ps) | 32.7 / 35.3 | 46.3 / 50.8 | 25.4 / 26.6 |  |
| Slicer clock to SR latch output at 20 mV (ps) | 24.7 / 26.9 | 33.3 / 36.7 | 19.3 / 20.5 |  |
| Tap step, 10% to 95% (ps) | 10.5 / 11.0 | 16.7 / 18.2 | 8.2 / 8.3 |  |
| Summer eye in the bench (mV) | 31.6 / 31.4 | 39.5 / 39.7 | 31.0 / 30.3 | stretch, printed |

The `offset` bench gives every device of the lane a threshold offset of sigma 20 mV/√nfin over 16 fixed seeds, runs the trim search that the logic performs on the transistors of the three slicers with their summers, and reads each slicer's balance at mid-scale and at its trimmed code. From the same draws it reads the front end's offset at the summer input. It takes about 1,800 CPU s and 15 minutes a corner, and in a clean-clone CI run (commit 58bbf8c) it held the lane benches past their time-out, so it now runs outside CI as `make offset` until it is cut. Its figures from that CI run, in which the offset bench itself completed at every corner, are listed in the following table (schematic, worst of three slicers and 16 seeds); `doc/offset.rst` gives the method.

| Figure (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Slicer offset after trim, worst (mV) | 2.61 | 2.23 | 6.03 | at most 12 |
| Slicer offset before trim, worst (mV) | 32.6 | 31.2 | 30.7 | stretch, printed |
| Slicer searches failing the result check (of 48) | 1 | 2 | 1 |  |
| Front end's offset at the summer input, rms / worst (mV) | 5.34 / 9.67 | 4.01 / 7.37 | 6.95 / 11.65 | 3 mV rms planned |
| CPU of the bench (s) | 1,802 | 1,823 | 1,983 | 200 (budget, missed) |

The front end misses its planned 3 mV rms, mostly through the split tails of the second CTLE stage, which sizing cannot cure at 20 nm; the training step above measures it on live data and removes it from the trims (`doc/failures/offset-frontend-budget.rst`). A slicer search fails its result check where the slicer's balance moves with its own recent decisions by 1 to 5 mV, mostly on the error slicer (`doc/failures/offset-slicer-memory.rst`); such a die would end training with offset_fail. Both stand in `signoff/pending`, and so does the offset row, until the bench fits CI.

The clean-clone CI run of commit b610ac3 took 19 min 23 s of wall time and 6,554 CPU s on 8 cores (SIGNOFF OPEN). The clean-clone CI run of commit 58bbf8c, with the offset bench in it, took 58 min 23 s and 9,521 CPU s and ended SIGNOFF FAIL: the offset bench's six ngspice runs of about 15 minutes each held the six lane benches past their 30-minute time-out, so the lane rows gave no value (its other benches' figures are those in the tables above). The clean-clone CI run of that commit (c71d740) gave every lane row at every corner; its verdict was SIGNOFF FAIL only because the pending row of the untrimmed offset, a stretch row, had nothing under it (the row was then dropped), and both planted faults were caught. It took 34 min 36 s of wall time and 11,108 CPU s on 8 cores, over the 8,000 CPU s that CI may take, because the six lane benches, run at once, took 1,428 to 1,628 CPU s each.

At ss on the long channel the model's eye is 16.5% above the transistors' (20.5% in the run of b610ac3, before the CTLE bank changed): the first bit after a long run is limited by the second CTLE stage's common mode in the transistors, which the model leaves out (`doc/failures/model-ss-isolated-one.rst`). The err lanes agree with the model's error samples at the stated bit positions better than at any position moved by 2 or 4 bits, at every corner; they agree less where the threshold sits close to the data level, because the err samples of ones are then decided by a few millivolts.

The design review and its runs are in `doc/design_review.rst`, the training logic's ports, registers and steps in `doc/logic.rst`, and each design failure met so far has a short note in `doc/failures/`. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Runs outside CI

Longer sweeps are make targets, run by hand, whose results are recorded here and in the documents named. Every figure below comes from the schematic netlists.

`make crossings` runs each block's shortest bench and the lane at five crossings of process, temperature, supply and passives that the locked corners leave out (`doc/crossings.rst`). The lane carried PRBS on trained codes at every crossing, with the results listed in the following table (run by hand on the cells of this release, before the front-end offset step was added to training).

| Crossing | Process, temp, vdd, rscale, cscale | Channel | Errors in bits | Summer eye (mV) | Model against transistors (%) |
|---|---|---|---|---|---|
| ss_cold | ss, 0 C, 0.665 V, 1.2, 1.1 | long / short | 0 in 520 / 0 in 528 | 157.9 / 213.6 | 59.3 / 5.1 |
| ff_hot_low | ff, 105 C, 0.665 V, 0.8, 0.9 | long | 0 in 520 | 157.6 | 15.8 |
| ss_passives_low | ss, 105 C, 0.665 V, 0.8, 0.9 | long | 0 in 520 | 73.3 | 18.7 |
| ss_review | ss, 105 C, 0.665 V, 0.8, 1.1 | long | 0 in 520 | 77.7 | 19.9 |
| ff_passives_high | ff, 0 C, 0.735 V, 1.2, 1.1 | long / short | 0 in 520 / 0 in 528 | 426.4 / 388.0 | 3.0 / 8.7 |

Three things failed at the crossings. The CTLE's peaking at code 63 fell to 11.42 dB at ss_passives_low, and the capacitor bank was enlarged (12.49 dB there now, 16.26 dB or more at the locked corners). The gain stage's output common mode leaves its 0.50 to 0.53 V window at ss_cold (570 mV, with 1.46 dB of compression) and at ff_hot_low (446 mV), because its common-mode reference is one device's Vgs; this is not fixed. At ss_cold the model's eye on the long channel is 59.3% above the transistors', from the second CTLE stage's common-mode limit after long runs, which the model leaves out; this is not fixed either. Both stand in `signoff/pending`. The stage gains fall with low resistors (60% of the long channel's eye is lost from ss to ss_review), but the eye stays at 73 mV or more, over the 40 mV of the specification's slow-corner row.

`make start-polarity` trains at tt and runs 150 UI of the lane's PRBS window starting on a one and, inverted, on a zero (review R6). On the long channel both gave 0 errors in 133 bits with the pads' mean over the first 127 UI at -1.37 and +1.37 mV; on the short channel 0 errors in 132 bits with -2.29 and +2.29 mV (run by hand).

`make xcc-technique` compares the gain stage with its cascode gates on a fixed bias at the same current and load (`doc/xcc.rst`, run by hand). The cross connection adds 3.5 to 4.3% of gain and 30 to 44% of bandwidth (23.4 against 16.8 GHz at tt, 21.3 against 14.8 GHz at ss), and at equal gain 40 to 53% of bandwidth for 6 to 9% more current. Its loop gain stays at 0.03 to 0.05: at the 120 mV floor on the input devices it cannot exceed about 0.1 at equal gain, and the variants that raised it gave less than 0.05 dB at 6 GHz (`doc/failures/xcc-loop-gain.rst`). `make xcc-sweep` with four mismatch seeds holds hysteresis (0.41 mV at most), Vds1 (126.7 mV at least at ss) and loop gain, but the output common mode leaves its window in 37 of 48 runs (`doc/failures/xcc-cm-mismatch.rst`), so the target exits with a failure.

## Start-up

The termination divider charges the host's two 100 nF coupling capacitors with a time constant near 1.5 ms, so vcm_ref is far from its level soon after power-up. No start-up path is built into rx_term. The host must not start the first training before vcm_ref has settled: `make startup-vcm` runs rx_term from discharged capacitors at each locked corner and prints the time after which vcm_ref stays within 10 mV of its level (from a run by hand of `make startup-vcm` on the committed netlist: 3.87 ms at tt, 4.25 ms at ss and 3.31 ms at ff, to 0.474, 0.450 and 0.498 V). At the crossed corners of `make crossings` it settles by 4.96 ms at the latest (fast devices at 0 C and 0.735 V with high passives, run by hand). The least time from power-up to the first start is therefore 6 ms.

## Set-up

The lane needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Icarus Verilog 13, Python 3.11 with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb), and the sign-off command `signoff`, which is installed on the design machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make lane          # block runs, training and the transistor lane at tt on both channels, eye PNGs
    make model         # block runs, training and model margins at tt on both channels
    make logic         # cocotb cases of the logic against the model, and the Icarus reset test
    make startup-vcm   # vcm_ref start-up from discharged coupling capacitors at tt, ss and ff
    make crossings     # short benches and lanes at the crossed corners (JOBS=2 runs at once)
    make start-polarity  # lane runs starting on a one and on a zero at tt
    make xcc-sweep     # gain stage hysteresis sweep over corners, rscale and mismatch seeds
    make xcc-technique # gain stage against the same stage with fixed cascode gates
    make check         # tests of the measurements, the model, the block runs and the logic

`make signoff` runs `signoff run signoff/lane.toml`, and `.ci/run` runs the whole of CI.
