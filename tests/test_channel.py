# ----------------------------------------------------------------------------
# test_channel.py    channel ladders, their decks and measurements
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import check, ladder  # noqa: E402

RUNS = ROOT / "build" / "channel" / "tests"
KEYS = list(ladder.ROUTES)


@pytest.fixture(scope="module")
def sweeps():
    return {key: check.run_ac(key, RUNS) for key in KEYS}


# ----------------------------------------------------------------------------
# loss_at
# ----------------------------------------------------------------------------

def test_loss_at_known_slope():
    frequency = np.linspace(0, 20e9, 81)
    s21 = 10 ** (-(0.8 * frequency / 1e9 + 0.5) / 20) * np.exp(-2j * np.pi * frequency * 1e-9)
    assert check.loss_at(frequency, s21, 6e9) == pytest.approx(5.3, abs=1e-9)
    assert check.loss_at(frequency, s21, 6.1e9) == pytest.approx(5.38, abs=1e-9)


def test_loss_at_gain_reads_negative():
    frequency = np.linspace(1e9, 10e9, 10)
    assert check.loss_at(frequency, np.full(10, 2.0), 6e9) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("case", ["nan", "outside", "short", "falling", "zero"])
def test_loss_at_rejects_bad_input(case):
    frequency = np.linspace(0, 20e9, 81)
    s21 = np.full(81, 0.5 + 0j)
    at = 6e9
    if case == "nan":
        s21[24] = np.nan
    elif case == "outside":
        at = 25e9
    elif case == "short":
        s21 = s21[:-1]
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "zero":
        s21[10] = 0
    with pytest.raises(ValueError):
        check.loss_at(frequency, s21, at)


# ----------------------------------------------------------------------------
# Pulse by inverse FFT
# ----------------------------------------------------------------------------

def test_pulse_from_flat_transfer_is_the_trapezoid():
    frequency = np.arange(0, 4001) * 125e6
    time, pulse = check.pulse_from_transfer(frequency, np.ones(frequency.size))
    assert pulse.max() == pytest.approx(1.0, abs=5e-3)
    assert np.sum(pulse) * check.STEP == pytest.approx(check.UI, rel=2e-3)
    rising = time[np.argmax(pulse > 0.5)]
    assert rising == pytest.approx(check.START + check.EDGE / 2, abs=1e-12)


def test_pulse_from_delayed_transfer_moves_later():
    frequency = np.arange(0, 1601) * 125e6
    time, flat = check.pulse_from_transfer(frequency, np.ones(frequency.size))
    _, late = check.pulse_from_transfer(frequency, 0.5 * np.exp(-2j * np.pi * frequency * 100e-12))
    assert check.align(time, flat, late) == pytest.approx(100e-12, abs=0.1e-12)
    assert late.max() == pytest.approx(0.5 * flat.max(), rel=1e-3)


@pytest.mark.parametrize("case", ["not from dc", "uneven", "nan"])
def test_pulse_from_transfer_rejects_bad_sweep(case):
    frequency = np.arange(0, 801) * 125e6
    s21 = np.ones(frequency.size, dtype=complex)
    if case == "not from dc":
        frequency = frequency + 125e6
    elif case == "uneven":
        frequency[400] += 10e6
    elif case == "nan":
        s21[3] = np.nan
    with pytest.raises(ValueError):
        check.pulse_from_transfer(frequency, s21)


# ----------------------------------------------------------------------------
# align
# ----------------------------------------------------------------------------

def gaussian(time, centre, width=15e-12):
    return np.exp(-0.5 * ((time - centre) / width) ** 2)


def test_align_known_shift_in_both_orders():
    time = np.arange(4000) * 0.5e-12
    early = gaussian(time, 600e-12)
    late = 0.3 * gaussian(time, 613.7e-12)
    assert check.align(time, early, late) == pytest.approx(13.7e-12, abs=0.1e-12)
    assert check.align(time, late, early) == pytest.approx(-13.7e-12, abs=0.1e-12)


@pytest.mark.parametrize("case", ["nan", "zero", "length", "empty"])
def test_align_rejects_bad_input(case):
    time = np.arange(1000) * 0.5e-12
    reference = gaussian(time, 200e-12)
    signal = gaussian(time, 210e-12)
    if case == "nan":
        signal[500] = np.nan
    elif case == "zero":
        signal = np.zeros_like(signal)
    elif case == "length":
        signal = signal[:-10]
    elif case == "empty":
        time, reference, signal = np.array([]), np.array([]), np.array([])
    with pytest.raises(ValueError):
        check.align(time, reference, signal)


# ----------------------------------------------------------------------------
# cursors
# ----------------------------------------------------------------------------

