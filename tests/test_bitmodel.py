# ----------------------------------------------------------------------------
# test_bitmodel.py    block figures, replay and stream of the bit model
# ----------------------------------------------------------------------------

import copy
import math

import numpy as np
import pytest

from benches import measure
from model.bitmodel import ERR_BIT, LANE_BIT, BlockError, Blocks, Receiver, synthetic_blocks
from model.bitmodel.receiver import CLOCK_EDGE, LAUNCH, half_height
from model.bitmodel.response import window_mean
from model.bitmodel.synthetic import ideal_blocks, stored

UNIT = 1 / 12e9
LEVEL = 0.1
DELAY = 0.3e-9
CODES = {"ctle": 50, "tap": 0, "thr": 40, "ofs_even": 32, "ofs_odd": 32, "ofs_err": 32}


@pytest.fixture(scope="module")
def ideal():
    return Receiver(Blocks.from_dict(ideal_blocks(level=LEVEL, delay=DELAY)))


def pattern(count=300):
    return measure.prbs15(count, state=0x1234)


def decided_bits(rx, result, name, start, delay):
    """Decisions of one slicer placed against the bits sent, by the time they sample."""
    blocks = rx.blocks
    index = np.floor((result[f"edges_{name}"] + blocks.sampling_delay - start - delay) / rx.unit).astype(int)
    return index, result[f"decisions_{name}"]


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def garble(figures, path, action):
    figures = copy.deepcopy(figures)
    *parents, last = path.split(".")
    table = figures
    for key in parents:
        table = table[key]
    action(table, last)
    return figures


def invert(table, key):
    table[key]["re"] = [-value for value in table[key]["re"]]
    table[key]["im"] = [-value for value in table[key]["im"]]


def invert_gain_stage(table, key):
    invert(table[key], "response")
    for sweep in ("sweep_out_up_v", "sweep_out_down_v"):
        table[key][sweep] = [-value for value in table[key][sweep]]


def invert_summer(table, key):
    invert(table["summer"], "response")
    table["summer"]["sweep_out_v"] = [-value for value in table["summer"]["sweep_out_v"]]


def halve_sweep(table, key):
    for sweep in ("sweep_out_up_v", "sweep_out_down_v"):
        table[key][sweep] = [value / 2 for value in table[key][sweep]]


def invert_sweep(table, key):
    for sweep in ("sweep_out_up_v", "sweep_out_down_v"):
        table[key][sweep] = [-value for value in table[key][sweep]]


def invert_ctle(table, key):
    for code in table[key]:
        invert(table[key], code)
    invert_sweep(table, "ctle_sweep")


def ctle_curve(figures, pads, outputs):
    figures["ctle_sweep"].update(sweep_in_v=list(pads), sweep_out_up_v=list(outputs), sweep_out_down_v=list(outputs))
    return figures


@pytest.mark.parametrize("path", ["channel_response", "ctle.50", "ctle_sweep", "ctle_sweep.sweep_out_up_v",
                                  "ctle_sweep.code", "gain_stage.sweep_out_down_v", "summer.tap_v",
                                  "summer.tap_settle_fraction", "slicer.aperture_s", "slicer.threshold_balance_v",
                                  "clock.buffer_delay_s", "channel_response.im"])
def test_a_missing_figure_is_refused_by_name(path):
    figures = garble(ideal_blocks(), path, lambda table, key: table.pop(key))
    with pytest.raises(BlockError, match=path.replace(".", r"\.")):
        Blocks.from_dict(figures)


def test_a_value_that_is_not_a_number_is_refused():
    def spoil(table, key):
        table[key][3] = math.nan
    with pytest.raises(BlockError, match=r"channel_response\.re"):
        Blocks.from_dict(garble(ideal_blocks(), "channel_response.re", spoil))
    with pytest.raises(BlockError, match=r"slicer\.sampling_delay_s"):
        Blocks.from_dict(garble(ideal_blocks(), "slicer.sampling_delay_s",
                                lambda table, key: table.__setitem__(key, math.inf)))


