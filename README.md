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

Every figure below comes from the clean-clone CI run of commit 5aa18c7 (`signoff run signoff/lane.toml`, described at the end of this section), unless its line says otherwise. Lane figures are from the schematic netlists (no layout is drawn on ASAP7), model figures from the bit-by-bit model on that corner's block runs, and the logic's flow figures from its routed layout. The datasheet, `doc/datasheet.rst`, gives every row of the specification at every corner with its source, both channel modes, the ports, codes and registers, the supported channel loss, the energy of each block, latency and training by step, and the plots. Every model and lane bench makes its own block runs and its own training of the RTL in Icarus against the model, in its own run folder, and prints their CPU (`own_block_runs_cpu_s`) and the training's cycles. Each lane bench runs 590 UI of PRBS15 through pads, channel and the transistor lane on the codes that training found, with the port buffers and gearbox flip-flops of the routed logic (the kit's LVT BUFx2 whole and the input stages of its DFFHQx4 and DFFLQx4) as the load, with one buffer for each of the two flops that a lane output drives where the routed logic shares one (`signoff/pending`), reads the word from the lane outputs at each word-clock edge with a keep-out window of 60 ps before and 80 ps after it, and then replays the same run in the model. A run of a few hundred bits proves no error rate.

The lane figures at each corner are listed in the following table, as short channel / long channel.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors (schematic) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Bits compared (schematic) | 536 / 528 | 536 / 528 | 536 / 528 | at least 500 |
| Summer eye height (mV, schematic) | 274.2 / 300.5 | 195.2 / 197.6 | 306.6 / 260.4 | at least 40, long at ss |
| Summer eye width (ps, schematic) | 79.0 / 73.5 | 78.5 / 70.5 | 79.0 / 69.5 |  |
| Eye height, model against schematic (%) | 5.3 / 2.9 | 6.9 / 6.4 | 3.9 / 2.1 | at most 20 |
| Eye width, model against schematic (%) | 1.9 / 0.0 | 3.2 / 0.7 | 1.3 / 2.2 | at most 20 |
| err lanes agreeing with the model at trained codes (%) | 95.5 / 97.9 | 100.0 / 84.5 | 86.5 / 93.3 |  |
| Pads' offset from the bits sent (mV, schematic) | 0.11 / 0.58 | 0.10 / 0.50 | 0.12 / 0.64 | at most 5 (bench) |
| Energy per bit (pJ, schematic) | 0.437 / 0.437 | 0.328 / 0.329 | 0.614 / 0.614 | at most 1.2 at tt |
| Latency, pad to word register clock edge (UI) | 24.6 / 24.4 | 25.1 / 25.0 | 24.3 / 24.1 | at most 48 (40 stretch) |
| Capture setup / hold margin, worst (ps) | 346, 307 / 346, 307 | 353, 296 / 353, 297 | 343, 313 / 343, 313 | |
| Own block runs (CPU s) | 60 / 65 | 57 / 62 | 57 / 54 |  |
| CPU of the bench (s) | 380 / 374 | 332 / 328 | 402 / 441 | 1,000 (budget) |
| Trained CTLE, tap and threshold codes | 57, 0, 54 / 55, 0, 56 | 57, 0, 49 / 55, 0, 51 | 57, 0, 53 / 54, 0, 54 | |

For 120 UI of each lane run the error slicer's threshold code is stepped 16 codes below the trained one, so that every err sample is decided by a clear margin, and the model replays those bits at the same code (review V3). The data slicers do not read the threshold, and the counted bits stay error-free. The err lanes' agreement with the model on those samples, at the stated bit position and moved by 4 and 2 bits either way, is listed in the following table, with the smallest margin by which the model decided them and the agreement at the trained code over the rest of the run.

