<!-- ----------------------------------------------------------------------------
     README.md    quay-sampler receiver lane
     ---------------------------------------------------------------------------- -->

# quay-sampler

quay-sampler is a 12 GBd NRZ receiver lane for the host port of an accelerator, designed pre-layout on the ASAP7 low-threshold FinFETs at 0.7 V ± 5% from 0 to 105 C. It is transistors from pad to parallel word: a 100 Ω termination behind 200 fF pads, two source-degenerated CTLE stages with switched RC codes, a gain stage with cross-coupled NMOS cascodes (the core amplifier of an optical-receiver TIA), a half-rate direct one-tap DFE with StrongARM slicers and SR latches, dividers and a demultiplexer to eight lanes at 1.5 GHz. One design serves a 5 dB and a 16 dB channel at 6 GHz.

```
 pad/ESD ─ rx_term ─ ctle_stage ─ ctle_stage ─ xcc_amp ─┬─ dfe_summer even ─┬─ strongarm data even ──┐
                                                        │      ▲ tap        └─ strongarm error even ─┤
                                                        └─ dfe_summer odd ──── strongarm data odd ───┤
                                                               ▲ tap           (+ dummy on ck180)     │
 ck0/ck180 ─ clk_buf ─┬─ slicer clocks                                                               ▼
                      └─ div2 ─ div2 ─ div2 ─ 3 / 1.5 / 0.75 GHz ─ retiming ─ demux2 tree ─ lane[7:0], err[3:0]
```

## Results

The figures below come from the schematic netlists (no layout is drawn on ASAP7), in the clean-clone CI run of `signoff run signoff/lane.toml` (lane benches: `model/lane.py`, 700 UI of PRBS15 through pads and channel, codes from `model/codes.toml`, no mismatch). A run of a few hundred bits proves no error rate. The eye plots `doc/eye_short.png` and `doc/eye_long.png` come from `make lane` at tt.

The lane figures at each corner are listed in the following table, as short channel / long channel.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors | 0 / 0 | 0 / 0 | 0 / run stopped | 0 |
| Bits compared | 648 / 640 | 648 / 640 | 648 / run stopped | at least 500 |
| Summer eye height (mV) | 232 / 73.7 | 179 / 72.5 | 238 / – | at least 40, long at ss |
| Summer eye width (ps) | 78.5 / 48.0 | 78.5 / 54.5 | 79.0 / – | |
| Energy per bit (pJ) | 0.391 / 0.391 | 0.293 / 0.294 | 0.557 / – | at most 1.2 at tt |
| Latency, pad to word-clock edge (UI) | 24.3 / 24.2 | 24.7 / 24.6 | 24.1 / – | at most 48 (40 stretch) |
| Mean pad differential, first 127 UI (mV) | 2.29 / 1.36 | 2.48 / 1.61 | 2.04 / – | within 5 |
| Slicer clock to output, worst (ps) | 20.0 / 21.2 | 27.4 / 29.5 | 15.9 / – | |
| CPU of the bench (s) | 621 / 659 | 589 / 563 | 711 / – | at most 900 |

At ff the long-channel run stops at 7.5 ns with a time step too small, so its rows stand in `signoff/pending`. The CPU per simulated UI is about 0.9 s (621 s at tt for 700 UI plus a 56 UI phase run); it moves by about 10% with the load on the machine.

The front-end decks give the figures in the following table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Return loss, worst to 6 GHz (dB) | 14.35 | 12.25 | 14.47 | at least 8 |
| CTLE peaking, code 0 (dB) | 0.39 | 0.53 | 0.24 | at most 2 |
| CTLE peaking, code 63 (dB) | 16.67 | 15.61 | 15.24 | at least 12 |

The whole CI run took 737 s of wall time on 8 cores, of which the spec check took 716 s and the planted fault 2 s (from report.json); its verdict was SIGNOFF OPEN.

The design review and its runs are in `doc/design_review.rst`, and each design failure met so far has a short note in `doc/failures/`. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Set-up

The lane needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Python 3.11 with the packages of `requirements.txt`, and the sign-off command `signoff`, which is installed on the design machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make lane      # both channels through the transistor lane at tt: errors, bits, eye, energy, latency, eye PNGs
    make check     # tests of the measurements, the channel ladders and the sweep scripts

`make signoff` runs `signoff run signoff/lane.toml`, and `.ci/run` runs the whole of CI.