def test_a_figure_of_the_wrong_length_is_refused():
    with pytest.raises(BlockError, match=r"summer\.tap_v holds 1 values, not 2"):
        Blocks.from_dict(garble(ideal_blocks(), "summer.tap_v", lambda table, key: table[key].pop()))
    with pytest.raises(BlockError, match=r"ctle\.50\.im"):
        Blocks.from_dict(garble(ideal_blocks(), "ctle.50.im", lambda table, key: table[key].pop()))


@pytest.mark.parametrize("path", ["channel_response.freq_hz", "ctle_sweep.sweep_in_v", "gain_stage.sweep_in_v",
                                  "summer.tap_settle_time_s", "slicer.trim_codes"])
def test_a_vector_out_of_order_is_refused(path):
    def swap(table, key):
        table[key][1], table[key][2] = table[key][2], table[key][1]
    with pytest.raises(BlockError, match=path.replace(".", r"\.")):
        Blocks.from_dict(garble(ideal_blocks(), path, swap))


def test_a_response_short_of_100_ghz_or_on_a_coarse_grid_is_refused():
    def cut(table, key):
        for name in ("freq_hz", "re", "im"):
            table[key][name] = table[key][name][:500]
    with pytest.raises(BlockError, match="under 100 GHz"):
        Blocks.from_dict(garble(ideal_blocks(), "summer.response", cut))

    def thin(table, key):
        for name in ("freq_hz", "re", "im"):
            table[key][name] = table[key][name][::2]
    with pytest.raises(BlockError, match="linear grid"):
        Blocks.from_dict(garble(ideal_blocks(), "summer.response", thin))


def test_a_gain_stage_whose_response_and_sweep_disagree_is_refused():
    with pytest.raises(BlockError, match="gain_stage.response has a DC gain of -1"):
        Blocks.from_dict(garble(ideal_blocks(), "gain_stage.response", invert))

    with pytest.raises(BlockError, match="slope of 0.5"):
        Blocks.from_dict(garble(ideal_blocks(), "gain_stage", halve_sweep))


def test_a_ctle_sweep_that_is_garbled_or_disagrees_with_its_code_is_refused():
    def spoil(table, key):
        table[key][5] = math.nan
    with pytest.raises(BlockError, match=r"ctle_sweep\.sweep_out_down_v"):
        Blocks.from_dict(garble(ideal_blocks(), "ctle_sweep.sweep_out_down_v", spoil))
    with pytest.raises(BlockError, match=r"ctle_sweep\.sweep_out_up_v holds 40 values, not 41"):
        Blocks.from_dict(garble(ideal_blocks(), "ctle_sweep.sweep_out_up_v", lambda table, key: table[key].pop()))
    with pytest.raises(BlockError, match="ctle_sweep has a slope of -0.25"):
        Blocks.from_dict(garble(ideal_blocks(), "ctle_sweep", invert_sweep))
    with pytest.raises(BlockError, match="ctle_sweep has a slope of 0.125"):
        Blocks.from_dict(garble(ideal_blocks(), "ctle_sweep", halve_sweep))
    with pytest.raises(BlockError, match="ctle_sweep.code = 51"):
        Blocks.from_dict(garble(ideal_blocks(), "ctle_sweep.code", lambda table, key: table.__setitem__(key, 51)))


def test_codes_outside_the_measured_ones_are_refused(ideal):
    with pytest.raises(BlockError, match="CTLE code 51"):
        ideal.replay([1.0, -1.0], 0.0, dict(CODES, ctle=51), 0.0, 1e-9)
    with pytest.raises(BlockError, match="six-bit"):
        ideal.check_codes(dict(CODES, tap=64))
    figures = ideal_blocks()
    figures["summer"]["tap_codes"] = [0, 40]
    blocks = Blocks.from_dict(figures)
    with pytest.raises(BlockError, match="outside the measured codes"):
        blocks.tap_voltage(41)


# ----------------------------------------------------------------------------
# Block lookups
# ----------------------------------------------------------------------------

