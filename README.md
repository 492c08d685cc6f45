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

Every figure below comes from the clean-clone CI run of commit 38cd66b (`signoff run signoff/lane.toml`, described at the end of this section), unless its line says otherwise. Lane figures are from the schematic netlists (no layout is drawn on ASAP7), model figures from the bit-by-bit model on that corner's block runs, and the logic's flow figures from its routed layout. The datasheet, `doc/datasheet.rst`, gives every row of the specification at every corner in tables that `doc/tables.py` writes from that run's `values.csv`, both channel modes, the ports, codes and registers, the supported channel loss, the energy of each block, latency and training by step, and the plots. Every model and lane bench makes its own block runs and its own training of the RTL in Icarus against the model, in its own run folder, and prints their CPU (`own_block_runs_cpu_s`) and the training's cycles. Each lane bench runs 590 UI of PRBS15 through pads, channel and the transistor lane on the codes that training found, with the routed logic's load on every lane output (one port buffer, the kit's LVT BUFx2, driving the input stages of the gearbox's DFFHQx4 and DFFLQx4), reads the word from the lane outputs at each word-clock edge with a keep-out window of 60 ps before and 80 ps after it, and then replays the same run in the model. A run of a few hundred bits proves no error rate.

The lane figures at each corner are listed in the following table, as short channel / long channel.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors (schematic) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Bits compared (schematic) | 536 / 528 | 536 / 528 | 536 / 528 | at least 500 |
| Summer eye height (mV, schematic) | 249.1 / 245.6 | 184.1 / 185.8 | 268.2 / 251.0 | at least 40, long at ss |
| Summer eye width (ps, schematic) | 79.0 / 74.0 | 78.5 / 71.5 | 79.0 / 72.5 |  |
| Eye height, model against schematic (%) | 4.1 / 4.4 | 5.2 / 5.2 | 2.8 / 3.3 | at most 20 |
| Eye width, model against schematic (%) | 1.9 / 0.0 | 3.2 / 1.4 | 1.3 / 1.4 | at most 20 |
| err lanes agreeing with the model at trained codes (%) | 98.4 / 100.0 | 100.0 / 97.5 | 92.2 / 93.4 |  |
| Pads' offset from the bits sent (mV, schematic) | 0.11 / 0.58 | 0.10 / 0.50 | 0.12 / 0.64 | at most 5 (bench) |
| Energy per bit (pJ, schematic) | 0.394 / 0.395 | 0.301 / 0.302 | 0.547 / 0.548 | at most 1.2 at tt |
| Latency, pad to word register clock edge (UI) | 24.6 / 24.4 | 25.1 / 25.0 | 24.3 / 24.1 | at most 48 (40 stretch) |
| Capture setup / hold margin, worst (ps) | 349, 305 / 348, 305 | 356, 293 / 356, 294 | 345, 311 / 345, 311 |  |
| Gain stage output common mode, inside its window (mV) | 543.2, 14.7 | 517.4, 12.6 | 570.0, 15.7 | inside 0.50 to 0.53 V at 0.665 V |
| Tap DAC's lowest mirror drain (mV) | 184.1 | 118.6 | 243.3 | at least 100 at ss |
| Own block runs (CPU s) | 53 / 52 | 50 / 51 | 51 / 48 |  |
| CPU of the bench (s) | 309 / 316 | 290 / 284 | 353 / 340 | 1,000 (budget) |
| Trained CTLE, tap and threshold codes | 57, 0, 49 / 54, 0, 50 | 57, 0, 46 / 55, 0, 46 | 57, 0, 48 / 55, 0, 49 |  |

For 120 UI of each lane run the error slicer's threshold code is stepped 16 codes below the trained one, so that every err sample equals the even data bit by a clear margin, and for the next 120 UI to code 63, above the highest one at the summer output, so that every err sample is a zero and differs from the data bit wherever that bit is a one. The model replays those bits at the same codes, and the first 2.5 ns after each threshold step is left out while the threshold DAC settles (`doc/failures/lane-err-threshold-settling.rst`). Err lanes fed from the even data slicer would pass the first section and fail the second. The bench exits non-zero unless the err lanes agree with the model on every sample of both sections at the stated bit position, samples moved by 2 or 4 bits agree less in the first section, and the model decides every sample by at least 20 mV (`doc/failures/lane-err-check.rst`). `tests/test_lane.py` runs the same check on err lanes that carry the even data samples, and it fails. The data slicers do not read the threshold, and the counted bits stay error-free. The figures of both sections are listed in the following table.

