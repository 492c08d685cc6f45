# ----------------------------------------------------------------------------
# test_measure.py    lane measurements on signals of known answer
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import measure

UNIT = 1 / 12e9


def staircase(bits, unit, shifts, level=0.05, rise=1e-12, step=0.25e-12, idle=2):
    """NRZ of +-level whose transition after bit n sits at (n + 1)*unit + shifts[n]."""
    times, values = [-idle * unit], [level * (2 * bits[0] - 1)]
    for index in range(len(bits) - 1):
        if bits[index + 1] != bits[index]:
            middle = (index + 1) * unit + shifts[index]
            times += [middle - rise / 2, middle + rise / 2]
            values += [level * (2 * bits[index] - 1), level * (2 * bits[index + 1] - 1)]
    times.append((len(bits) + idle) * unit)
    values.append(level * (2 * bits[-1] - 1))
    grid = np.arange(times[0], times[-1], step)
    return grid, np.interp(grid, times, values)


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

def test_prbs15_period_balance_and_run():
    bits = measure.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384
    assert measure.longest_run(bits[:32767]) == 15


def test_prbs15_refuses_zero_state():
    with pytest.raises(measure.MeasureError):
        measure.prbs15(10, state=0)


def test_longest_run():
    assert measure.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert measure.longest_run([1, 0, 0, 0, 0]) == 4


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_of_a_ramp_and_its_direction():
    t = np.linspace(0, 100e-12, 101)
    v = 0.7 * t / 100e-12
    assert measure.crossings(t, v, 0.35, rising=True) == pytest.approx([50e-12])
    assert measure.crossings(t, v, 0.35, rising=False).size == 0
    assert measure.crossings(t, v[::-1], 0.35, rising=False) == pytest.approx([50e-12])


def test_crossings_refuse_garbled_waveforms():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.5)


# ----------------------------------------------------------------------------
# Delay and alignment
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [123e-12, 246e-12])
def test_delay_of_a_shifted_pattern(lag):
    bits = measure.prbs15(200)
    t = np.arange(0, 200 * UNIT + 4e-9, 0.5e-12)
    v = 0.1 * measure.nrz(bits, 1e-9 + lag, UNIT, t)
    assert measure.delay(t, v, bits, 1e-9, UNIT) == pytest.approx(lag, abs=1e-12)


def test_delay_of_an_inverted_pattern_is_not_its_lag():
    bits = measure.prbs15(200)
    t = np.arange(0, 200 * UNIT + 4e-9, 0.5e-12)
    v = -0.1 * measure.nrz(bits, 1e-9 + 100e-12, UNIT, t)
    assert abs(measure.delay(t, v, bits, 1e-9, UNIT) - 100e-12) > 10e-12