def test_compression_follows_the_mean_sweep_and_clamps():
    figures = ideal_blocks()
    figures["gain_stage"].update(sweep_in_v=[-0.2, -0.1, 0.0, 0.1, 0.2],
                                 sweep_out_up_v=[-0.18, -0.1, 0.004, 0.1, 0.17],
                                 sweep_out_down_v=[-0.18, -0.1, -0.002, 0.104, 0.17])
    blocks = Blocks.from_dict(figures)
    # unit small-signal gain, so the linear output is the sweep input
    assert blocks.compress(0.0) == pytest.approx(0.001)
    assert blocks.compress(0.05) == pytest.approx((0.001 + 0.102) / 2)
    assert blocks.compress(0.5) == pytest.approx(0.17)
    assert blocks.compress(-0.5) == pytest.approx(-0.18)


def test_ctle_compression_follows_a_tanh_of_known_gain_and_limit():
    pads = np.linspace(-1.0, 1.0, 2001)
    blocks = Blocks.from_dict(ctle_curve(ideal_blocks(level=LEVEL), pads, 0.15 * np.tanh(0.25 * pads / 0.15)))
    # linear outputs are the small-signal gain times the pads, so the curve reads 0.15 tanh(linear / 0.15)
    assert blocks.ctle_sweep_gain() == pytest.approx(0.25, rel=1e-4)
    assert blocks.compress_ctle(0.05) == pytest.approx(0.15 * math.tanh(0.05 / 0.15), rel=1e-4)
    assert blocks.compress_ctle(-0.2) == pytest.approx(-0.15 * math.tanh(0.2 / 0.15), rel=1e-4)
    assert blocks.compress_ctle(0.5) == pytest.approx(0.15 * math.tanh(0.25 / 0.15), rel=1e-4)


def test_an_identity_ctle_curve_leaves_a_waveform_unchanged():
    pads = np.linspace(-1.0, 1.0, 41)
    blocks = Blocks.from_dict(ctle_curve(ideal_blocks(level=0.5 * 0.8), pads, pads))
    wave = 0.6 * np.sin(np.linspace(0, 20, 997)) * np.cos(np.linspace(0, 3, 997))
    assert blocks.compress_ctle(wave) == pytest.approx(wave, abs=1e-12)


def test_the_error_slicer_takes_its_threshold_from_the_measured_balance_points():
    figures = ideal_blocks()
    figures["slicer"].update(threshold_codes=[0, 32, 63], threshold_balance_v=[-0.14, 0.006, 0.16],
                             trim_codes=[0, 32, 63], trim_balance_v=[0.07, 0.002, -0.05])
    blocks = Blocks.from_dict(figures)
    assert blocks.error_balance(32, 32) == pytest.approx(0.006)
    assert blocks.error_balance(48, 32) == pytest.approx(0.006 + 0.154 * 16 / 31)
    assert blocks.error_balance(32, 0) == pytest.approx(0.006 + 0.068)
    assert blocks.error_balance(16, 63) == pytest.approx(-0.14 + 0.146 * 16 / 32 - 0.052)


# ----------------------------------------------------------------------------
# Sampling phase and replay
# ----------------------------------------------------------------------------

def test_sampling_phase_puts_the_slicer_edge_mid_bit(ideal):
    # a bit launched at 0 is centred at DELAY + UI/2, the slicer clock edge is 7.5 ps and the buffer after the delay
    expected = (DELAY + UNIT / 2 - 20e-12 - 7.5e-12) % UNIT + UNIT
    assert ideal.sampling_phase(50) == pytest.approx(expected, abs=0.5e-12)


def phase_of(rx, centre):
    """ck0 delay that puts the slicer edge on a summer instant this long after a bit's launch."""
    return (centre - rx.blocks.buffer_delay - CLOCK_EDGE / 2) % UNIT + UNIT


def with_channel(figures, delay, direct=1.0, corner=300e6, sign=1.0):
    """A channel of pure delay whose response is direct part flat and the rest through a single pole."""
    freq = np.asarray(figures["channel_response"]["freq_hz"])
    shape = direct + (1 - direct) / (1 + 1j * freq / corner)
    figures["channel_response"] = stored(sign * 0.5 * np.exp(-2j * np.pi * freq * delay) * shape, freq)
    return figures