| Corner, channel | Code (trained) | At the stated position (%) | Moved -4 / -2 / +2 / +4 bits (%) | Smallest margin (mV) | At the trained code (%) |
|---|---|---|---|---|---|
| tt, short | 38 (54) | 100.0 of 57 | 40.4 / 40.4 / 40.4 / 40.4 | 103.2 | 95.5 of 199 |
| tt, long | 40 (56) | 100.0 of 57 | 42.1 / 38.6 / 40.4 / 40.4 | 110.9 | 97.9 of 194 |
| ss, short | 33 (49) | 100.0 of 57 | 40.4 / 40.4 / 40.4 / 40.4 | 99.8 | 100.0 of 199 |
| ss, long | 35 (51) | 100.0 of 57 | 42.1 / 38.6 / 40.4 / 40.4 | 100.6 | 84.5 of 194 |
| ff, short | 37 (53) | 100.0 of 57 | 40.4 / 40.4 / 40.4 / 40.4 | 127.1 | 86.5 of 200 |
| ff, long | 38 (54) | 100.0 of 57 | 42.1 / 40.4 / 40.4 / 42.1 | 115.8 | 93.3 of 194 |

The model benches train the RTL against the model at each corner and estimate the margins from a statistical eye with 1.5 mV rms noise at the summer output and 300 fs rms jitter, at 1e-12 (Q = 7.03 a side), before residual offset. Beside each vertical margin the bench prints it with the largest offset after trim that the specification allows (12 mV), which moves the threshold off the eye's centre and takes twice its size from the opening. Their figures are listed in the following table, as short channel / long channel.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Training time from reset (µs) | 25.67 / 25.67 | 25.67 / 25.67 | 25.67 / 25.67 | at most 50 |
| Vertical margin at 12 GBd (mV) | 279 / 290 | 198 / 207 | 304 / 237 | at least 15 at ss |
| Vertical margin at 12 GBd with 12 mV of residual offset (mV) | 255 / 266 | 174 / 183 | 280 / 213 |  |
| Horizontal margin at 12 GBd (UI) | 0.93 / 0.85 | 0.93 / 0.83 | 0.93 / 0.81 | at least 0.2 at ss |
| ISI-only eye at 12 GBd (mV) | 293 / 299 | 215 / 218 | 317 / 243 |  |
| Vertical margin at 14 GBd (mV) | 276 / 280 | 197 / 191 | 300 / 223 | stretch, 15 at ss |
| Vertical margin at 14 GBd with 12 mV of residual offset (mV) | 252 / 256 | 173 / 167 | 276 / 199 |  |
| Horizontal margin at 14 GBd (UI) | 0.92 / 0.82 | 0.91 / 0.79 | 0.91 / 0.79 | stretch, 0.2 at ss |
| Data level with 8 mV of offset, share of the threshold's top (%) | 71.5 / 79.7 | 56.6 / 62.1 | 70.9 / 74.7 | at most 80 (review T4) |
| Trained CTLE code | 57 / 55 | 57 / 55 | 57 / 54 |  |
| Own block runs (CPU s) | 57 / 53 | 56 / 49 | 53 / 49 |  |
| CPU of the bench (s) | 71 / 68 | 71 / 64 | 68 / 64 | at most 200 (budget) |

The logic bench (`tb/logic_bench.py`, cocotb in Icarus against the model on stated synthetic block figures, no corner) ran 13 cases with 0 failures, and the Icarus reset test found 0 unknown output bits. Training took 25.67 µs in every model bench, counted from reset release with the host's write: 483 cycles of offset trim, 14,267 of CTLE search, 2,000 of final LMS and 2,500 of the front-end offset step. That last step runs the threshold on the zeros' level as well as the ones', takes the mean of the two as the front end's offset, which the trim cannot see, and subtracts it from the three trim codes. In the logic bench it left a planted front-end offset of +8 mV (short channel) and -12 mV (long channel) at 1.0 mV or less at the data slicers. The trained tap is 0 at every corner, because the search picks the CTLE code with the largest eye, which leaves a first post-cursor at or below zero.

The eye plots `doc/eye_short.png` and `doc/eye_long.png` come from `make lane` at tt on trained codes (short 57, long 55), run by hand at commit a128a8e with the same figures as the CI run then. The clock buffers and dividers take under 2% of the energy and the retiming and demultiplexer under 1%, because they switch small loads (the datasheet, section 9).

