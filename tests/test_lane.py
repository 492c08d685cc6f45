# ----------------------------------------------------------------------------
# test_lane.py    lane bench pattern, stimulus and waveform reading
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import lane, measure


def test_pattern_holds_a_run_of_fifteen_and_a_centred_start():
    start, bits = lane.pattern()
    assert len(bits) == lane.TOTAL_UI - lane.IDLE_UI
    assert measure.longest_run(bits) >= 15
    assert abs(2 * int(bits[:107].sum()) - 107) <= 3


def test_pattern_refuses_a_window_without_the_run():
    with pytest.raises(lane.LaneError):
        lane.pattern(start=1)


def test_pwl_edges_sit_on_bit_boundaries():
    points = lane.pwl([-1.0, 1.0, 1.0, -1.0], start=1e-9, unit=100e-12, edge=20e-12)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # idle at zero, then -1 from the first boundary, +1 from the second, -1 from the fourth
    assert np.interp(1.05e-9, times, [value for _, value in points]) == -1.0
    assert np.interp(1.15e-9, times, [value for _, value in points]) == 1.0
    assert np.interp(1.35e-9, times, [value for _, value in points]) == -1.0
    assert np.interp(0.5e-9, times, [value for _, value in points]) == 0.0


def test_code_sources_follow_the_bits():
    lines = lane.code_sources({"ctle": 5, "tap": 0, "thr": 63, "ofs_even": 32, "ofs_odd": 1, "ofs_err": 2})
    assert "rc_ctle0 ctle0 vdd 2200" in lines
    assert "rc_ctle1 ctle1 0 2200" in lines
    assert "rc_ctle2 ctle2 vdd 2200" in lines
    assert "rc_ofe5 ofe5 vdd 2200" in lines
    assert "rc_ofe4 ofe4 0 2200" in lines


def test_code_sources_refuse_a_code_of_seven_bits():
    with pytest.raises(lane.LaneError):
        lane.code_sources({"ctle": 64, "tap": 0, "thr": 0, "ofs_even": 0, "ofs_odd": 0, "ofs_err": 0})


BLOCKS = len(lane.BLOCK_SUPPLIES)