def test_sampling_phase_finds_a_one_that_arrives_after_the_lead_in():
    # 2.2 ns is more than the 16 UI of preamble, so the preamble's own edge
    # reaches the summer inside the window, ahead of the one
    delay = 2.2e-9
    rx = Receiver(Blocks.from_dict(with_channel(ideal_blocks(level=LEVEL, delay=DELAY), delay)))
    assert rx.sampling_phase(50) == pytest.approx(phase_of(rx, delay + UNIT / 2), abs=0.5e-12)


def test_sampling_phase_of_a_summer_still_settling_is_the_isolated_ones_centre():
    # a tenth of the channel direct and the rest through 300 MHz: at the
    # lowest point of the window the summer lies above the one's peak
    rx = Receiver(Blocks.from_dict(with_channel(ideal_blocks(level=LEVEL, delay=DELAY), DELAY, direct=0.1)))
    t, pulse = rx.pulse(50)
    top = int(np.argmax(pulse))
    half = pulse[top] / 2
    rise = np.interp(half, pulse[:top + 1], t[:top + 1])
    fall = np.interp(-half, -pulse[top:], t[top:])
    centre = (rise + fall) / 2 - LAUNCH
    assert fall - rise > 1.5 * UNIT
    assert rx.sampling_phase(50) == pytest.approx(phase_of(rx, centre), abs=0.5e-12)


def test_sampling_phase_without_any_rising_one_is_still_a_phase():
    rx = Receiver(Blocks.from_dict(with_channel(ideal_blocks(level=LEVEL, delay=DELAY), DELAY, sign=-1.0)))
    assert UNIT <= rx.sampling_phase(50) < 2 * UNIT


@pytest.mark.parametrize("rise, fall", [(3, 9), (9, 3)])
def test_half_height_centre_lies_between_both_unequal_edges(rise, fall):
    t = np.arange(40.0)
    wave = np.interp(t, [10, 10 + rise, 10 + rise + fall], [0, 2, 0])
    centre, top, span = half_height(t, wave, t > 5, 0.0)
    assert top == 10 + rise
    assert span == (10 + rise / 2 - 0.5, 10 + rise + fall / 2 + 0.5)
    assert centre == pytest.approx(10 + (3 * rise + fall) / 4)
    assert half_height(t, wave - 1.0, t > 5, -1.0)[0] == pytest.approx(centre)


def test_half_height_gives_no_centre_to_a_wave_that_never_falls_back_or_rises():
    t = np.arange(40.0)
    step = np.interp(t, [10, 14], [0, 2])
    centre, top, span = half_height(t, step, t > 5, 0.0)
    assert centre is None and span is None and step[top] == 2
    assert half_height(t, -np.interp(t, [10, 12, 14], [0, 2, 0]), t > 5, 0.0)[0] is None


def test_replay_of_a_delay_only_channel_decides_the_bits_sent(ideal):
    bits = pattern()
    start = 20 * UNIT
    delay = ideal.sampling_phase(50)
    result = ideal.replay(2.0 * bits - 1, start, CODES, delay, start + (bits.size + 20) * UNIT)
    checked = 0
    for name in ("even", "odd", "err"):
        index, decisions = decided_bits(ideal, result, name, start, DELAY)
        inside = (index >= 0) & (index < bits.size)
        assert np.array_equal(decisions[inside], bits[index[inside]]), name
        checked += np.count_nonzero(inside)
    assert checked > 1.4 * bits.size
    assert np.diff(result["ck0"]) == pytest.approx(2 * UNIT * np.ones(result["ck0"].size - 1))
    assert result["ck180"][0] - result["ck0"][0] == pytest.approx(UNIT)
    assert result["edges_even"][0] - result["ck0"][0] == pytest.approx(20e-12)