The front-end decks give the figures in the following table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Return loss, worst to 6 GHz (dB) | 14.33 | 12.24 | 14.47 | at least 8 |
| CTLE peaking, code 0 (dB) | 0.53 | 0.71 | 0.32 | at most 2 |
| CTLE peaking, code 63 (dB) | 17.84 | 16.86 | 16.26 | at least 12 |

The `dfe_loop` bench drives both first-tap loops (even slicer into the odd summer and odd into even) with the deciding slicer at 20 mV, tap code 63, and ck180 moved 4 ps early and late against ck0. Its source levels come from a DC transfer and are then corrected by a first transient, so that the deciding slicer sees 18.7 to 19.5 mV at its edge (`doc/failures/dfe-loop-drive-shortfall.rst`). The timing margin is the time from the tap's settling to 95% to the receiving slicer's clock edge. Its figures (73 to 99 CPU s a run) are listed in the following table (schematic), at the nominal wire load / with every wire load doubled. `doc/dfe_loop.rst` gives the bench and how each figure moves.

| Figure (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| First-tap timing margin, worst (ps) | 45.3 / 42.4 | 30.7 / 26.1 | 53.3 / 51.7 | at least 0 |
| Loop time, clock edge to tap settled to 95% (ps) | 34.1 / 37.0 | 49.4 / 53.8 | 26.1 / 27.8 |  |
| Slicer clock to SR latch output at 20 mV (ps) | 27.1 / 29.2 | 37.1 / 40.5 | 20.7 / 22.2 |  |
| Tap step, 10% to 95% (ps) | 10.2 / 11.0 | 16.5 / 17.9 | 8.1 / 8.5 |  |
| Summer eye in the bench (mV) | 34.1 / 33.6 | 38.6 / 38.8 | 33.9 / 33.4 | stretch, printed |

The `offset` bench gives every device of the lane a threshold offset of sigma 20 mV/√nfin over 16 fixed seeds. For each seed it runs one ngspice transient of the three slicers with their summers, DACs, clock buffer and latch loads: the balance of each slicer at mid-scale by bisection, the trim search that the logic performs with the code bits stepped inside the run (three decisions skipped after each code move and four counted a step, judged by the logic's rules), the balance at the trimmed code, and the error slicer's balance after a one and after a zero at that code. From the same draws it reads the front end's offset at the summer input. Its figures are listed in the following table (`doc/offset.rst` gives the method and its accuracy).

| Figure (schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Slicer offset after trim, worst (mV) | 2.03 | 2.90 | 2.78 | at most 12 |
| Slicer offset after trim, rms (mV) | 1.27 | 1.16 | 1.28 |  |
| Slicer offset before trim, worst (mV) | 40.6 | 40.6 | 40.8 | stretch, printed |
| Slicer searches failing the result check (of 48) | 0 | 0 | 1 |  |
| Error slicer hysteresis at the trimmed code, worst (mV) | 0.39 | 0.30 | 0.41 | one bisection step |
| Front end's offset at the summer input, rms / worst (mV) | 5.57 / 10.24 | 4.18 / 7.68 | 6.46 / 11.85 | 3 mV rms planned |
| CPU of the bench (s) | 540 | 524 | 576 | 200 (budget, missed) |

The hysteresis reads one step of its bisection (0.25 mV at the summer input) or less at every corner, so none is resolved. Before the StrongARM's precharge devices went from nfin 3 to nfin 9 the error slicer held 1.25 mV at the summer input (`doc/failures/offset-slicer-memory.rst`). At ff one search fails its result check, the odd slicer of seed 10, which read its final code as 2 of 4 ones in the search and 4 of 4 in the check after the other slicers had moved: a slicer's balance still moves by up to about 0.4 mV with the decisions of the slicer that shares its summer output (`doc/failures/summer-tap-pair-coupling.rst`). This stands in `signoff/pending` with its three recorded attempts. The bench stays over its 200 CPU s. One seed's transient runs 90 clock periods at about 0.3 CPU s a period, and the search with its check alone takes 46 of them with the trim DAC settled and more than one decision counted. The earlier form, nine runs a seed from their own operating points with one decision counted, took 244 CPU s at tt on the same cells and failed two checks. At ff, three seeds stopped on a time step too small at the bench's 5 ps step limit and ran again at 4 ps. The front end misses its planned 3 mV rms, mostly through the split tails of the second CTLE stage, which sizing cannot cure at 20 nm. The training step above measures it on live data and removes it from the trims (`doc/failures/offset-frontend-budget.rst`).

The `flow` bench (`flow/run.py`) takes the logic through the kit's stock OpenROAD flow for asap7: synthesis on the slow Liberty with LVT cells, placement at 20% utilisation, clock tree, repair at the slow and fast corners together with a 5% derate on both, and routing. The routed database is then timed at each corner in an OpenROAD process of its own, with the parasitics that the flow extracted. Its figures are listed in the following table (routed layout, `doc/flow_routed.png`).

| Figure (routed layout) | Value | Limit |
|---|---|---|
| Detailed-routing violations | 0 | 0 |
| Antenna violations | 0 | 0 |
| Setup slack, slow / fast (ns) | 0.114 / 0.383 | at least 0 |
| Hold slack, slow / fast (ns) | 0.044 / 0.021 | at least 0 |
| Cells, core area | 4,724, 2,640 µm² |  |
| CPU of the bench (s) | 952 | 600 (budget, missed) |

The detailed router takes about 70% of the flow's CPU in two passes over every net, and a denser floorplan made it slower (1,146 CPU s at 40% in a run by hand), so the bench stays over its budget (`doc/failures/flow-router-cpu.rst`).

Four planted faults stand in `signoff/lane.toml`, each a patch in `tests/faults/` that signoff applies to a copy of the project, and each must turn a passing row into a failing one: the CTLE's degeneration switches on the wrong code polarity (ctle_peaking_high), a training start that keeps the tap and threshold (logic_failures), the error slicer's threshold pair crossed a second time inside the StrongARM cell, so that training ends with ctle_fail and the model's margin at ss on the long channel falls to -27.7 mV against 212.6 mV (margin_long_mv, a row of the model fed by the threshold DAC's block run; `signoff sim` of model_long at ss on a patched copy, run by hand), and the flow's hold margin left at -200 ps, which leaves hold misses in the routed logic (flow_hold_fast, -0.069 ns in a run by hand).

The clean-clone CI run of commit 5aa18c7 (`.ci/run` under `/usr/bin/time` with an empty HOME and a copy of shared/ beside the clone, on a quiet machine of 8 cores) took 29 min 3 s of wall time and 6,994 CPU s (6,781 s user and 214 s system), within the 7,000 CPU s planned for CI and the 8,000 that it allows, and ended SIGNOFF PASS: 37 of 37 rows met and all four planted faults caught. Of its CPU, the six lane benches took 2,258 s, each with its own block runs (54 to 65 s) and training, the six model benches 406 s with theirs, the offset bench 1,640 s, the flow bench 952 s and the dfe_loop bench 504 s. The faults took 514 s of wall time at the end, most of it a second whole flow (858 CPU s) for the planted hold margin. Against the run of 836cd10 (6,004 CPU s) CI took 990 CPU s more. The model benches' own block runs and trainings added 388 s, and the lane benches 56 s, after the cheaper block runs (56 in place of 75 CPU s at tt, `doc/failures/block-run-cpu.rst`) and the lane transient's 5 ps step limit at tt and ss (`doc/failures/lane-bench-cpu.rst`) had taken back about 450 s. The flow's two runs took 193 s more and the offset bench 89 s more for unchanged work. The margin to 7,000 CPU s is small: two clean-clone runs of the same code have differed by 371 CPU s (2773701 and 836cd10), and the flow, the offset bench and the lane transients, which hold four fifths of the CPU, have no cut left that keeps their figures (their notes in `doc/failures/`). A run of commit 07496a0, which differs only in signing off four benches at a time, took the same CPU per bench, 7,071 CPU s in all (over the 7,000) and 36 min 21 s, so CI keeps the default. The last clean-clone run, of e1c71c7 (these sources with documents and `signoff/pending` changed), ended SIGNOFF PASS in 29 min 16 s and took 7,408 CPU s (7,199 user and 210 system), with the offset bench at 1,884 CPU s and the lane benches at 2,408 for the same work. The 7,000 CPU s planned for CI is therefore not held from run to run, and it stands in `signoff/pending` (ci-cpu).

The release check, `signoff run signoff/lane.toml --release`, was run once in a clean clone of a14826f (the sources of 5aa18c7 with these documents) with an empty HOME, and ended SIGNOFF PASS: 37 of 37 rows met, all four planted faults caught, in 27 min 12 s and 6,783 CPU s, beside a new-user run of the set-up below for most of that time.

## Runs outside CI

Longer sweeps are make targets, run by hand, whose results are recorded here and in the documents named. Every figure below comes from the schematic netlists.

`make crossings` runs each block's shortest bench and the lane at five crossings of process, temperature, supply and passives that the locked corners leave out (`doc/crossings.rst`). The lane carried PRBS on trained codes at every crossing, with the results listed in the following table (run by hand before the front-end offset step was added to training and before the gain stage gained its second common-mode loop).

| Crossing | Process, temp, vdd, rscale, cscale | Channel | Errors in bits | Summer eye (mV) | Model against transistors (%) |
|---|---|---|---|---|---|
| ss_cold | ss, 0 C, 0.665 V, 1.2, 1.1 | long / short | 0 in 520 / 0 in 528 | 157.9 / 213.6 | 59.3 / 5.1 |
| ff_hot_low | ff, 105 C, 0.665 V, 0.8, 0.9 | long | 0 in 520 | 157.6 | 15.8 |
| ss_passives_low | ss, 105 C, 0.665 V, 0.8, 0.9 | long | 0 in 520 | 73.3 | 18.7 |
| ss_review | ss, 105 C, 0.665 V, 0.8, 1.1 | long | 0 in 520 | 77.7 | 19.9 |
| ff_passives_high | ff, 0 C, 0.735 V, 1.2, 1.1 | long / short | 0 in 520 / 0 in 528 | 426.4 / 388.0 | 3.0 / 8.7 |

Three things failed at the crossings. The CTLE's peaking at code 63 fell to 11.42 dB at ss_passives_low, and the capacitor bank was enlarged (12.49 dB there now, 16.26 dB or more at the locked corners). The gain stage's output common mode leaves its 0.50 to 0.53 V window at ss_cold (570 mV, with 1.46 dB of compression) and at ff_hot_low (446 mV), because its common-mode reference follows the thresholds, whose process and temperature terms cancel only at the locked corners. With the second common-mode loop it read 567 mV with 1.51 dB and 3.9 mV of hysteresis at ss_cold and 453 mV at ff_hot_low. That loop's reference is now a weighted difference of a pmos stack and a weakly inverted nmos diode, set by resistor ratios, and the gain stage's sweep alone at those crossings read 511.8 mV (at most 0.33 dB, 1.40 mV of hysteresis) and 513.4 mV (0.37 dB), and 518.6 to 520.1 mV at tt, ss and ff (run by hand, schematic, `doc/xcc.rst`). At ss_cold the model's eye on the long channel was 59.3% above the transistors', from the second CTLE stage's common-mode limit after long runs. The model now carries that limit as a state, with its depth and time constant fitted from a droop run of the front end at every corner and channel mode, and a rerun of both ss_cold lanes read 9.3% on the long channel (164.4 mV on the transistors) and 6.7% on the short (210.7 mV), where the model without the state read 54.3% on the same long run (`benches/crossings.py --only lanes --crossings ss_cold`, run by hand on the cells before the new gain-stage reference and the slicer, summer and trim DAC changes, schematic). The stage gains fall with low resistors (60% of the long channel's eye is lost from ss to ss_review), but the eye stays at 73 mV or more, over the 40 mV of the specification's slow-corner row.

`make loss-sweep` trains the RTL against the model over channels from 2 to 40 dB at 6 GHz in both modes at tt and ss, on ladders fitted with the long route's loss terms scaled and its delay kept, and on the long route twice in series (31.95 dB, 2 ns; model, run by hand on the sources of a22bf84, `doc/loss_sweep.png`). Every point ended training done. The margins meet 15 mV and 0.2 UI up to 30 dB in the short mode and up to 26 dB in the long mode, at tt and ss alike. Beyond that, training first ends with no flag on margins below the specification's or an eye closed at 1e-12 (the short mode at 32 and 34 dB, the long mode at 28 and 30 dB), and then with ctle_fail (from 36 dB in the short mode and 32 dB in the long mode). The long route twice ends with ctle_fail in the long mode and with no flag on a closed eye in the short mode. A training with no flag therefore does not prove margin on such a channel, because the CTLE check counts at about 1e-3 (`doc/failures/loss-sweep-sampling-phase.rst`, datasheet section 8). `make margin-scan` gives the margin and bathtub against sampling phase at ss (`doc/margin_scan.png`, 0.91 and 0.81 UI wide at 15 mV on the short and long channels), and `make training-trace` the codes of one training at tt (`doc/training_trace.png`). The datasheet, sections 7, 8 and 14, gives their tables.

`make start-polarity` trains at tt and runs 150 UI of the lane's PRBS window starting on a one and, inverted, on a zero (review R6). On the long channel both gave 0 errors in 133 bits with the pads' offset from the bits sent at -1.87 and +1.87 mV; on the short channel 0 errors in 132 bits with -0.20 and +0.20 mV (run by hand at b680803, schematic). The offset is the constant of a fit of the pads to the bits sent, because the window's mean (11.8 and 14.0 mV) follows its unbalanced ones and zeros (`doc/failures/lane-pad-window.rst`).

`make xcc-technique` compares the gain stage with its cascode gates on a fixed bias at the same current and load (`doc/xcc.rst`, run by hand). The cross connection adds 3.5 to 4.3% of gain and 30 to 44% of bandwidth (23.4 against 16.8 GHz at tt, 21.3 against 14.8 GHz at ss), and at equal gain 40 to 53% of bandwidth for 6 to 9% more current. Its loop gain stays at 0.03 to 0.05: at the 120 mV floor on the input devices it cannot exceed about 0.1 at equal gain, and the variants that raised it gave less than 0.05 dB at 6 GHz (`doc/failures/xcc-loop-gain.rst`). `make xcc-sweep` with four mismatch seeds moved the output common mode out of its window in 37 of 48 runs on the cell with one common-mode loop. The cell now has a second, slow loop on stacked devices: over the runs with no mismatch and with seeds 1 and 2 (36 runs in transient, called from the sweep's own code) every limit held, with the output common mode at 505.8 to 526.1 mV and hysteresis at 0.59 mV at most, and seeds 3 and 4 read 507.3 to 525.6 mV at their operating points (runs by hand, `doc/failures/xcc-cm-mismatch.rst`). A run of the sweep now takes about 3.5 CPU minutes, so the whole target takes about 3.5 CPU hours. At the crossings ss_cold and ff_hot_low the common mode still leaves its window (567 and 453 mV), and at ss_cold the slow loop raises the hysteresis to 3.9 mV (`doc/failures/crossing-xcc-output-cm.rst`).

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
    make xcc-sweep     # gain stage hysteresis sweep over corners, rscale and mismatch seeds
    make xcc-technique # gain stage against the same stage with fixed cascode gates
    make margin-scan   # model margin and bathtub against sampling phase at ss, both modes
    make training-trace  # codes of one RTL training against the model at tt, long channel
    make loss-sweep    # training and model margins against channel loss at tt and ss

`make signoff` runs `signoff run signoff/lane.toml`, and `.ci/run` runs the whole of CI.