def write(path, rows, names):
    header = (" time " + " ".join(f"v({name})" for name in names) + " "
              + " ".join(f"i({source})" for source in lane.BLOCK_SUPPLIES.values()) + " i(vdd)\n")
    path.write_text(header + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_read_gives_supply_current_as_delivered(tmp_path):
    names = ["a", "b"]
    blocks = [[1e-4, 2e-4, 3e-4, 4e-4], [5e-4, 6e-4, 7e-4, 8e-4]]
    write(tmp_path / "lane.txt", [[0, 0.1, 0.2, *blocks[0], -1e-3], [1e-9, 0.3, 0.4, *blocks[1], -2e-3]], names)
    t, waves = lane.read(tmp_path / "lane.txt", 1e-9, names)
    assert waves["supply"] == pytest.approx([1e-3, 2e-3])
    assert waves["b"] == pytest.approx([0.2, 0.4])
    # the zero-volt sources carry the current into each block, in the listed order
    assert waves["supply_frontend"] == pytest.approx([1e-4, 5e-4])
    assert waves["supply_demux"] == pytest.approx([4e-4, 8e-4])


def test_read_refuses_a_short_run(tmp_path):
    names = ["a"]
    write(tmp_path / "lane.txt", [[0, 0.1, *[0] * BLOCKS, -1e-3], [0.5e-9, 0.3, *[0] * BLOCKS, -2e-3]], names)
    with pytest.raises(lane.LaneError):
        lane.read(tmp_path / "lane.txt", 1e-9, names)


def test_read_refuses_missing_garbled_and_nan_files(tmp_path):
    names = ["a"]
    with pytest.raises(lane.LaneError):
        lane.read(tmp_path / "absent.txt", 1e-9, names)
    (tmp_path / "garbled.txt").write_text(" time v(a) i(vdd)\n0 0.1 zero\n")
    with pytest.raises(lane.LaneError):
        lane.read(tmp_path / "garbled.txt", 1e-9, names)
    write(tmp_path / "nan.txt", [[0, float("nan"), *[0] * BLOCKS, 0], [1e-9, 0.1, *[0] * BLOCKS, 0]], names)
    with pytest.raises(lane.LaneError):
        lane.read(tmp_path / "nan.txt", 1e-9, names)
    write(tmp_path / "narrow.txt", [[0, 0], [1e-9, 0]], [])
    with pytest.raises(lane.LaneError):
        lane.read(tmp_path / "narrow.txt", 1e-9, names)


def test_check_end_refuses_a_run_that_stopped_early():
    lane.check_end("run_end = 5.8333e-08\n", 5.8333e-08)
    with pytest.raises(lane.LaneError):
        lane.check_end("run_end = 7.49e-09\n", 5.8333e-08)
    with pytest.raises(lane.LaneError):
        lane.check_end("No. of Data Rows : 2317\n", 5.8333e-08)
    with pytest.raises(lane.LaneError):
        lane.check_end("run_end = nonsense\n", 5.8333e-08)


# ----------------------------------------------------------------------------
# Gearbox flops and err lanes
# ----------------------------------------------------------------------------

def lane_waves(period, count, first_half, second_half, step=1e-12, moved=None):
    """Word clock starting high, and lane outputs that change a quarter period after each edge.

    The falling edge of cycle k takes first_half[k] and the next rising edge second_half[k]. moved = (output,
    capture, shift) moves the change that leads to one capture by shift.
    """
    t = np.arange(0, count * period, step)
    waves = {"ck750": 0.7 * ((t % period) < period / 2)}
    for index, name in enumerate(lane.OUTPUTS):
        wave = np.zeros_like(t)
        for cycle in range(count):
            for half, value in ((0, first_half[cycle][index]), (1, second_half[cycle][index])):
                capture = 2 * cycle + half
                change = cycle * period + period / 4 + half * period / 2
                if moved and moved[0] == name and moved[1] == capture:
                    change += moved[2]
                wave[t >= change] = 0.7 * value
        waves[f"out_{name}"] = wave
    return t, waves


def test_lane_samples_read_both_edges_in_time_order():
    period = 1 / 750e6
    rng = np.random.default_rng(3)
    first_half = rng.integers(0, 2, (6, 12))
    second_half = rng.integers(0, 2, (6, 12))
    t, waves = lane_waves(period, 6, first_half, second_half)
    edges, kinds, levels, (setup, hold) = lane.lane_samples(t, waves, 0.7, 0.0)
    assert kinds[0] and not kinds[1]
    for index, name in enumerate(lane.OUTPUTS):
        expected = np.ravel(np.column_stack((first_half[:, index], second_half[:, index])))[:edges.size]
        assert np.array_equal(levels[name], expected)
    assert setup == pytest.approx(period / 4, abs=3e-12)
    assert hold == pytest.approx(period / 4, abs=3e-12)


def test_lane_samples_mark_a_change_inside_the_capture_window():
    period = 1 / 750e6
    first_half = np.tile([0, 1], (6, 6))
    second_half = 1 - first_half
    late = period / 4 - 30e-12
    t, waves = lane_waves(period, 6, first_half, second_half, moved=("lane3", 4, late))
    _, _, levels, (setup, hold) = lane.lane_samples(t, waves, 0.7, 0.0)
    assert levels["lane3"][4] == 2
    assert np.count_nonzero(levels["lane3"] == 2) == 1
    assert all(np.all(levels[name] < 2) for name in lane.OUTPUTS if name != "lane3")
    assert setup == pytest.approx(30e-12, abs=3e-12)
    assert hold == pytest.approx(period / 4, abs=3e-12)

    early = -(period / 4 - 50e-12)
    t, waves = lane_waves(period, 6, first_half, second_half, moved=("err0", 3, early))
    _, _, levels, (_, hold) = lane.lane_samples(t, waves, 0.7, 0.0)
    assert levels["err0"][2] == 2
    assert hold == pytest.approx(50e-12, abs=3e-12)


def test_lane_samples_refuse_a_stopped_word_clock():
    t = np.arange(0, 4e-9, 1e-12)
    waves = {"ck750": np.zeros_like(t)} | {f"out_{name}": np.zeros_like(t) for name in lane.OUTPUTS}
    with pytest.raises(lane.LaneError):
        lane.lane_samples(t, waves, 0.7, 0.0)


def test_clock_points_match_a_pulse_source():
    points = lane.clock_points(100e-12, 166.7e-12, 15e-12, 400e-12)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[:6] == [(0.0, 0.0), (100e-12, 0.0), (115e-12, 1.0), (pytest.approx(183.35e-12), 1.0),
                          (pytest.approx(198.35e-12), 0.0), (pytest.approx(266.7e-12), 0.0)]
    inverted = lane.clock_points(100e-12, 166.7e-12, 15e-12, 400e-12, inverted=True)
    assert [level for _, level in inverted] == [1.0 - level for _, level in points]
    assert times[-1] >= 400e-12 + 166.7e-12


def test_error_agreement_finds_the_stated_position():
    rng = np.random.default_rng(5)
    model_errors = {bit: int(rng.integers(0, 2)) for bit in range(0, 400, 2)}
    offsets = {"lane0": 16}
    levels = {}
    for index, name in enumerate(lane.ERRS[::-1]):
        bits = 16 + 2 * index + 8 * np.arange(40)
        levels[name] = np.array([model_errors[bit] for bit in bits], dtype=np.int8)
    scores = lane.error_agreement(levels, offsets, model_errors)
    assert scores[0][0] == 100.0
    assert all(scores[shift][0] < 80.0 for shift in scores if shift)


def test_error_agreement_sees_samples_two_bits_late():
    rng = np.random.default_rng(6)
    model_errors = {bit: int(rng.integers(0, 2)) for bit in range(0, 400, 2)}
    levels = {}
    for index, name in enumerate(lane.ERRS[::-1]):
        bits = 16 + 2 * index - 2 + 8 * np.arange(40)
        levels[name] = np.array([model_errors[bit] for bit in bits], dtype=np.int8)
    scores = lane.error_agreement(levels, {"lane0": 16}, model_errors)
    assert max(scores, key=lambda shift: scores[shift][0]) == -2


def test_error_agreement_refuses_bits_the_model_never_decided():
    levels = {name: np.zeros(4, dtype=np.int8) for name in lane.ERRS}
    with pytest.raises(lane.LaneError):
        lane.error_agreement(levels, {"lane0": 1000}, {0: 1, 2: 0})


def test_table_text_scales_and_multiplies():
    points = [(0.0, -1.0), (20e-12, 1.0)]
    data = lane.table_text("bdp", "dp0", points, 0.4, 0.35)
    assert data == ("bdp dp0 0 v = pwl(time, 0.000000e+00, -0.050000, 2.000000e-11, 0.750000, "
                    "1.000000e+00, 0.750000)")
    clock = lane.table_text("bk0", "k0", points, factor="{vdd}")
    assert clock.startswith("bk0 k0 0 v = {vdd} * pwl(time, 0.000000e+00, -1.000000")


# ----------------------------------------------------------------------------
# Decisive err section
# ----------------------------------------------------------------------------

def test_code_sources_step_the_threshold_bits_that_change():
    codes = {"ctle": 5, "tap": 0, "thr": 56, "ofs_even": 32, "ofs_odd": 1, "ofs_err": 2}
    lines = lane.code_sources(codes, [(1e-9, 40), (2e-9, 56)])
    # 56 is 111000 and 40 is 101000: bit 4 alone falls, one driver edge after the first step, and rises again
    assert "rc_thr4 thr4 thr4_drive 2200" in lines
    assert ("bc_thr4 thr4_drive 0 v = {vdd} * pwl(time, 0.000000e+00, 1.000000, 1.000000e-09, 1.000000, "
            "1.020000e-09, 0.000000, 2.000000e-09, 0.000000, 2.020000e-09, 1.000000, 1.000000e+00, 1.000000)"
            ) in lines
    assert "rc_thr5 thr5 vdd 2200" in lines
    assert "rc_thr3 thr3 vdd 2200" in lines
    assert "rc_thr0 thr0 0 2200" in lines
    assert sum(line.startswith("bc_") for line in lines) == 1
    assert len(lines) == len(lane.code_sources(codes)) + 1
    rising = lane.code_sources(dict(codes, thr=40), [(1e-9, 56)])
    assert ("bc_thr4 thr4_drive 0 v = {vdd} * pwl(time, 0.000000e+00, 0.000000, 1.000000e-09, 0.000000, "
            "1.020000e-09, 1.000000, 1.000000e+00, 1.000000)") in rising


def test_decisive_steps_go_down_and_back_inside_the_run():
    (down, low), (up, back) = lane.decisive_steps(56)
    assert (low, back) == (56 - lane.DECISIVE_DROP, 56)
    assert up - down == pytest.approx(lane.DECISIVE_UI * lane.UNIT)
    assert lane.SETTLE_UI * lane.UNIT < down and up < lane.TOTAL_UI * lane.UNIT


def test_code_sources_refuse_a_threshold_step_out_of_range():
    codes = {"ctle": 5, "tap": 0, "thr": 56, "ofs_even": 32, "ofs_odd": 1, "ofs_err": 2}
    with pytest.raises(lane.LaneError):
        lane.code_sources(codes, [(1e-9, 64)])
    with pytest.raises(lane.LaneError):
        lane.code_sources(codes, [(1e-9, "forty")])
    with pytest.raises(lane.LaneError):
        lane.code_sources(codes, [(2e-9, 40), (1e-9, 56)])


def test_decisive_code_drops_below_the_ones_level_and_stops_at_midscale():
    assert lane.decisive_code(56) == 56 - lane.DECISIVE_DROP
    assert lane.decisive_code(lane.MIDSCALE + 3) == lane.MIDSCALE
    with pytest.raises(lane.LaneError):
        lane.decisive_code(70)


def prbs_errors(count=400):
    """Model error samples on every even bit, from a PRBS, so that moved positions agree about half the time."""
    values = measure.prbs15(count // 2 + 100)[100:]
    return {2 * index: int(value) for index, value in enumerate(values[:count // 2])}


def err_lanes(model_errors, lane0, count):
    """Err lane samples that carry the model's error samples as if lane0 held bit lane0."""
    from model.bitmodel import ERR_BIT
    return {name: np.array([model_errors[lane0 + ERR_BIT[index] + 8 * k] for k in range(count)], dtype=np.int8)
            for index, name in enumerate(lane.ERRS[::-1])}


def test_error_agreement_of_identical_lanes_is_whole_and_halves_when_moved():
    model_errors = prbs_errors()
    scores = lane.error_agreement(err_lanes(model_errors, 16, 40), {"lane0": 16}, model_errors)
    assert scores[0] == (100.0, 160)
    for shift in (-4, -2, 2, 4):
        assert 30.0 < scores[shift][0] < 70.0


def test_error_agreement_moves_its_own_score_with_the_samples():
    model_errors = prbs_errors()
    levels = err_lanes(model_errors, 16, 40)
    for name, index in (("err0", 3), ("err2", 11), ("err3", 30)):
        levels[name][index] = 1 - levels[name][index]
    own = lane.error_agreement(levels, {"lane0": 16}, model_errors)[0]
    assert own == (pytest.approx(100.0 * 157 / 160), 160)

    # the same samples two bits late score their own agreement at +2 and not at -2
    late = err_lanes(model_errors, 18, 40)
    early = err_lanes(model_errors, 14, 40)
    for name, index in (("err0", 3), ("err2", 11), ("err3", 30)):
        late[name][index] = 1 - late[name][index]
        early[name][index] = 1 - early[name][index]
    scores = lane.error_agreement(late, {"lane0": 16}, model_errors)
    assert scores[2][0] == pytest.approx(own[0])
    assert scores[-2][0] < 70.0
    scores = lane.error_agreement(early, {"lane0": 16}, model_errors)
    assert scores[-2][0] == pytest.approx(own[0])
    assert scores[2][0] < 70.0


def test_error_agreement_counts_only_its_window():
    model_errors = prbs_errors()
    levels = err_lanes(model_errors, 16, 40)
    # every sample stated at bit 200 or later is wrong, and none of them may count
    for index, name in enumerate(lane.ERRS[::-1]):
        stated = 16 + 2 * index + 8 * np.arange(40)
        levels[name][stated >= 200] = 1 - levels[name][stated >= 200]
    before = lane.error_agreement(levels, {"lane0": 16}, model_errors, windows=((-np.inf, 200),))
    assert before[0] == (100.0, 92)
    after = lane.error_agreement(levels, {"lane0": 16}, model_errors, windows=((200, np.inf),))
    assert after[0] == (0.0, 68)
    both = lane.error_agreement(levels, {"lane0": 16}, model_errors, windows=((-np.inf, 100), (250, 300)))
    assert both[0] == (pytest.approx(100.0 * 42 / 67), 67)
    with pytest.raises(lane.LaneError):
        lane.error_agreement(levels, {"lane0": 16}, model_errors, windows=((1000, np.inf),))


def test_error_agreement_refuses_missing_and_garbled_samples():
    model_errors = prbs_errors()
    levels = err_lanes(model_errors, 16, 40)
    with pytest.raises(lane.LaneError):
        lane.error_agreement({name: levels[name] for name in lane.ERRS[1:]}, {"lane0": 16}, model_errors)
    with pytest.raises(lane.LaneError):
        lane.error_agreement(levels, {}, model_errors)
    for garbled in (np.full(40, 5), np.full(40, np.nan), np.zeros((2, 20))):
        with pytest.raises(lane.LaneError):
            lane.error_agreement(dict(levels, err1=garbled), {"lane0": 16}, model_errors)
    with pytest.raises(lane.LaneError):
        lane.error_agreement(levels, {"lane0": 16}, model_errors | {16: 3})


class Slicer:
    sampling_delay = 10e-12
    aperture = 4e-12


def test_error_margins_are_the_summer_sample_less_the_threshold():
    t = np.arange(0, 1e-9, 1e-12)
    replay = {"t": t, "even": 1e8 * t - 0.05}
    margins = lane.error_margins(replay, Slicer(), 0.02, {4: 100e-12, 6: 300e-12})
    # 1e8 V/s over 10 ps of sampling delay is 1 mV, so a missed delay or a swapped sign shows
    assert margins[4] == pytest.approx(1e8 * 110e-12 - 0.05 - 0.02)
    assert margins[6] == pytest.approx(1e8 * 310e-12 - 0.05 - 0.02)


def test_section_bits_find_the_first_bit_after_a_time():
    times = {10: 1e-9, 12: 1.2e-9, 14: 1.4e-9}
    assert lane.section_bits(times, 1.1e-9) == 12
    assert lane.section_bits(times, 1.2e-9) == 12
    with pytest.raises(lane.LaneError):
        lane.section_bits(times, 2e-9)


def test_err_checks_on_ideal_blocks_pass_a_stepped_lane_and_fail_a_stuck_one():
    from model.bitmodel import ERR_BIT, Blocks, Receiver
    from model.bitmodel.synthetic import ideal_blocks

    # ones at 100 mV with a 20 mV post-cursor, threshold 98 mV trained and 34 mV stepped
    rx = Receiver(Blocks.from_dict(ideal_blocks(echo=0.2)), rate=lane.RATE)
    codes = {"ctle": 50, "tap": 0, "thr": 56, "ofs_even": 32, "ofs_odd": 32, "ofs_err": 32}
    delay = rx.sampling_phase(50)
    bits = lane.pattern()[1][:240]
    sent = 2.0 * bits - 1.0
    start, stop = 20 * lane.UNIT, 260 * lane.UNIT
    steps = [(100 * lane.UNIT, 40), (200 * lane.UNIT, 56)]
    origin = start + 0.3e-9
    first = origin + 10 * lane.UNIT
    replay = rx.replay(sent, start, codes, delay, stop)
    trained, times = lane.replay_error_samples(replay, bits, origin, first, stop)
    stepped, _ = lane.replay_error_samples(rx.replay(sent, start, dict(codes, thr=40), delay, stop), bits, origin,
                                           first, stop)
    lane0 = min(trained) + 8

    def err_lanes_of(source):
        return {name: np.array([source(lane0 + ERR_BIT[index] + 8 * k) for k in range(26)], dtype=np.int8)
                for index, name in enumerate(lane.ERRS[::-1])}

    good = err_lanes_of(lambda bit: stepped[bit] if steps[0][0] <= times[bit] < steps[1][0] else trained[bit])
    scores, decisive, code, margin = lane.err_checks(rx, replay, sent, start, codes, delay, stop, bits, origin, first,
                                                     good, {"lane0": lane0}, steps)
    assert code == 40
    assert scores[0][0] == 100.0 and decisive[0][0] == 100.0
    assert decisive[0][1] >= 30
    assert all(decisive[shift][0] < 70.0 for shift in (-4, -2, 2, 4))
    assert margin == pytest.approx(0.080 - 0.034, abs=1e-3)

    # err lanes that never took the step, as on the trained threshold, fail the decisive check
    stuck = err_lanes_of(lambda bit: trained[bit])
    _, decisive, _, _ = lane.err_checks(rx, replay, sent, start, codes, delay, stop, bits, origin, first, stuck,
                                        {"lane0": lane0}, steps)
    assert decisive[0][0] < 80.0


def test_step_limit_follows_the_process_and_falls_back_to_ff():
    assert lane.step_limit("ff") == 4e-12
    assert lane.step_limit("tt") == 5e-12
    assert lane.step_limit("ss") == 5e-12
    assert lane.step_limit("ss_cold") == 4e-12
    assert lane.step_limit(None) == 4e-12


def test_deck_carries_the_step_limit_and_the_threshold_steps(tmp_path):
    codes = {"ctle": 55, "tap": 0, "thr": 56, "ofs_even": 31, "ofs_odd": 31, "ofs_err": 33}
    _, bits = lane.pattern()
    stop = lane.TOTAL_UI * lane.UNIT
    steps = lane.decisive_steps(56)
    path, _ = lane.deck("long", codes, 2.0 * bits - 1.0, 140e-12, stop, tmp_path, "header", "cells", "flops", steps,
                        lane.step_limit("tt"))
    text = path.read_text()
    assert f".tran 1p {stop:.6e} 0 5e-12" in text
    assert "rc_thr4 thr4 thr4_drive 2200" in text
    path, _ = lane.deck("long", codes, 2.0 * bits - 1.0, 140e-12, stop, tmp_path, "header", "cells", "flops")
    text = path.read_text()
    assert f".tran 1p {stop:.6e} 0 4e-12" in text
    assert "thr4_drive" not in text