@pytest.mark.parametrize("path, action", [("channel_response", invert), ("ctle", invert_ctle),
                                          ("gain_stage", invert_gain_stage), ("summer", invert_summer)])
def test_replay_inverts_its_decisions_when_a_response_changes_sign(ideal, path, action):
    swapped = Receiver(Blocks.from_dict(garble(ideal_blocks(level=LEVEL, delay=DELAY), path, action)))
    bits = pattern(120)
    start = 20 * UNIT
    result = swapped.replay(2.0 * bits - 1, start, CODES, ideal.sampling_phase(50), start + (bits.size + 20) * UNIT)
    index, decisions = decided_bits(swapped, result, "even", start, DELAY)
    inside = (index >= 0) & (index < bits.size)
    assert np.array_equal(decisions[inside], 1 - bits[index[inside]])


def test_a_hard_limit_at_the_ctle_output_caps_the_summer_level():
    # pads at +-0.4 V and a CTLE of 0.25 make a 100 mV level, which a limit at 60 mV cuts
    pads = np.linspace(-1.0, 1.0, 401)
    free = Receiver(Blocks.from_dict(ideal_blocks(level=LEVEL, delay=DELAY)))
    limited = Receiver(Blocks.from_dict(ctle_curve(ideal_blocks(level=LEVEL, delay=DELAY), pads,
                                                   np.clip(0.25 * pads, -0.06, 0.06))))
    bits = pattern(120)
    start = 20 * UNIT
    delay = limited.sampling_phase(50)
    levels = {}
    for name, rx in (("free", free), ("limited", limited)):
        result = rx.replay(2.0 * bits - 1, start, CODES, delay, start + (bits.size + 20) * UNIT)
        index, decisions = decided_bits(rx, result, "even", start, DELAY)
        inside = (index >= 0) & (index < bits.size)
        assert np.array_equal(decisions[inside], bits[index[inside]])
        during = (result["t"] > start + DELAY) & (result["t"] < start + DELAY + bits.size * UNIT)
        levels[name] = (result["even"][during].max(), result["even"][during].min())
    assert levels["free"] == pytest.approx((0.1, -0.1), abs=2e-3)
    assert levels["limited"] == pytest.approx((0.06, -0.06), abs=2e-3)

    # the stream is limited alike, and the small-signal pulse is not
    main = limited.sampled_main(2.0 * bits - 1, 50)
    assert np.abs(main) == pytest.approx(0.06 * np.ones(bits.size), abs=1e-3)
    assert limited.pulse(50)[1].max() == pytest.approx(0.1, abs=1e-3)


def test_replay_closes_each_tap_on_the_other_phase():
    rx = Receiver(Blocks.from_dict(ideal_blocks(level=LEVEL, delay=DELAY, echo=0.2)))
    bits = pattern(200)
    start = 20 * UNIT
    delay = rx.sampling_phase(50)
    spreads = {}
    for tap in (0, 20):
        result = rx.replay(2.0 * bits - 1, start, dict(CODES, tap=tap), delay, start + (bits.size + 20) * UNIT)
        for name in ("even", "odd"):
            times = result[f"edges_{name}"]
            index = np.floor((times + rx.blocks.sampling_delay - start - DELAY) / UNIT).astype(int)
            inside = (index >= 2) & (index < bits.size)
            samples = window_mean(result["t"], result[name], times[inside] + rx.blocks.sampling_delay,
                                  rx.blocks.aperture)
            ones = samples[bits[index[inside]] == 1]
            spreads[tap, name] = ones.max() - ones.min()
    # tap 20 is 20 mV, the post-cursor 20% of 100 mV, so the ones collapse onto one level
    assert spreads[0, "even"] == pytest.approx(0.04, abs=1e-3)
    assert spreads[0, "odd"] == pytest.approx(0.04, abs=1e-3)
    assert spreads[20, "even"] < 1e-3
    assert spreads[20, "odd"] < 1e-3


# ----------------------------------------------------------------------------
# Stream
# ----------------------------------------------------------------------------