def test_delay_refuses_a_short_waveform():
    bits = measure.prbs15(200)
    t = np.arange(0, 100 * UNIT, 0.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.delay(t, np.zeros_like(t), bits, 0.0, UNIT)


def test_align_finds_offset_and_counts_errors():
    sent = measure.prbs15(400)
    received = sent[5::8][:40].copy()
    received[[3, 17]] ^= 1
    assert measure.align(received, sent, 8, range(0, 64)) == (5, 2, 40)


def test_align_of_an_inverted_lane_reports_errors():
    sent = measure.prbs15(400)
    received = 1 - sent[5::8][:40]
    offset, errors, count = measure.align(received, sent, 8, range(0, 64))
    assert errors > 5


def test_align_refuses_empty_lane():
    with pytest.raises(measure.MeasureError):
        measure.align([], measure.prbs15(10), 8, range(4))


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def test_eye_height_and_width_of_jittered_nrz():
    bits = measure.prbs15(300)
    shifts = np.where(np.arange(300) % 2 == 0, 10e-12, -10e-12)
    t, v = staircase(bits, UNIT, shifts)
    centres = (np.arange(20, 280) + 0.5) * UNIT
    height, width = measure.eye(t, v, centres, bits[20:280], UNIT)
    assert height == pytest.approx(0.1, rel=1e-3)
    assert width == pytest.approx(UNIT - 20e-12, abs=1.5e-12)


def test_eye_of_inverted_data_is_closed():
    bits = measure.prbs15(300)
    t, v = staircase(bits, UNIT, np.zeros(300))
    centres = (np.arange(20, 280) + 0.5) * UNIT
    height, width = measure.eye(t, -v, centres, bits[20:280], UNIT)
    assert height == pytest.approx(-0.1, rel=1e-3)
    assert width == 0.0


def test_eye_width_about_a_late_sampling_phase():
    bits = measure.prbs15(300)
    t, v = staircase(bits, UNIT, np.zeros(300))
    late = (np.arange(20, 280) + 1) * UNIT - 5e-12
    height, width = measure.eye(t, v, late, bits[20:280], UNIT)
    assert height == pytest.approx(0.1, rel=1e-3)
    assert width == pytest.approx(0.5 * UNIT + 5e-12, abs=1.5e-12)


def test_eye_refuses_one_sided_bits():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.eye(t, np.ones_like(t), [0.4e-9, 0.5e-9], [1, 1], UNIT)


def test_worst_eye_in_both_orders():
    assert measure.worst_eye([(0.010, 50e-12), (0.008, 60e-12)]) == (0.008, 50e-12)
    assert measure.worst_eye([(0.008, 60e-12), (0.010, 50e-12)]) == (0.008, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.worst_eye([])


# ----------------------------------------------------------------------------
# Energy and settling
# ----------------------------------------------------------------------------

def test_energy_of_a_constant_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, 1e-3)
    assert measure.energy_per_bit(t, current, 0.7, 1e-9, 9e-9, 12e9) == pytest.approx(0.7e-3 / 12e9, rel=1e-6)


def test_energy_window_counts_only_its_span():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 1e-3, 3e-3)
    assert measure.energy_per_bit(t, current, 0.7, 5e-9, 10e-9, 12e9) == pytest.approx(3 * 0.7e-3 / 12e9, rel=1e-3)


def test_energy_refuses_a_window_outside_the_run():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, np.ones_like(t), 0.7, 5e-9, 12e-9, 12e9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_first_order_step(sign):
    t = np.linspace(0, 200e-12, 20001)
    tau = 10e-12
    v = sign * 0.1 * np.where(t < 50e-12, 0.0, 1 - np.exp(-(t - 50e-12) / tau))
    assert measure.settling(t, v, 50e-12, 200e-12) == pytest.approx(tau * np.log(20), abs=0.05e-12)


def test_settling_refuses_a_flat_waveform():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.settling(t, np.zeros_like(t), 0.1e-9, 0.9e-9)


# ----------------------------------------------------------------------------
# Lanes and word latency
# ----------------------------------------------------------------------------

def lanes_of(sent, offsets, count):
    return {lane: sent[offset::8][:count].copy() for lane, offset in offsets.items()}


def test_compare_lanes_of_a_clean_demultiplexer():
    sent = measure.prbs15(600)
    offsets = {f"lane{index}": 40 + (index * 3) % 8 for index in range(8)}
    found, errors, count = measure.compare_lanes(lanes_of(sent, offsets, 60), sent, 8, range(0, 100))
    assert found == offsets
    assert (errors, count) == (0, 480)


def test_compare_lanes_counts_flipped_bits():
    sent = measure.prbs15(600)
    offsets = {f"lane{index}": 40 + index for index in range(8)}
    levels = lanes_of(sent, offsets, 60)
    levels["lane3"][[5, 9, 30]] ^= 1
    _, errors, _ = measure.compare_lanes(levels, sent, 8, range(0, 100))
    assert errors == 3


def test_compare_lanes_with_a_repeated_lane_fails_every_bit():
    sent = measure.prbs15(600)
    offsets = {f"lane{index}": 40 + index for index in range(8)}
    levels = lanes_of(sent, offsets, 60)
    levels["lane7"] = levels["lane6"].copy()
    _, errors, count = measure.compare_lanes(levels, sent, 8, range(0, 100))
    assert errors == count


def test_compare_lanes_refuses_no_lanes():
    with pytest.raises(measure.MeasureError):
        measure.compare_lanes({}, measure.prbs15(10), 8, range(4))


def test_word_latency_of_a_known_pipeline():
    unit = 1.0
    # word clock edges every 8 UI, falling first, lanes at sample k holding bits 8k-3 .. 8k+4
    edges = np.arange(10) * 8.0 + 100.0
    falling = np.arange(10) % 2 == 0
    offsets = {f"lane{index}": index - 3 for index in range(8)}
    latency = measure.word_latency(edges, falling, offsets, 10.0, unit, 5.0, 200)
    # a word's first bit 8k-3 enters the pad at 10 + 5 + 8k - 3 and its word loads at 108 + 8k
    assert latency == pytest.approx(108 - 12)