| Corner, channel | Codes below / above (trained) | At the stated position, below / above (%) | Below, moved -4 / -2 / +2 / +4 bits (%) | Smallest model margin, below / above (mV) | Data ones above | At the trained code (%) |
|---|---|---|---|---|---|---|
| tt, short | 33 / 63 (49) | 100.0 of 45 / 100.0 of 45 | 44.4 / 40.0 / 42.2 / 42.2 | 128.4 / 108.4 | 28 | 98.4 of 127 |
| tt, long | 34 / 63 (50) | 100.0 of 45 / 100.0 of 45 | 42.2 / 42.2 / 42.2 / 42.2 | 134.4 / 87.7 | 28 | 100.0 of 122 |
| ss, short | 32 / 63 (46) | 100.0 of 45 / 100.0 of 45 | 44.4 / 40.0 / 42.2 / 42.2 | 97.4 / 127.7 | 28 | 100.0 of 127 |
| ss, long | 32 / 63 (46) | 100.0 of 45 / 100.0 of 45 | 42.2 / 42.2 / 42.2 / 42.2 | 105.8 / 117.3 | 28 | 97.5 of 122 |
| ff, short | 32 / 63 (48) | 100.0 of 45 / 100.0 of 45 | 44.4 / 40.0 / 42.2 / 42.2 | 144.2 / 129.8 | 28 | 92.2 of 128 |
| ff, long | 33 / 63 (49) | 100.0 of 45 / 100.0 of 45 | 42.2 / 42.2 / 42.2 / 42.2 | 143.3 / 95.2 | 27 | 93.4 of 122 |

