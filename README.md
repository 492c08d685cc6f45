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

The figures below come from the schematic netlists (no layout is drawn on ASAP7). The lane figures at tt come from `make lane` (`model/lane.py`, 700 UI of PRBS15 through pads and channel, codes from `model/codes.toml`); the corner figures from the clean-clone CI run of `signoff run signoff/lane.toml`. No rate is claimed from a run of a few hundred bits.

| Figure | Short channel | Long channel | Limit | Run |
|---|---|---|---|---|
| Bit errors / bits compared, tt | 0 / 648 | 0 / 640 | 0 / at least 500 | make lane |
| Summer eye height, tt | 233 mV | 74 mV | 40 mV at ss, long | make lane |
| Summer eye width, tt | 78.5 ps | 48.0 ps | | make lane |
| Energy per bit, tt | 0.391 pJ | 0.391 pJ | at most 1.2 pJ | make lane |
| Latency, pad to word-clock edge, tt | 24.3 UI | 24.2 UI | at most 48 UI (40 stretch) | make lane |
| Mean pad differential, first 127 UI | 2.29 mV | 1.36 mV | within 5 mV | make lane |
| Slicer clock to output, worst, tt | 20.0 ps | 21.2 ps | | make lane |
| CPU per simulated UI, tt | 1.10 s | 1.08 s | 900 s a bench | make lane |

CORNERS

The design review and its runs are in `doc/design_review.rst`, and each design failure met so far has a short note in `doc/failures/`. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Set-up

The lane needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Python 3.11 with the packages of `requirements.txt`, and the sign-off command `signoff`, which is installed on the design machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make lane      # both channels through the transistor lane at tt: errors, bits, eye, energy, latency, eye PNGs
    make check     # tests of the measurements, the channel ladders and the sweep scripts

`make signoff` runs `signoff run signoff/lane.toml`, and `.ci/run` runs the whole of CI.
