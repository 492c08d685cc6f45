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

Every figure below comes from the clean-clone CI run of `signoff run signoff/lane.toml` described at the end of this section, unless its line says otherwise. Lane figures are from the schematic netlists (no layout is drawn on ASAP7), and model figures from the bit-by-bit model on that corner's block runs. Each lane bench makes its own block runs, trains the RTL in Icarus against the model, runs 590 UI of PRBS15 through pads, channel and the transistor lane on the codes that training found, with the kit's flip-flops as the gearbox's first stage, and then replays the same run in the model. A run of a few hundred bits proves no error rate.

The lane figures at each corner are listed in the following table, as short channel / long channel.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors (schematic) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Bits compared (schematic) | 528 / 520 | 528 / 520 | 528 / 520 | at least 500 |
| Summer eye height (mV, schematic) | 275.5 / 294.1 | 199.9 / 188.1 | 320.7 / 248.0 | at least 40, long at ss |
| Summer eye width (ps, schematic) | 79.0 / 74.0 | 78.5 / 72.0 | 80.0 / 68.0 |  |
| Eye height, model against schematic (%) | 3.1 / 3.2 | 4.3 / 20.5 | 3.0 / 8.6 | at most 20 |
| Eye width, model against schematic (%) | 1.9 / 0.7 | 3.2 / 2.1 | 0.6 / 2.2 | at most 20 |
| err lanes agreeing with the model's error samples (%) | 95.0 / 92.5 | 97.7 / 77.1 | 98.5 / 88.1 |  |
| Energy per bit (pJ, schematic) | 0.392 / 0.392 | 0.294 / 0.295 | 0.558 / 0.559 | at most 1.2 at tt |
| Latency, pad to word register clock edge (UI) | 24.6 / 24.5 | 25.1 / 25.1 | 24.3 / 24.2 | at most 48 (40 stretch) |
| Trained CTLE, tap and threshold codes | 57, 0, 52 / 55, 0, 55 | 57, 0, 48 / 55, 0, 51 | 58, 0, 54 / 54, 0, 53 |  |
| CPU of the bench (s) | 996 / 943 | 898 / 908 | 957 / 988 | 1,000 (budget) |

The model benches train the RTL against the model at each corner and estimate the margins from a statistical eye with 1.5 mV rms noise at the summer output and 300 fs rms jitter, at 1e-12 (Q = 7.03 a side), before residual offset. Their figures are listed in the following table, as short channel / long channel.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Training time from reset (µs) | 22.34 / 22.34 | 22.34 / 22.34 | 22.34 / 22.34 | at most 50 |
| Vertical margin at 12 GBd (mV) | 275 / 292 | 197 / 210 | 320 / 251 | at least 15 at ss |
| Horizontal margin at 12 GBd (UI) | 0.93 / 0.86 | 0.93 / 0.83 | 0.93 / 0.81 | at least 0.2 at ss |
| ISI-only eye at 12 GBd (mV) | 289 / 302 | 214 / 222 | 334 / 258 |  |
| Vertical margin at 14 GBd (mV) | 272 / 279 | 197 / 191 | 317 / 238 | stretch, 15 at ss |
| Horizontal margin at 14 GBd (UI) | 0.92 / 0.83 | 0.91 / 0.80 | 0.92 / 0.78 | stretch, 0.2 at ss |
| Data level with 8 mV of offset, share of the threshold's top (%) | 69.1 / 77.6 | 57.0 / 62.9 | 75.5 / 72.9 | at most 80 (review T4) |
| Trained CTLE code | 57 / 55 | 57 / 55 | 58 / 54 |  |
| CPU of the bench (s) | 88 / 107 | 84 / 112 | 91 / 114 | at most 200 (budget) |

The logic bench (`tb/logic_bench.py`, cocotb in Icarus against the model on stated synthetic block figures, no corner) ran 12 cases with 0 failures, and the Icarus reset test found 0 unknown output bits. Training took 22.34 µs in every model bench (483 cycles of offset trim, 14,267 of CTLE search and 2,000 of final LMS, counted from reset release with the host's write), and 22.34 to 22.37 µs in the logic bench's training cases. The trained tap is 0 at every corner, because the search picks the CTLE code with the largest eye, which leaves a first post-cursor at or below zero.

The eye plots `doc/eye_short.png` and `doc/eye_long.png` come from `make lane` at tt on the earlier hand-picked codes (short 56, long 50) and have not been made again on trained codes.

The front-end decks give the figures in the following table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Return loss, worst to 6 GHz (dB) | 14.35 | 12.25 | 14.47 | at least 8 |
| CTLE peaking, code 0 (dB) | 0.39 | 0.53 | 0.24 | at most 2 |
| CTLE peaking, code 63 (dB) | 16.67 | 15.61 | 15.24 | at least 12 |

The clean-clone CI run took 19 min 23 s of wall time and 6,554 CPU s on 8 cores (user and system time of `.ci/run`, from /usr/bin/time), with the kit flip-flops carrying their wire loads and junction areas and the lane stepping at up to 4 ps. Its verdict was SIGNOFF OPEN. The lane benches took 898 to 996 CPU s each, within their 1,000 CPU s budget. Two earlier clean-clone runs, with the flip-flops as the kit gives them and 2.5 ps steps, took 23 min 41 s and 7,382 CPU s (SIGNOFF OPEN) and 32 min 9 s and 8,835 CPU s with other runs sharing the machine (SIGNOFF FAIL, before the row below was listed in `signoff/pending`).

At ss on the long channel the model's eye is 20.5% above the transistors', over the row's 20%: a lone one after a long run of zeros recovers more slowly in the transistors than the model's static compression allows (`doc/failures/model-ss-isolated-one.rst`). The err lanes agree with the model's error samples at the stated bit positions better than at any position moved by 2 or 4 bits, at every corner; they agree less where the threshold sits close to the data level, because the err samples of ones are then decided by a few millivolts.

The design review and its runs are in `doc/design_review.rst`, the training logic's ports, registers and steps in `doc/logic.rst`, and each design failure met so far has a short note in `doc/failures/`. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Start-up

The termination divider charges the host's two 100 nF coupling capacitors with a time constant near 1.5 ms, so vcm_ref is far from its level soon after power-up. No start-up path is built into rx_term. The host must not start the first training before vcm_ref has settled: `make startup-vcm` runs rx_term from discharged capacitors at each locked corner and prints the time after which vcm_ref stays within 10 mV of its level (from a run by hand of `make startup-vcm` on the committed netlist: 3.87 ms at tt, 4.25 ms at ss and 3.31 ms at ff, to 0.474, 0.450 and 0.498 V). At the crossed corners of `make crossings` it settles by 4.96 ms at the latest (fast devices at 0 C and 0.735 V with high passives, run by hand). The least time from power-up to the first start is therefore 6 ms.

## Set-up

The lane needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Icarus Verilog 13, Python 3.11 with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb), and the sign-off command `signoff`, which is installed on the design machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make lane          # block runs, training and the transistor lane at tt on both channels, eye PNGs
    make model         # block runs, training and model margins at tt on both channels
    make logic         # cocotb cases of the logic against the model, and the Icarus reset test
    make startup-vcm   # vcm_ref start-up from discharged coupling capacitors at tt, ss and ff
    make check         # tests of the measurements, the model, the block runs and the logic

`make signoff` runs `signoff run signoff/lane.toml`, and `.ci/run` runs the whole of CI.
