#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check.py    ngspice runs and measurements of the channel ladders
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import ladder  # noqa: E402
from benches import spice  # noqa: E402

BUILD     = ROOT / "build" / "channel"
UI        = 1 / 12e9
EDGE      = 20e-12
START     = 20e-12
STEP      = 0.5e-12
AC_STEP   = 125e6
AC_TOP    = 80e9
DRIVER    = 0.4


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def finite_pair(first, second, what):
    first = np.asarray(first)
    second = np.asarray(second)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise ValueError(f"{what}: need two 1-D arrays of equal length, got {first.shape} and {second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{what}: input holds NaN or infinite values")
    return first, second


def loss_at(frequency, s21, at):
    """Insertion loss in dB at one frequency, interpolated in dB between sweep points."""
    frequency, s21 = finite_pair(frequency, s21, "loss_at")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("loss_at: frequency must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"loss_at: {at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(s21)
    if np.any(magnitude == 0):
        raise ValueError("loss_at: zero transfer")
    return float(np.interp(at, frequency, -20 * np.log10(magnitude)))


def pulse_spectrum(frequency, height=1.0, width=UI, edge=EDGE, start=START):
    """Fourier transform of a trapezoid of 50% width `width` whose rising edge starts at `start`."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + edge / 2 + width / 2
    return height * width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(
        -2j * np.pi * frequency * centre)


def pulse_from_transfer(frequency, s21, step=STEP, **pulse):
    """Pulse response by inverse FFT of S21 on a uniform grid from DC, over one period 1/df."""
    frequency, s21 = finite_pair(frequency, s21, "pulse_from_transfer")
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise ValueError("pulse_from_transfer: need a uniform sweep that starts at DC")
    count = int(round(1 / (spacing * step)))
    if count < 2 * (frequency.size - 1):
        raise ValueError("pulse_from_transfer: time step too coarse for the sweep")
    spectrum = s21 * pulse_spectrum(frequency, **pulse)
    spectrum[0] = spectrum[0].real
    waveform = count * spacing * np.fft.irfft(spectrum, count)
    return np.arange(count) * step, waveform


def align(time, reference, signal):
    """Delay of `signal` behind `reference` (both on the uniform grid `time`), by cross-correlation."""
    reference, signal = finite_pair(reference, signal, "align")
    time = np.asarray(time, dtype=float)
    if time.shape != reference.shape:
        raise ValueError("align: time and waveforms differ in length")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ValueError("align: time grid must be uniform and rising")
    if not (np.any(reference) and np.any(signal)):
        raise ValueError("align: a waveform is all zero")
    size = 2 * reference.size
    correlation = np.fft.irfft(np.conj(np.fft.rfft(reference, size)) * np.fft.rfft(signal, size), size)
    peak = int(np.argmax(correlation))
    before, here, after = correlation[peak - 1], correlation[peak], correlation[(peak + 1) % size]
    curvature = before - 2 * here + after
    fraction = 0.5 * (before - after) / curvature if curvature else 0.0
    lag = peak if peak < size // 2 else peak - size
    return (lag + fraction) * step


def cursors(time, pulse, ui=UI, pre=1, post=4):
    """Cursors of a pulse response, sampled at the peak and whole UIs either side of it."""
    time, pulse = finite_pair(time, pulse, "cursors")
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ValueError("cursors: the pulse has no positive peak")
    centre = time[peak]
    if centre - pre * ui < time[0] or centre + post * ui > time[-1]:
        raise ValueError("cursors: the record does not span the cursors around the peak")
    instants = centre + ui * np.arange(-pre, post + 1)
    return centre, np.interp(instants, time, pulse)


# ----------------------------------------------------------------------------
# ngspice decks
# ----------------------------------------------------------------------------

def fixture(key, source, deck=None):
    """The channel between 50 ohm terminations: a route of ladder.ROUTES, or the subcircuit of a deck of its own name."""
    name = ladder.ROUTES[key].name if deck is None else Path(deck).stem
    path = ROOT / "spice" / f"{name}.sp" if deck is None else Path(deck)
    return "\n".join([
        f".include {path}",
        source,
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        f"Xchannel inp inn outp outn {name}",
        "Rlp outp 0 50",
        "Rln outn 0 50",
    ])


def run_ac(key, folder=BUILD, step=AC_STEP, top=AC_TOP, channel=None):
    """Differential S21 of a channel from ngspice .ac, on a uniform sweep from DC: a route, or a deck of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = int(round(top / step)) + 1
    data = folder / f"{key}_ac.txt"
    data.unlink(missing_ok=True)
    deck = folder / f"{key}_ac.sp"
    deck.write_text("\n".join([
        f"* {ladder.ROUTES[key].name if channel is None else key} differential S21 between 50 ohm terminations",
        fixture(key, "Vp sp 0 dc 0 ac 1\nVn sn 0 dc 0 ac -1", channel),
        ".control",
        f"ac lin {points} 0 {top:g}",
        "let sdd = v(outp) - v(outn)",
        "let sdd_re = real(sdd)",
        "let sdd_im = imag(sdd)",
        f"wrdata {data.name} sdd_re sdd_im",
        ".endc",
        ".end",
        "",
    ]))
    spice.run(deck, folder, timeout=600)
    frequency, columns = spice.read_wrdata(data, ["real", "imag"])
    if frequency.size != points:
        raise spice.SpiceError(f"{data} holds {frequency.size} points, not {points}")
    return frequency, columns["real"] + 1j * columns["imag"]


def run_pulse(key, folder=BUILD, height=1.0, span=2.5e-9):
    """Differential pulse response from ngspice, one UI of `height` launched into the channel."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = ladder.ROUTES[key].delay + span
    data = folder / f"{key}_pulse.txt"
    data.unlink(missing_ok=True)
    shape = f"{START:g} {EDGE:g} {EDGE:g} {UI - EDGE:.6g}"
    deck = folder / f"{key}_pulse.sp"
    deck.write_text("\n".join([
        f"* {ladder.ROUTES[key].name} pulse response from a matched source",
        fixture(key, f"Vp sp 0 pulse(0 {height:g} {shape})\nVn sn 0 pulse(0 {-height:g} {shape})"),
        ".control",
        f"tran {STEP:g} {stop:g}",
        "linearize v(outp) v(outn)",
        "let pulse = v(outp) - v(outn)",
        f"wrdata {data.name} pulse",
        ".endc",
        ".end",
        "",
    ]))
    spice.run(deck, folder, timeout=600)
    time, columns = spice.read_wrdata(data, ["pulse"])
    expected = int(round(stop / STEP)) + 1
    if abs(time.size - expected) > 1:
        raise spice.SpiceError(f"{data} holds {time.size} samples, not {expected}")
    return time, columns["pulse"]


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary(folder=BUILD):
    rows = []
    for key, route in ladder.ROUTES.items():
        frequency, s21 = run_ac(key, folder)
        time, pulse = run_pulse(key, folder, height=DRIVER)
        centre, values = cursors(time, pulse)
        losses = [loss_at(frequency, s21, at) for at in (3e9, 6e9, 12e9)]
        rows.append((route.name, losses, route.delay, centre, values))

    print("Insertion loss (dB) and delay, ngspice .ac of the generated decks")
    print(f"{'channel':<15} {'3 GHz':>7} {'6 GHz':>7} {'12 GHz':>7} {'delay ps':>9}")
    for name, losses, delay, _, _ in rows:
        print(f"{name:<15} {losses[0]:7.2f} {losses[1]:7.2f} {losses[2]:7.2f} {delay * 1e12:9.0f}")
    print()
    print(f"Pulse response cursors (mV) at 12 GBd, one {DRIVER * 1e3:.0f} mV UI with 20 ps edges, ngspice transient")
    print(f"{'channel':<15} {'peak ps':>8} {'h-1':>7} {'h0':>7} {'h1':>7} {'h2':>7} {'h3':>7} {'h4':>7}")
    for name, _, _, centre, values in rows:
        print(f"{name:<15} {centre * 1e12:8.1f} " + " ".join(f"{value * 1e3:7.1f}" for value in values))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="ngspice check of the channel ladders")
    parser.add_argument("--folder", default=str(BUILD), help="run folder")
    summary(parser.parse_args().folder)