def knotted_pulse(values, main_at=400e-12):
    time = np.arange(3000) * 0.5e-12
    knots = main_at + check.UI * np.arange(-2, len(values))
    return time, np.interp(time, knots, [0.0] + list(values) + [0.0])


def test_cursors_known_values():
    values = [0.1, 1.0, 0.4, 0.2, 0.05, 0.01]
    time, pulse = knotted_pulse(values)
    centre, found = check.cursors(time, pulse)
    assert centre == pytest.approx(400e-12, abs=0.5e-12)
    assert found == pytest.approx(values, abs=2e-3)


def test_cursors_pick_the_larger_peak_in_both_orders():
    time = np.arange(4000) * 0.5e-12
    first = gaussian(time, 500e-12) + 0.6 * gaussian(time, 1300e-12)
    second = 0.6 * gaussian(time, 500e-12) + gaussian(time, 1300e-12)
    assert check.cursors(time, first)[0] == pytest.approx(500e-12, abs=0.5e-12)
    assert check.cursors(time, second)[0] == pytest.approx(1300e-12, abs=0.5e-12)


@pytest.mark.parametrize("case", ["inverted", "late peak", "nan"])
def test_cursors_reject_bad_pulse(case):
    time, pulse = knotted_pulse([0.1, 1.0, 0.4, 0.2, 0.05, 0.01])
    if case == "inverted":
        pulse = -pulse
    elif case == "late peak":
        pulse = pulse[:900]
        time = time[:900]
    elif case == "nan":
        pulse[100] = np.nan
    with pytest.raises(ValueError):
        check.cursors(time, pulse)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", KEYS)
def test_decks_match_the_generator(key):
    model = ladder.ladder(key)
    written = (ROOT / "spice" / f"{model.name}.sp").read_text()
    assert written == ladder.deck(model)
    assert written.splitlines()[0].startswith(f"* {model.name}.sp generated by channel/ladder.py")
    assert f".subckt {model.name} inp inn outp outn" in written.splitlines()


@pytest.mark.parametrize("key", KEYS)
def test_decks_hold_ideal_elements_only(key):
    model = ladder.ladder(key)
    text = (ROOT / "spice" / f"{model.name}.sp").read_text()
    elements = [line for line in text.splitlines() if line and not line.startswith((".", "*"))]
    assert {line[0] for line in elements} == {"R", "L", "C", "T"}
    assert not re.search(r"(?i)ltra|txl|cpl|rscale|cscale", text.split(".subckt")[1])
    assert sum(line.startswith("T") for line in elements) == 2
    assert all("rel=10" in line for line in elements if line.startswith("T"))
    assert 10 <= model.sections <= 20


@pytest.mark.parametrize("key", KEYS)
def test_ladder_follows_distributed_line(key):
    route = ladder.ROUTES[key]
    frequency = np.geomspace(100e6, 20e9, 60)
    skin = ladder.target_skin(route)
    miss = ladder.loss_db(ladder.ladder(key).s21(frequency)) - ladder.loss_db(
        ladder.target_line(route, frequency, skin))
    assert np.max(np.abs(miss)) < 0.35


@pytest.mark.parametrize("key", KEYS)
def test_refit_reproduces_the_table(key):
    frequency = np.array([1e9, 3e9, 6e9, 12e9, 20e9])
    refit = ladder.build(key, ladder.fit(key))
    assert ladder.loss_db(refit.s21(frequency)) == pytest.approx(
        ladder.loss_db(ladder.ladder(key).s21(frequency)), abs=0.01)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", KEYS)
def test_insertion_loss_at_nyquist(sweeps, key):
    frequency, s21 = sweeps[key]
    assert check.loss_at(frequency, s21, ladder.NYQUIST) == pytest.approx(ladder.ROUTES[key].loss_db, abs=0.3)


@pytest.mark.parametrize("key", KEYS)
def test_python_ladder_agrees_with_ac(sweeps, key):
    frequency, s21 = sweeps[key]
    band = (frequency > 0) & (frequency <= 20e9)
    model = ladder.ladder(key).s21(frequency[band])
    assert np.max(np.abs(ladder.loss_db(s21[band]) - ladder.loss_db(model))) < 0.01
    assert np.max(np.abs(np.angle(s21[band] / model, deg=True))) < 0.1


@pytest.mark.parametrize("key", KEYS)
def test_pulse_response_matches_inverse_fft(sweeps, key):
    frequency, s21 = sweeps[key]
    time, pulse = check.run_pulse(key, RUNS)
    _, expected = check.pulse_from_transfer(frequency, s21)
    expected = expected[:time.size]
    peak = expected.max()
    assert pulse.max() == pytest.approx(peak, rel=0.03)
    assert np.sqrt(np.mean((pulse - expected) ** 2)) < 0.02 * peak
    assert abs(check.align(time, expected, pulse)) < 1e-12