The model benches train the RTL against the model at each corner and estimate the margins from a statistical eye with 1.5 mV rms noise at the summer output and 300 fs rms jitter, at 1e-12 (Q = 7.03 a side), before residual offset. Beside each vertical margin the bench prints it with the largest offset after trim that the specification allows (12 mV), which moves the threshold off the eye's centre and takes twice its size from the opening. Each bench also checks the threshold's range. The trained data level plus a front-end offset of 12 mV at the summer input (above the offset bench's worst seed, 9.87 mV at tt and 10.98 mV at ff, but not a worst case of the front end, whose spread the device shares put at about 8.2 mV rms at tt, as the section on the offset bench below gives), taken through the corner's summer gain, must stay within 80% of the threshold's top, because the threshold scan runs before the front-end step removes that offset (review T4 and X4), and the bench fails above 80%. The threshold pair of the StrongARM went from nfin 16 to nfin 18 to hold it, which put the long channel at tt at 75.3% in place of 83.6% (`doc/failures/threshold-top-frontend-offset.rst`); with the summer's resized tap path and the gain stage at 0.775 of vdd it reads 65.5% at most. The figures are listed in the following table, as short channel / long channel.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Training time from reset (µs) | 25.79 / 25.79 | 25.79 / 25.79 | 25.79 / 25.79 | at most 50 |
| Vertical margin at 12 GBd (mV) | 248 / 240 | 182 / 191 | 261 / 225 | at least 15 at ss |
| Vertical margin at 12 GBd with 12 mV of residual offset (mV) | 224 / 216 | 158 / 167 | 237 / 201 |  |
| Horizontal margin at 12 GBd (UI) | 0.93 / 0.85 | 0.93 / 0.83 | 0.93 / 0.84 | at least 0.2 at ss |
| ISI-only eye at 12 GBd (mV) | 263 / 248 | 199 / 202 | 274 / 232 |  |
| Vertical margin at 14 GBd (mV) | 246 / 234 | 181 / 176 | 258 / 218 | stretch, 15 at ss |
| Vertical margin at 14 GBd with 12 mV of residual offset (mV) | 222 / 210 | 157 / 152 | 234 / 194 |  |
| Horizontal margin at 14 GBd (UI) | 0.92 / 0.81 | 0.91 / 0.79 | 0.91 / 0.80 | stretch, 0.2 at ss |
| Front-end offset of 12 mV at the summer input, at the slicers (mV) | 16.6 / 16.6 | 13.6 / 13.6 | 18.0 / 18.0 |  |
| Data level with that offset, share of the threshold's top (%) | 60.6 / 65.5 | 49.4 / 53.7 | 57.4 / 62.8 | at most 80 (bench fails over) |
| Trained CTLE code | 57 / 54 | 57 / 55 | 57 / 55 |  |
| Own block runs (CPU s) | 50 / 46 | 47 / 44 | 47 / 47 |  |
| CPU of the bench (s) | 66 / 61 | 61 / 60 | 62 / 64 | at most 200 (budget) |

The logic bench (`tb/logic_bench.py`, cocotb in Icarus against the model on stated synthetic block figures, no corner) ran 18 cases with 0 failures, and the Icarus reset test found 0 unknown output bits. Training took 25.79 µs in every model bench, counted from reset release with the host's write: 552 cycles of offset trim, 14,282 of CTLE search, 2,000 of final LMS and 2,500 of the front-end offset step. The trim's result check counts the search's result F at F - 1 and at F + 2, and needs at most 256 + 64 ones of 512 at F - 1, at least 256 - 64 at F + 2 and a spread of at least 128, so that a balance moved by the partner slicer's decisions still passes while a DAC that does not respond fails. The logic bench carries that partner coupling in the model at 0.4 and 1 mV (6 seeds each, no flag), a stuck DAC and a stuck DAC balanced at its code (both offset_fail), and a start under override with tap 4 and threshold 36 on live data, which trims at tap 0 and threshold 32 and loads the host's codes when the trim ends (no flag, trim residuals within one trim step). The front-end step runs the threshold on the zeros' level as well as the ones', takes the mean of the two as the front end's offset, which the trim cannot see, and subtracts it from the three trim codes. In the logic bench it left a planted front-end offset of +8 mV (short channel) and -12 mV (long channel) at 1.0 mV or less at the data slicers. The trained tap is 0 at every corner but the short channel at ss (code 1), because the search picks the CTLE code with the largest eye, which leaves a first post-cursor at or below zero. `doc/logic.rst` gives every case.

The eye plots `doc/eye_short.png` and `doc/eye_long.png` come from `make lane` at tt on trained codes (short 57, long 54), run by hand on the sources of 38cd66b, with the same figures at tt as that CI run (0 errors, summer eye 249.1 and 245.6 mV). The clock buffers and dividers take under 2% of the energy and the retiming and demultiplexer under 1%, because they switch small loads (the datasheet, section 9).

The front-end decks give the figures in the following table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Return loss, worst to 6 GHz (dB) | 14.33 | 12.24 | 14.47 | at least 8 |
| CTLE peaking, code 0 (dB) | 0.53 | 0.71 | 0.32 | at most 2 |
| CTLE peaking, code 63 (dB) | 17.84 | 16.86 | 16.26 | at least 12 |

The `dfe_loop` bench drives both first-tap loops (even slicer into the odd summer and odd into even) with the deciding slicer at 20 mV, tap code 63, and ck180 moved 4 ps early and late against ck0. Its source levels come from a DC transfer and are then corrected by a first transient, so that the deciding slicer sees 18.7 to 19.5 mV at its edge (`doc/failures/dfe-loop-drive-shortfall.rst`). The timing margin is the time from the tap's settling to 95% to the receiving slicer's clock edge. Its figures (50 to 70 CPU s a run) are listed in the following table (schematic), at the nominal wire load / with every wire load doubled. `doc/dfe_loop.rst` gives the bench and how each figure moves.

| Figure (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| First-tap timing margin, worst (ps) | 45.6 / 43.2 | 31.7 / 27.1 | 53.4 / 51.7 | at least 0 |
| Loop time, clock edge to tap settled to 95% (ps) | 33.8 / 36.2 | 47.7 / 52.3 | 26.0 / 27.7 |  |
| Slicer clock to SR latch output at 20 mV (ps) | 27.7 / 29.9 | 38.0 / 41.4 | 21.3 / 22.8 |  |
| Tap step, 10% to 95% (ps) | 8.8 / 9.4 | 13.7 / 15.2 | 7.2 / 7.5 |  |
| Summer eye in the bench (mV) | 28.8 / 27.9 | 37.0 / 37.1 | 31.1 / 30.5 | stretch, printed |
| Tap DAC's lowest mirror drain at code 63 (mV) | 182.5 | 116.9 | 242.1 | at least 100 at ss (review X6) |

The `offset` bench gives every device of the lane a threshold offset of sigma 20 mV/√nfin over 16 fixed seeds. For each seed it runs one ngspice transient of the three slicers with their summers, DACs, clock buffer and latch loads: the balance of each slicer at mid-scale by bisection, the trim search that the logic performs with the code bits stepped inside the run (one decision counted a step after 4 to 13 skipped while the trim DAC settles, then F - 1 and F + 2 counted after 9 and 11 and F loaded, judged by the logic's rule), and the balance at the trimmed code by a bisection that reaches at least 18 mV at the slicer input. From the same draws it reads the front end's offset at the summer input. The error slicer's hysteresis and the front end's device shares, which no row reads, run with `--memory` and `--sensitivity`. Its figures are listed in the following table (`doc/offset.rst` gives the method and its accuracy).

| Figure (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Slicer offset after trim, worst (mV) | 2.40 | 3.95 | 3.24 | at most 12 |
| Slicer offset after trim, rms (mV) | 1.20 | 1.59 | 1.42 |  |
| Slicer offset before trim, worst (mV) | 50.7 | 49.5 | 48.3 | stretch, printed |
| Reach of the trimmed bisection at the slicer input (mV) | 21.0 | 18.4 | 22.5 | at least 18 |
| Slicer searches failing the result check (of 48) | 0 | 0 | 0 |  |
| Front end's offset at the summer input, rms / worst of the 16 seeds (mV) | 5.20 / 9.87 | 4.21 / 7.86 | 5.90 / 10.98 | 3 mV rms planned |
| CPU of the bench (s) | 555 | 542 | 553 | 200 (budget, missed) |

No search fails its result check at any corner, where the check of one neighbour within 32 of 512 samples failed one slicer of 48 at ff: the bracket of F - 1 and F + 2 absorbs the balance shift that the slicer sharing a summer output causes (`doc/failures/trim-check-partner-coupling.rst`). Each trim DAC now draws under 30 µA (section on energy below) and settles into its slicer with a time constant of 2.3 clock periods at tt and 3.0 at ss, so the bench skips more decisions after each move, and the dummy slicer's trim pair is held off so that the odd DAC carries one slicer as the others do (`doc/failures/trim-dac-current.rst`, `doc/failures/odd-dac-dummy-load.rst`). The error slicers' hysteresis read 0.39 mV on the 30 µA DAC against 0.38 mV on the old one in runs with `--memory` at tt (run by hand, `doc/offset.rst`), so the threshold DAC needs no lower impedance. The untrimmed offsets rose from about 41 to 50 mV, worst at the error slicers; the summer's tap path, its input common mode and the trim DACs changed together, and the cause was not isolated. The summer's gain fell with its resized tap path (0.98 at ss against 1.09 before, at the lowest seed), and the trimmed bisection reaches 18.4 mV at ss against its 18 mV floor. The bench stays over its 200 CPU s. One seed's transient runs 101 clock periods at about 0.3 CPU s a period, of which the settling after each trim move takes 62 and the untrimmed bisection, which cannot be read from the search's own path to better than about 8 mV, 11 (`doc/failures/offset-bench-cpu.rst`); resting the bench clocks while the DACs settle took only 19 to 23% off and moved a final code at ss, so it was not kept (`doc/failures/offset-clock-rest.rst`). The front end misses its planned 3 mV rms, mostly through the split tails of the second CTLE stage, which sizing cannot cure at 20 nm. These 16 seeds read below the spread that the device shares give (about 8.2 mV rms at tt, the root-sum-square of the single-device shares from the earlier runs by hand of the offset bench on the schematic netlists of commit b6298a0, offset document sections 4.2 and 5), so their worst is no bound on the front end's offset. The training step above measures it on live data and removes it from the trims (`doc/failures/offset-frontend-budget.rst`).

The `flow` bench (`flow/run.py`) takes the logic through the kit's stock OpenROAD flow for asap7: synthesis on the slow Liberty with LVT cells, placement at 20% utilisation, clock tree, repair at the slow and fast corners together with a 5% derate on both, and routing. The routed database is then timed at each corner in an OpenROAD process of its own, with the parasitics that the flow extracted, and the bench fails when any driver with a load has no parasitics (`doc/failures/flow-unannotated-nets.rst`). Its figures are listed in the following table (routed layout, `doc/flow_routed.png`).

| Figure (routed layout) | Value | Limit |
|---|---|---|
| Detailed-routing violations | 0 | 0 |
| Antenna violations | 0 | 0 |
| Setup slack, slow / fast (ns) | 0.069 / 0.382 | at least 0 |
| Hold slack, slow / fast (ns) | 0.045 / 0.023 | at least 0 |
| Cells, core area | 5,200, 2,934 µm² |  |
| CPU of the bench (s) | 978 | 600 (budget, missed) |

The detailed router takes 73% of the flow's CPU in two passes over every net, and a denser floorplan made it slower (1,146 CPU s at 40% in a run by hand), so the bench stays over its budget (`doc/failures/flow-router-cpu.rst`, `doc/failures/flow-stage-cpu.rst`).

Four planted faults stand in `signoff/lane.toml`, each a patch in `tests/faults/` that signoff applies to a copy of the project, and each must turn a passing row into a failing one: the CTLE's degeneration switches on the wrong code polarity (ctle_peaking_high), a training start that keeps the tap and threshold (logic_failures, through the restart and override_live cases), the error slicer's threshold pair crossed a second time inside the StrongARM cell, so that training ends with ctle_fail and the model's margin at ss on the long channel falls to -41.5 mV (margin_long_mv; `benches/model_bench.py` on a patched copy, run by hand), and the flow's hold margin left at -200 ps, which leaves hold misses in the routed logic (flow_hold_fast, -0.073 ns in a run by hand). `tests/test_faults.py` checks that each still applies to the sources (`doc/failures/fault-patch-stale.rst`).

The clean-clone CI run of commit 38cd66b (`.ci/run` under `/usr/bin/time` with an empty HOME and a copy of shared/ beside the clone, on a quiet machine of 8 cores) took 28 min 29 s of wall time and 6,543 CPU s (6,329 s user and 214 s system), within the 8,000 that CI allows, and ended SIGNOFF OPEN: the 37 rows of the lane as built met, the 18 rows of the recovered-clock mode open in `signoff/pending` because their benches (cdr and duty) do not exist yet, all four planted faults caught and the lock 2 of 2. Of its CPU, the six lane benches took 1,892 s, each with its own block runs (48 to 53 s) and training, the six model benches 375 s with theirs, the offset bench 1,650 s, the flow bench 978 s, the dfe_loop bench 341 s and the logic bench 79 s. The faults took 529 s of wall time at the end, most of it a second whole flow (887 CPU s) for the planted hold margin, then the model bench on the long channel at ss (68 s) and the logic bench (78 s). Against the run of 6e8a75a (5,953 CPU s) the offset bench takes about 750 CPU s more, because the trim DACs now draw under 30 µA and settle into their slicers with 2.3 to 3.0 clock periods, so a seed's transient runs 101 periods in place of 54, and the lane benches about as much as before (1,892 against 1,932 s). A clean-clone run of bf039a6 before it took 28 min 6 s and 6,307 CPU s and ended SIGNOFF FAIL, because the front end's droop run stopped at ff on the short channel in the lane and model benches' own block runs (`doc/failures/droop-tap-sources.rst`); every other row was met and the faults caught. Of the earlier runs, 6e8a75a, 21b159b and 4cecd5f took 5,953, 7,219 and 6,230 CPU s for the same work on the same sources, so CPU seconds on this machine vary by about a fifth from run to run. The plan asks for 5,500 CPU s or less before the recovered-clock mode (about 2,180 CPU s more), and this run is 1,043 CPU s over it. This stands in `signoff/pending` (ci-cpu). A last clean-clone run, of 0cd3f6d (documents, tests, plots and a refactor of the block runs that leaves their decks the same, byte for byte), ended SIGNOFF OPEN with the same values in every row, faults 4 of 4 and the lock 2 of 2, in 29 min 9 s and 6,738 CPU s (6,520 user, 218 system). A clean-clone run of 217c1fb (the gain stage's start-up deck fed through the CTLE's load, and a comment) ended the same way with the same values in every row, faults 4 of 4 and the lock 2 of 2, in 27 min 12 s and 6,228 CPU s (6,024 user, 204 system). The last clean-clone run, of ebb6324 (the offset figures named as the offset bench's seeds, in this README only), ended SIGNOFF OPEN with rc 0, the same values in every row (the datasheet's row tables written again from its `values.csv` match those of 38cd66b in every row), faults 4 of 4 and the lock 2 of 2, but took 1 h 3 min 43 s and 14,402 CPU s (14,108 user, 294 system), over the 8,000 that CI allows, on a quiet machine of 8 cores (Intel Xeon Processor @ 2.00GHz) that ran every bench 1.9 to 2.3 times longer than the machine of 38cd66b's run: the six lane benches took 4,067 CPU s, the offset bench 3,837, the flow bench 2,049, the six model benches 806, the dfe_loop bench 642 and the logic bench 172, and the faults 1,309 s of wall time. The model bench on the long channel at tt, run again by hand alone on the same quiet machine after CI, took 129.9 CPU s, about twice its share of the earlier run's 375 s for six. The work is the same, so the difference is the machine's speed; on a machine of 2 cores at this speed CI would run for about two hours. The last clean-clone run, of a880db2 (the README's sources of the device shares named), ended the same way with a `values.csv` identical to that of ebb6324, faults 4 of 4 and the lock 2 of 2, in 58 min 5 s and 13,229 CPU s (12,946 user, 283 system) on the same machine, each bench 1.7 to 2.4 times its CPU at 38cd66b (lane benches 3,824, offset bench 3,370, flow bench 2,318, model benches 746, dfe_loop bench 582, logic bench 191). Both runs stand in `signoff/pending` (ci-cpu); the commit after the last records it in the documents only.

The release check, `signoff run signoff/lane.toml --release`, was not run on this revision, because it passes only with nothing open and the recovered-clock rows are.

## Runs outside CI

Longer sweeps are make targets, run by hand, whose results are recorded here and in the documents named. Every figure below comes from the schematic netlists.

`make crossings` runs each block's shortest bench and the lane at five crossings of process, temperature, supply and passives that the locked corners leave out (`doc/crossings.rst`). On the repaired cells (commit b041961, `make crossings JOBS=3`, 2,984 CPU s) every figure met its row, and the lane carried PRBS on trained codes at every crossing, with the results listed in the following table. The dummy slicer's trim pair was turned off after this run.

| Crossing | Process, temp, vdd, rscale, cscale | Channel | Errors in bits | Summer eye (mV) | Model against transistors (%) | Gain stage output CM (mV), inside its window |
|---|---|---|---|---|---|---|
| ss_cold | ss, 0 C, 0.665 V, 1.2, 1.1 | long / short | 0 in 528 / 0 in 536 | 183.4 / 244.9 | 11.3 / 4.3 | 516.1, 13.9 |
| ff_hot_low | ff, 105 C, 0.665 V, 0.8, 0.9 | long | 0 in 528 | 115.6 | 12.5 | 517.5, 12.5 |
| ss_passives_low | ss, 105 C, 0.665 V, 0.8, 0.9 | long | 0 in 528 | 70.8 | 8.8 | 518.0, 12.0 |
| ss_review | ss, 105 C, 0.665 V, 0.8, 1.1 | long | 0 in 528 | 85.7 | 7.1 | 518.0, 12.0 |
| ff_passives_high | ff, 0 C, 0.735 V, 1.2, 1.1 | long / short | 0 in 528 / 0 in 536 | 300.1 / 313.4 | 1.7 / 11.6 | 569.9, 15.8 |

A first run on the same cells stopped at ff_passives_high. The gain stage's slow loop sensed its outputs through 4.4 Mohm, against which the 100 Mohm node shunt of every transient deck lifted the output common mode by 12 to 15 mV, and the error slicer's balance at threshold code 0 lay beyond the block runs' -0.3 V search end (`doc/failures/xcc-sense-shunt.rst`). Earlier runs on older cells found the CTLE's peaking short at ss_passives_low (capacitor bank enlarged), the gain stage's output common mode out of its window at ss_cold and ff_hot_low (its reference is now a supply fraction), and the model's eye 59.3% high at ss_cold (the model now carries the second CTLE stage's common-mode droop); `doc/crossings.rst` keeps their tables. The stage gains fall with low resistors, but the summer eye stays at 70 mV or more, over the 40 mV of the specification's slow-corner row.

`make loss-sweep` trains the RTL against the model over channels from 2 to 40 dB at 6 GHz in both modes at tt and ss, on ladders fitted with the long route's loss terms scaled and its delay kept, and on the long route twice in series (31.95 dB, 2 ns; model, run by hand on the sources of a22bf84, `doc/loss_sweep.png`). Every point ended training done. The margins meet 15 mV and 0.2 UI up to 30 dB in the short mode and up to 26 dB in the long mode, at tt and ss alike. Beyond that, training first ends with no flag on margins below the specification's or an eye closed at 1e-12 (the short mode at 32 and 34 dB, the long mode at 28 and 30 dB), and then with ctle_fail (from 36 dB in the short mode and 32 dB in the long mode). The long route twice ends with ctle_fail in the long mode and with no flag on a closed eye in the short mode. A training with no flag therefore does not prove margin on such a channel, because the CTLE check counts at about 1e-3 (`doc/failures/loss-sweep-sampling-phase.rst`, datasheet section 8). `make margin-scan` gives the margin and bathtub against sampling phase at ss (`doc/margin_scan.png`, 0.91 and 0.81 UI wide at 15 mV on the short and long channels), and `make training-trace` the codes of one training at tt (`doc/training_trace.png`, run by hand on the sources of 38cd66b). The datasheet, sections 7, 8 and 14, gives their tables.

`make start-polarity` trains at tt and runs 150 UI of the lane's PRBS window starting on a one and, inverted, on a zero (review R6). On the long channel both gave 0 errors in 133 bits with the pads' offset from the bits sent at -1.87 and +1.87 mV; on the short channel 0 errors in 132 bits with -0.20 and +0.20 mV (run by hand at b680803, schematic). The offset is the constant of a fit of the pads to the bits sent, because the window's mean (11.8 and 14.0 mV) follows its unbalanced ones and zeros (`doc/failures/lane-pad-window.rst`).

`make xcc-technique` compares the gain stage with its cascode gates on a fixed bias at the same current and load (`doc/xcc.rst`, run by hand on an earlier cell). The cross connection adds 3.5 to 4.3% of gain and 30 to 44% of bandwidth (23.4 against 16.8 GHz at tt, 21.3 against 14.8 GHz at ss), and at equal gain 40 to 53% of bandwidth for 6 to 9% more current. Its loop gain stays at 0.03 to 0.05 (`doc/failures/xcc-loop-gain.rst`).

The gain stage's output common mode is held by a fast loop against the Vgs of its bias diode and a slow loop that trims it against 0.775 of vdd, a resistor ratio (comparator 644 fins, trim device 96 fins, integrator 2.7 pF). The plan's window of 0.50 to 0.53 V is stated at 0.665 V, and at 0.7 and 0.735 V the sweep reads it as the same fraction of the supply, where the summers' tails keep 100 mV and their input pairs stay in saturation (both printed and checked at every point). `make xcc-sweep JOBS=3` (60 runs over tt, ss and ff, rscale 0.8 and 1.2, input common modes of 0.34 and 0.38 V, no mismatch and seeds 1 to 4; 3,654 CPU s, run by hand at b041961) met every limit, with the output common mode at 543.1 to 545.5 mV at tt, 517.5 to 520.4 mV at ss and 569.9 to 572.2 mV at ff, 9.6 mV or more inside its window (ss, seed 2), hysteresis 0.75 mV at most, Vds1 at 150 mV 136.0 mV or more, compression 0.47 dB at most and bandwidth 18.0 GHz or more. `make xcc-startup` starts the stage from a discharged integrator and settled within 2 mV by 1.67 µs at ss and 1.54 µs at ff, inputs through the CTLE's 395 ohm load (run by hand on the final cells). The earlier reference, a weighted difference of a pmos stack and an nmos diode, held 51,968 fins and a 30 pF integrator (`doc/failures/crossing-xcc-output-cm.rst`, `doc/xcc.rst` section 5).

## Start-up

The termination divider charges the host's two 100 nF coupling capacitors with a time constant near 1.5 ms, so vcm_ref is far from its level soon after power-up. No start-up path is built into rx_term. The host must not start the first training before vcm_ref has settled: `make startup-vcm` runs rx_term from discharged capacitors at each locked corner and prints the time after which vcm_ref stays within 10 mV of its level (from a run by hand of `make startup-vcm` on the committed netlist: 3.87 ms at tt, 4.25 ms at ss and 3.31 ms at ff, to 0.474, 0.450 and 0.498 V). At the crossed corners of `make crossings` it settles by 4.96 ms at the latest (fast devices at 0 C and 0.735 V with high passives, run by hand). The least time from power-up to the first start is therefore 6 ms.

## Set-up

On a new machine two commands do the whole set-up and the main work:

    make lane          # block runs, training and the transistor lane at tt on both channels, eye PNGs
    make check         # tests of the measurements, the model, the block runs and the logic

Each first installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb) into the Python that runs it when one is missing, and netlists the leaf cells with xschem. In a fresh clone of a14826f, in a new virtual environment with nothing installed and an empty HOME, `make lane` installed the packages, trained and ran both lanes at tt with 0 errors in 536 and 528 bits, and `make check` then passed 619 tests. The lane also needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Icarus Verilog 13, Python 3.11, the stock OpenROAD-flow-scripts flow with its asap7 platform at `$FLOW_HOME` (OpenROAD, Yosys with read_slang, KLayout), and the sign-off command `signoff`, which is installed on the design machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The bit-by-bit model is the package `model/bitmodel`, and it imports nothing from the benches. The bench scripts, the block runs that give the model its figures (`benches/characterise.py`) and the SPICE decks are in `benches/`, the RTL's cocotb harness and training in `tb/`. Every model and lane bench makes its own block runs and its own training of the RTL against the model in its run folder, from the header and cells that it is given. The other targets are:

    make model         # block runs, training and model margins at tt on both channels
    make logic         # cocotb cases of the logic against the model, and the Icarus reset test
    make flow          # the logic through the stock OpenROAD flow for asap7, slack and violations, routed plot
    make startup-vcm   # vcm_ref start-up from discharged coupling capacitors at tt, ss and ff
    make crossings     # short benches and lanes at the crossed corners (JOBS=2 runs at once)
    make start-polarity  # lane runs starting on a one and on a zero at tt
    make offset        # slicer and front-end offsets over 16 mismatch seeds at tt, ss and ff
    make xcc-sweep     # gain stage hysteresis sweep over corners, rscale and mismatch seeds (JOBS at once)
    make xcc-startup   # gain stage's slow loop from a discharged integrator at ss and ff
    make xcc-technique # gain stage against the same stage with fixed cascode gates
    make margin-scan   # model margin and bathtub against sampling phase at ss, both modes
    make training-trace  # codes of one RTL training against the model at tt, long channel
    make loss-sweep    # training and model margins against channel loss at tt and ss

`make signoff` runs `signoff run signoff/lane.toml`, and `.ci/run` runs the whole of CI.