def test_lanes_carry_the_bits_sent_in_their_stated_positions(ideal):
    assert LANE_BIT == [0, 1, 2, 3, 4, 5, 6, 7]
    assert ERR_BIT == [0, 2, 4, 6]
    bits = measure.prbs15(1024, state=0x0F0F)
    stream = ideal.stream(bits, noise_rms=0.0)
    stream.set_codes(CODES)
    for word in range(40):
        lane, err, sent = stream.half_word()
        expected = sum(int(bits[8 * word + k]) << k for k in range(8))
        assert sent == expected
        assert lane == sent
        # threshold 34 mV, under the 100 mV level
        assert err == sum(int(bits[8 * word + ERR_BIT[j]]) << j for j in range(4))


def test_err_reads_zero_when_the_threshold_is_above_the_level(ideal):
    stream = ideal.stream(measure.prbs15(512), noise_rms=0.0)
    stream.set_codes(dict(CODES, thr=60))
    assert all(stream.half_word()[1] == 0 for _ in range(30))


def test_codes_take_effect_for_the_following_half_word(ideal):
    stream = ideal.stream(np.ones(64, dtype=int), noise_rms=0.0)
    stream.set_codes(CODES)
    assert stream.half_word()[0] == 0xFF
    stream.set_codes(CODES, zero=True)
    assert stream.half_word()[0] == 0x00


def even_density(stream, code):
    stream.set_codes(dict(CODES, ofs_even=code), zero=True)
    ones = sum(bin(stream.half_word()[0] & 0x55).count("1") for _ in range(16))
    return ones / 64


def test_a_planted_offset_beyond_the_trim_range_pins_the_ones_density(ideal):
    bits = measure.prbs15(4096)
    free = ideal.stream(bits, noise_rms=1.5e-3, seed=3)
    densities = [even_density(free, code) for code in range(64)]
    assert densities[0] == 0 and densities[63] == 1
    high = ideal.stream(bits, noise_rms=1.5e-3, seed=3, offsets={"even": 0.1})
    low = ideal.stream(bits, noise_rms=1.5e-3, seed=3, offsets={"even": -0.1})
    assert all(even_density(high, code) == 0 for code in range(64))
    assert all(even_density(low, code) == 1 for code in range(64))


def zeroed_pairs(stream, words=64):
    """Even data and error decisions of a zeroed summer, in time order, from the half-words' raw bits."""
    from model.bitmodel.receiver import ERR_BIT, LANE_BIT
    even, error = [], []
    for _ in range(words):
        lane, err, _ = stream.half_word()
        decided = {LANE_BIT[k]: lane >> k & 1 for k in range(8)}
        errors = {ERR_BIT[j]: err >> j & 1 for j in range(4)}
        even += [decided[k] for k in range(0, 8, 2)]
        error += [errors[k] for k in range(0, 8, 2)]
    return even, error


def test_partner_coupling_moves_each_balance_against_the_other_slicers_last_decision(ideal):
    # Balanced slicers, 10 mV of coupling and 1 mV of noise: a one from the
    # partner raises the balance, so the next decision is a zero.
    offsets = {"even": -ideal.blocks.trim_balance(32), "err": -ideal.blocks.error_balance(32, 32)}
    stream = ideal.stream(pattern(), noise_rms=1e-3, seed=5, offsets=offsets, coupling=10e-3)
    stream.set_codes(CODES, zero=True)
    even, error = zeroed_pairs(stream)
    assert all(even[n] != error[n - 1] for n in range(1, len(even)))
    assert all(error[n] != even[n - 1] for n in range(1, len(even)))

    # Opposite sign: each slicer follows its partner's last decision
    stream = ideal.stream(pattern(), noise_rms=1e-3, seed=5, offsets=offsets, coupling=-10e-3)
    stream.set_codes(CODES, zero=True)
    even, error = zeroed_pairs(stream)
    assert all(even[n] == error[n - 1] for n in range(1, len(even)))

    # No coupling: about half of the pairs agree
    stream = ideal.stream(pattern(), noise_rms=1e-3, seed=5, offsets=offsets)
    stream.set_codes(CODES, zero=True)
    even, error = zeroed_pairs(stream)
    agree = sum(even[n] == error[n - 1] for n in range(1, len(even))) / (len(even) - 1)
    assert 0.35 < agree < 0.65