def test_word_latency_follows_the_lanes_delay():
    edges = np.arange(10) * 8.0 + 100.0
    falling = np.arange(10) % 2 == 0
    early = {f"lane{index}": index for index in range(8)}
    late = {lane: offset - 8 for lane, offset in early.items()}
    assert measure.word_latency(edges, falling, early, 0.0, 1.0, 0.0, 200) == pytest.approx(108.0)
    assert measure.word_latency(edges, falling, late, 0.0, 1.0, 0.0, 200) == pytest.approx(116.0)


def test_word_latency_refuses_mismatched_edges():
    with pytest.raises(measure.MeasureError):
        measure.word_latency([1.0, 2.0], [True], {"lane0": 0}, 0.0, 1.0, 0.0, 10)


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def test_relative_error_of_equal_doubled_and_halved_figures():
    assert measure.relative_error_pct(0.05, 0.05) == 0.0
    assert measure.relative_error_pct(0.05, 0.10) == pytest.approx(50.0)
    assert measure.relative_error_pct(0.10, 0.05) == pytest.approx(100.0)


def test_relative_error_catches_a_swapped_sign():
    assert measure.relative_error_pct(-0.05, 0.05) == pytest.approx(200.0)


def test_relative_error_of_eyes_from_one_eye_function():
    unit = 100e-12
    bits = measure.prbs15(200)
    t, v = staircase(bits, unit, np.zeros(len(bits)))
    edges = (np.arange(20, 180) + 0.5) * unit
    transistor = measure.eye(t, v, edges, bits[20:180], unit)
    model = measure.eye(t, 0.5 * v, edges, bits[20:180], unit)
    assert measure.relative_error_pct(transistor[0], transistor[0]) == 0.0
    assert measure.relative_error_pct(model[0], transistor[0]) == pytest.approx(50.0, abs=0.5)
    swapped = measure.eye(t, -v, edges, bits[20:180], unit)
    assert measure.relative_error_pct(swapped[0], transistor[0]) > 100.0


def test_relative_error_refuses_a_shut_eye_and_garbage():
    with pytest.raises(measure.MeasureError):
        measure.relative_error_pct(0.01, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.relative_error_pct(float("nan"), 0.05)


# ----------------------------------------------------------------------------
# Pads' offset from the bits sent
# ----------------------------------------------------------------------------



def pads(bits, offset, start=2e-9, lag=1e-9, gain=0.15):
    """Pads driven through a pulse three bits long, plus a constant offset, sampled every picosecond."""
    t = np.arange(0.0, start + lag + (len(bits) + 8) * UNIT, 1e-12)
    levels = 2.0 * np.asarray(bits) - 1.0
    shape = np.array([0.2, 1.0, 0.35, -0.1])
    v = np.full(t.size, offset)
    for index, level in enumerate(levels):
        for tap, height in enumerate(shape):
            inside = (t >= start + lag + (index + tap) * UNIT) & (t < start + lag + (index + tap + 1) * UNIT)
            v[inside] += gain * height * level
    return t, v


def unbalanced_bits():
    bits = measure.prbs15(300)
    bits[:40] = 1
    return bits


@pytest.mark.parametrize("offset", [3e-3, -3e-3, 6e-3, 0.0])
def test_pad_offset_reads_the_offset_and_not_the_pattern(offset):
    bits = unbalanced_bits()
    t, v = pads(bits, offset)
    found = measure.pad_offset(t, v, bits, 2e-9, UNIT, 1e-9)
    assert found == pytest.approx(offset, abs=0.05e-3)
    assert abs(np.mean(v) - offset) > 5e-3


def test_pad_offset_refuses_short_garbled_or_cut_inputs():
    bits = unbalanced_bits()
    t, v = pads(bits, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.pad_offset(t, v, bits[:40], 2e-9, UNIT, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.pad_offset(t, v, np.where(bits == 1, 2, 0), 2e-9, UNIT, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.pad_offset(t[: t.size // 2], v[: t.size // 2], bits, 2e-9, UNIT, 1e-9)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.pad_offset(t, broken, bits, 2e-9, UNIT, 1e-9)

