#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margin_scan.py    model margin and bathtub against sampling phase
# ----------------------------------------------------------------------------

import argparse
import math
import os
import resource
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402
from scipy import special  # noqa: E402

from benches import corner as bench  # noqa: E402
from benches import spice  # noqa: E402
from model.bitmodel import BlockError, Blocks, ModelError, Receiver, stat_eye  # noqa: E402
from model.bitmodel.stateye import BIN, JITTER_SPAN, JITTER_STEPS, Eye, mixture, opening, with_noise  # noqa: E402

MODES     = ("short", "long")
NOISE     = 1.5e-3
JITTER    = 300e-15
Q         = 7.03
LEVEL     = 15e-3
SPAN_UI   = 0.75
BER_FLOOR = 1e-16

# The scan steps in whole multiples of the jitter grid, so that the ISI
# distributions of neighbouring phases are shared and not rebuilt.
SCAN_STEPS = 16


class ScanError(ValueError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def width_above(phases, margins, level):
    """Width, and both edges, of the run of margins at or above level that holds phase zero.

    Crossings are interpolated linearly between scan points. A centre below level gives a width of zero and
    no edges, and a run that reaches either end of the scan raises, because its width is unknown.
    """
    phases = np.asarray(phases, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if phases.ndim != 1 or phases.shape != margins.shape or phases.size < 3:
        raise ScanError(f"need phases and margins of equal length, got {phases.shape} and {margins.shape}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(margins))) or not math.isfinite(level):
        raise ScanError("a phase, margin or level is not a finite number")
    if np.any(np.diff(phases) <= 0):
        raise ScanError("phases do not increase")
    if not phases[0] < 0 < phases[-1]:
        raise ScanError("the scan does not hold phase zero")
    try:
        return opening(phases, margins - level)
    except ModelError as error:
        raise ScanError(f"the margin stays above {level:g} to the end of the scan") from error


def tail_below(first, masses, bin_size):
    """Probability that a distribution on a grid of bin_size lies below zero; a point at zero counts half."""
    masses = np.asarray(masses, dtype=float)
    if masses.ndim != 1 or masses.size == 0:
        raise ScanError("the distribution is empty")
    if not np.all(np.isfinite(masses)) or np.any(masses < 0):
        raise ScanError("the distribution holds a negative or non-finite mass")
    if not bin_size > 0:
        raise ScanError(f"bin size {bin_size!r} is not positive")
    if abs(masses.sum() - 1) > 1e-6:
        raise ScanError(f"the distribution sums to {masses.sum():.9f}, not 1")
    zero = -int(first)
    below = float(masses[:min(max(zero, 0), masses.size)].sum())
    if 0 <= zero < masses.size:
        below += 0.5 * masses[zero]
    return min(below, 1.0)


def bit_error_rate(eye, phase, noise, jitter):
    """Error rate at the threshold that centres the eye, by the same distribution as Eye.lower.

    The zeros mirror the ones, so the rate of the ones is the rate of the data.
    """
    if jitter == 0:
        first, masses, small = eye.ones(phase)
    else:
        step = jitter / JITTER_STEPS
        taps = np.arange(-JITTER_SPAN * JITTER_STEPS, JITTER_SPAN * JITTER_STEPS + 1)
        weights = np.diff(special.ndtr((np.arange(taps[0], taps[-1] + 2) - 0.5) / JITTER_STEPS))
        parts = [eye.ones(phase + tap * step) for tap in taps]
        first, masses = mixture([part[:2] for part in parts], weights / weights.sum())
        small = max(part[2] for part in parts)
    first, masses = with_noise(first, masses, math.sqrt(noise ** 2 + small), BIN)
    return tail_below(first, masses, BIN)


# ----------------------------------------------------------------------------
# Scan
# ----------------------------------------------------------------------------

def scan(rx, codes, noise=NOISE, jitter=JITTER, q=Q, span_ui=SPAN_UI):
    """Vertical margin at the tail of q sigma and error rate, against phase from the trained sampling phase."""
    eye = Eye(rx, codes["ctle"], codes["tap"], rx.sampling_phase(codes["ctle"]))
    step = SCAN_STEPS * jitter / JITTER_STEPS if jitter > 0 else rx.unit / 64
    count = int(round(span_ui * rx.unit / step))
    phases = step * np.arange(-count, count + 1)
    probability = float(special.ndtr(-q))
    margins = np.array([2 * eye.lower(phase, probability, noise, jitter) for phase in phases])
    rates = np.array([bit_error_rate(eye, phase, noise, jitter) for phase in phases])
    return {"phases": phases, "margins": margins, "rates": rates, "delay": eye.delay}


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(path, corner, results, unit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    setting = spice.corners()[corner]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    colours = {"short": "tab:blue", "long": "tab:red"}
    for mode, found in results.items():
        codes = found["codes"]
        label = f"{mode} channel (CTLE {codes['ctle']}, tap {codes['tap']}, thr {codes['thr']})"
        phases = found["scan"]["phases"] / unit
        upper.plot(phases, 1e3 * found["scan"]["margins"], color=colours[mode], label=label)
        lower.semilogy(phases, np.maximum(found["scan"]["rates"], BER_FLOOR), color=colours[mode], label=label)

    upper.axhline(LEVEL * 1e3, color="gray", linestyle="--", linewidth=1)
    upper.text(-SPAN_UI + 0.02, LEVEL * 1e3 + 6, "15 mV", color="gray", fontsize=8)
    upper.set_ylim(-20, None)
    upper.set_ylabel("vertical margin at 1e-12 (mV)")
    lower.axhline(1e-12, color="gray", linestyle="--", linewidth=1)
    lower.text(-SPAN_UI + 0.02, 2e-12, "1e-12", color="gray", fontsize=8)
    lower.set_ylim(BER_FLOOR, 1)
    lower.set_ylabel("bit error rate (estimate)")
    lower.set_xlabel("sampling phase from the trained phase (UI at 12 GBd)")
    lower.set_xlim(-SPAN_UI, SPAN_UI)
    lower.legend(fontsize=8, loc="center")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4)
    upper.set_title(f"Model at the {corner} corner ({setting['vdd']} V, {setting['temp']} C), trained codes",
                    fontsize=9)
    lower.set_title(f"{NOISE * 1e3:g} mV rms noise and {JITTER * 1e15:.0f} fs rms jitter, before residual offset, "
                    f"floor {BER_FLOOR:g}", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="model margin and bathtub against sampling phase, both modes")
    parser.add_argument("--corner", default="ss", choices=sorted(spice.corners()))
    parser.add_argument("--folder", help="run folder (default build/margin_scan/CORNER)")
    parser.add_argument("--plot", default=str(bench.ROOT / "doc" / "margin_scan.png"))
    options = parser.parse_args()

    folder = Path(options.folder or bench.ROOT / "build" / "margin_scan" / options.corner).resolve()
    results = {}
    try:
        header = spice.header_file(folder, options.corner)
        cells = spice.cells_file(folder)
        vdd = spice.supply(options.corner)
        for mode in MODES:
            figures, _, trained = bench.own_runs(mode, folder / mode, header, cells, options.corner, vdd)
            rx = Receiver(Blocks.from_dict(figures))
            codes = trained["codes"]
            found = scan(rx, codes)
            edges = {level: width_above(found["phases"], found["margins"], level) for level in (0.0, LEVEL)}
            eye = stat_eye(rx, codes["ctle"], codes["tap"])
            results[mode] = {"codes": codes, "scan": found, "edges": edges, "eye": eye}
            unit = rx.unit
    except (bench.CornerError, BlockError, ModelError, ScanError, RuntimeError, OSError) as problem:
        print(f"margin scan failed: {problem}", file=sys.stderr)
        return 1

    print(f"corner = {options.corner}")
    for mode, found in results.items():
        scanned = found["scan"]
        centre = int(np.argmin(np.abs(scanned["phases"])))
        for name in ("ctle", "tap", "thr"):
            print(f"{mode}_code_{name} = {found['codes'][name]}")
        print(f"{mode}_sampling_delay_ps = {scanned['delay'] * 1e12:.2f}")
        print(f"{mode}_margin_centre_mv = {scanned['margins'][centre] * 1e3:.2f}")
        print(f"{mode}_margin_peak_mv = {scanned['margins'].max() * 1e3:.2f}")
        print(f"{mode}_margin_peak_phase_ui = {scanned['phases'][np.argmax(scanned['margins'])] / unit:.3f}")
        for level, (width, low, high) in found["edges"].items():
            tag = f"{level * 1e3:.0f}mv"
            print(f"{mode}_width_{tag}_ui = {width / unit:.4f}")
            if low is not None:
                print(f"{mode}_edges_{tag}_ui = {low / unit:.4f} {high / unit:.4f}")
        print(f"{mode}_stat_eye_margin_mv = {found['eye']['margin_mv']:.2f}")
        print(f"{mode}_stat_eye_margin_ui = {found['eye']['margin_ui']:.4f}")
    plot(options.plot, options.corner, results, unit)
    print(f"plot = {options.plot}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