def test_a_stuck_dac_holds_its_balance_whatever_code_it_is_given(ideal):
    stream = ideal.stream(pattern(), noise_rms=0.0, stuck={"odd": 20})
    for code in (0, 32, 63):
        stream.set_codes(dict(CODES, ofs_odd=code, ofs_even=code))
        assert stream.balance[1] == ideal.blocks.trim_balance(20)
        assert stream.balance[0] == ideal.blocks.trim_balance(code)


def test_a_stream_refuses_a_garbled_coupling_or_stuck_dac(ideal):
    for coupling in ("1e-3", float("nan"), True):
        with pytest.raises(ValueError, match="coupling"):
            ideal.stream(pattern(), coupling=coupling)
    for stuck in ({"data": 3}, {"even": 64}, {"err": -1}, {"odd": 2.0}):
        with pytest.raises(ValueError, match="stuck"):
            ideal.stream(pattern(), stuck=stuck)


def test_a_stream_refuses_an_unknown_offset_and_a_half_word_before_its_codes(ideal):
    with pytest.raises(ValueError, match="unknown offsets"):
        ideal.stream(pattern(), offsets={"data": 0.01})
    with pytest.raises(RuntimeError, match="set_codes"):
        ideal.stream(pattern()).half_word()


def test_stream_samples_agree_with_a_replay_of_the_same_pattern():
    rx = Receiver(Blocks.from_dict(synthetic_blocks("long")))
    period = measure.prbs15(600, state=0x2A2A)
    main = rx.sampled_main(2.0 * period - 1, 53)

    # two periods run first, so the replay's own history matches the repeating pattern
    levels = 2.0 * np.tile(period, 3) - 1
    start = 20 * rx.unit
    delay = rx.sampling_phase(53)
    result = rx.replay(levels, start, dict(CODES, ctle=53), delay, start + levels.size * rx.unit)
    times = np.sort(np.concatenate((result["edges_even"], result["edges_odd"])))
    instants = times + rx.blocks.sampling_delay
    index = np.round((instants - start - rx.sampling_offset(53, delay)) / rx.unit).astype(int) - 2 * period.size
    inside = (index >= 0) & (index < period.size)
    samples = window_mean(result["t"], result["even"], instants[inside], rx.blocks.aperture)
    assert np.max(np.abs(samples - main[index[inside]])) < 0.5e-3
    assert np.ptp(main) > 0.1


# ----------------------------------------------------------------------------
# Summer compression
# ----------------------------------------------------------------------------

def test_summer_compression_follows_its_sweep_and_clamps():
    figures = synthetic_blocks("long")
    sweep = np.linspace(-0.4, 0.4, 81)
    figures["summer"]["sweep_in_v"] = sweep.tolist()
    gain = Blocks.from_dict(synthetic_blocks("long")).summer_response.flat_band()
    figures["summer"]["sweep_out_v"] = (0.1 * np.tanh(gain * sweep / 0.1)).tolist()
    blocks = Blocks.from_dict(figures)
    assert blocks.compress_summer(0.05) == pytest.approx(0.1 * np.tanh(0.5), rel=0.02)
    assert blocks.compress_summer(-0.05) == pytest.approx(-0.1 * np.tanh(0.5), rel=0.02)
    assert blocks.compress_summer(10.0) == pytest.approx(0.1 * np.tanh(gain * 0.4 / 0.1))


def test_summer_sweep_missing_or_sign_swapped_is_refused():
    figures = synthetic_blocks("long")
    del figures["summer"]["sweep_out_v"]
    with pytest.raises(BlockError):
        Blocks.from_dict(figures)
    figures = synthetic_blocks("long")
    figures["summer"]["sweep_out_v"] = [-value for value in figures["summer"]["sweep_out_v"]]
    with pytest.raises(BlockError):
        Blocks.from_dict(figures)
