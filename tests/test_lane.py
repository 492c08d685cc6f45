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


BLOCKS = len(lane.BLOCK_SUPPLIES) + len(lane.DAC_SUPPLIES)


def write(path, rows, names):
    sources = (*lane.BLOCK_SUPPLIES.values(), *lane.DAC_SUPPLIES.values())
    header = (" time " + " ".join(f"v({name})" for name in names) + " "
              + " ".join(f"i({source})" for source in sources) + " i(vdd)\n")
    path.write_text(header + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_read_gives_supply_current_as_delivered(tmp_path):
    names = ["a", "b"]
    blocks = [[1e-4, 2e-4, 3e-4, 4e-4, 11e-6, 12e-6, 13e-6, 14e-6], [5e-4, 6e-4, 7e-4, 8e-4, 15e-6, 16e-6, 17e-6, 18e-6]]
    write(tmp_path / "lane.txt", [[0, 0.1, 0.2, *blocks[0], -1e-3], [1e-9, 0.3, 0.4, *blocks[1], -2e-3]], names)
    t, waves = lane.read(tmp_path / "lane.txt", 1e-9, names)
    assert waves["supply"] == pytest.approx([1e-3, 2e-3])
    assert waves["b"] == pytest.approx([0.2, 0.4])
    # the zero-volt sources carry the current into each block, in the listed order
    assert waves["supply_frontend"] == pytest.approx([1e-4, 5e-4])
    assert waves["supply_demux"] == pytest.approx([4e-4, 8e-4])
    assert waves["supply_dac_even"] == pytest.approx([11e-6, 15e-6])
    assert waves["supply_dac_thr"] == pytest.approx([14e-6, 18e-6])


def test_dac_sources_sit_in_the_dfe_and_feed_each_dac():
    text = (lane.ROOT / "spice" / "dfe.sp").read_text()
    for name, instance in (("dace", "xdace"), ("daco", "xdaco"), ("dacr", "xdacr"), ("dact", "xdact")):
        assert f"vsupply_{name} vdd vdd_{name} 0" in text
        line = next(line for line in text.splitlines() if line.startswith(f"{instance} "))
        assert line.split()[-3:] == [f"vdd_{name}", "vss", "trim_dac"]
    assert sorted(lane.DAC_SUPPLIES.values()) == sorted(f"v.xl.xdfe.vsupply_{name}"
                                                         for name in ("dace", "daco", "dacr", "dact"))


def test_mean_current_of_a_known_waveform():
    t = np.linspace(0, 4e-9, 401)
    # 20 uA with a 10 uA step for the second half of the window
    current = np.where(t < 2e-9, 20e-6, 30e-6)
    assert lane.mean_current(t, current, 1e-9, 3e-9, "even DAC") == pytest.approx(25e-6, rel=2e-3)
    assert lane.mean_current(t, current, 0.0, 1e-9, "even DAC") == pytest.approx(20e-6, rel=1e-9)


def test_mean_current_refuses_a_reversed_source_and_a_window_outside_the_run():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(lane.LaneError, match="reversed"):
        lane.mean_current(t, np.full(t.size, -20e-6), 1e-9, 3e-9, "odd DAC")
    with pytest.raises(lane.LaneError):
        lane.mean_current(t, np.full(t.size, 20e-6), 1e-9, 5e-9, "odd DAC")
    with pytest.raises(lane.LaneError):
        lane.mean_current(t, np.full(t.size, np.nan), 1e-9, 3e-9, "odd DAC")


def test_deck_writes_each_dac_current_after_the_blocks_and_before_the_total(tmp_path):
    codes = {"ctle": 55, "tap": 0, "thr": 56, "ofs_even": 31, "ofs_odd": 31, "ofs_err": 33}
    _, bits = lane.pattern()
    path, names = lane.deck("long", codes, 2.0 * bits - 1.0, 140e-12, lane.TOTAL_UI * lane.UNIT, tmp_path, "header",
                            "cells", "flops")
    line = next(line for line in path.read_text().splitlines() if line.startswith("wrdata"))
    vectors = line.split()[2:]
    sources = [vector for vector in vectors if vector.startswith("i(")]
    assert sources == ([f"i({source})" for source in lane.BLOCK_SUPPLIES.values()]
                       + ["i(v.xl.xdfe.vsupply_dace)", "i(v.xl.xdfe.vsupply_daco)", "i(v.xl.xdfe.vsupply_dacr)",
                          "i(v.xl.xdfe.vsupply_dact)", "i(vdd)"])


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


def test_decisive_steps_go_down_then_above_the_ones_and_back_inside_the_run():
    (down, low), (switch, high), (back, trained) = lane.decisive_steps(56)
    assert (low, high, trained) == (56 - lane.DECISIVE_DROP, lane.ABOVE_CODE, 56)
    assert switch - down == pytest.approx(lane.DECISIVE_UI * lane.UNIT)
    assert back - switch == pytest.approx(lane.DECISIVE_UI * lane.UNIT)
    assert lane.SETTLE_UI * lane.UNIT < down
    # both sections end before the pattern's last 120 bits reach the pads
    assert back <= (lane.TOTAL_UI - 120) * lane.UNIT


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


class IdealLane:
    """The err checks' inputs on ideal blocks: ones at 80 mV with an 8 mV post-cursor, the threshold at 4 mV a
    code from -126 mV at code 0, trained at 50 (74 mV), 34 (10 mV) in the decisive section and 63 (126 mV)
    above the ones."""

    def __init__(self):
        from model.bitmodel import Blocks, Receiver
        from model.bitmodel.synthetic import ideal_blocks

        self.rx = Receiver(Blocks.from_dict(ideal_blocks(level=0.08, echo=0.1)), rate=lane.RATE)
        self.codes = {"ctle": 50, "tap": 0, "thr": 50, "ofs_even": 32, "ofs_odd": 32, "ofs_err": 32}
        self.delay = self.rx.sampling_phase(50)
        self.bits = lane.pattern()[1][:240]
        self.sent = 2.0 * self.bits - 1.0
        self.start, self.stop = 20 * lane.UNIT, 260 * lane.UNIT
        self.steps = [(50 * lane.UNIT, 34), (135 * lane.UNIT, 63), (220 * lane.UNIT, 50)]
        self.origin = self.start + 0.3e-9
        self.first = self.origin + 10 * lane.UNIT
        self.replay = self.rx.replay(self.sent, self.start, self.codes, self.delay, self.stop)
        self.samples = {}
        for code in (34, 50, 63):
            replay = self.rx.replay(self.sent, self.start, dict(self.codes, thr=code), self.delay, self.stop)
            self.samples[code], self.times = lane.replay_error_samples(replay, self.bits, self.origin, self.first,
                                                                       self.stop)
        self.lane0 = min(self.times) + 8

    def err_lanes(self, source):
        from model.bitmodel import ERR_BIT
        return {name: np.array([source(self.lane0 + ERR_BIT[index] + 8 * k) for k in range(26)], dtype=np.int8)
                for index, name in enumerate(lane.ERRS[::-1])}

    def following(self, bit):
        """The error sample on the threshold that holds at this bit's slicer edge."""
        code = self.codes["thr"]
        for time, stepped in self.steps:
            if self.times[bit] >= time:
                code = stepped
        return self.samples[code][bit]

    def check(self, levels, steps=None):
        return lane.err_checks(self.rx, self.replay, self.sent, self.start, self.codes, self.delay, self.stop,
                               self.bits, self.origin, self.first, levels, {"lane0": self.lane0},
                               self.steps if steps is None else steps)


@pytest.fixture(scope="module")
def ideal():
    return IdealLane()


def test_err_checks_pass_err_lanes_that_follow_the_threshold(ideal):
    scores, sections = ideal.check(ideal.err_lanes(ideal.following))
    assert scores[0][0] == 100.0
    decisive, above = sections["decisive"], sections["above"]
    assert (decisive["code"], above["code"]) == (34, 63)
    assert decisive["scores"][0][0] == 100.0 and decisive["scores"][0][1] >= 25
    assert all(decisive["scores"][shift][0] < 70.0 for shift in (-4, -2, 2, 4))
    assert above["scores"][0][0] == 100.0 and above["scores"][0][1] >= 25
    # least margins: a one after a zero (72 mV) over 10 mV, and 126 mV over a one after a one (88 mV)
    assert decisive["margin"] == pytest.approx(0.072 - 0.010, abs=1e-3)
    assert above["margin"] == pytest.approx(0.126 - 0.088, abs=1e-3)
    assert above["model_ones"] == 0
    assert decisive["model_ones"] == decisive["data_ones"]
    assert above["data_ones"] >= 10
    assert lane.err_faults(sections) == []


def test_err_checks_fail_err_lanes_that_carry_the_even_data_slicer(ideal):
    # the even data slicer decides every bit right, so it carries the bit sent
    scores, sections = ideal.check(ideal.err_lanes(lambda bit: int(ideal.bits[bit])))
    assert sections["decisive"]["scores"][0][0] == 100.0
    above = sections["above"]["scores"][0]
    assert above[0] == pytest.approx(100.0 * (above[1] - sections["above"]["data_ones"]) / above[1])
    faults = lane.err_faults(sections)
    assert len(faults) == 1 and "above section (code 63)" in faults[0]


def test_err_checks_fail_err_lanes_stuck_on_the_trained_threshold_or_at_zero(ideal):
    _, sections = ideal.check(ideal.err_lanes(lambda bit: ideal.samples[50][bit]))
    faults = lane.err_faults(sections)
    assert sections["decisive"]["scores"][0][0] < 80.0
    assert any("decisive section (code 34)" in fault for fault in faults)

    _, sections = ideal.check(ideal.err_lanes(lambda bit: 0))
    faults = lane.err_faults(sections)
    assert sections["above"]["scores"][0][0] == 100.0
    assert sections["decisive"]["scores"][0][0] < 70.0
    assert any("decisive section (code 34)" in fault for fault in faults)


def test_err_checks_fail_err_lanes_two_bits_late(ideal):
    _, sections = ideal.check(ideal.err_lanes(lambda bit: ideal.following(bit - 2)))
    faults = lane.err_faults(sections)
    assert sections["decisive"]["scores"][0][0] < 70.0
    assert lane.best_shift(sections["decisive"]["scores"]) == -2
    assert any("decisive" in fault for fault in faults)


def test_err_checks_refuse_missing_garbled_lanes_and_steps(ideal):
    good = ideal.err_lanes(ideal.following)
    with pytest.raises(lane.LaneError):
        ideal.check({name: good[name] for name in lane.ERRS[1:]})
    with pytest.raises(lane.LaneError):
        ideal.check(dict(good, err2=np.full(26, 7)))
    with pytest.raises(lane.LaneError):
        ideal.check(good, steps=ideal.steps[:2])
    with pytest.raises(lane.LaneError):
        ideal.check(good, steps=[(80 * lane.UNIT, 34), (150 * lane.UNIT, 64), (220 * lane.UNIT, 50)])


def test_err_checks_flag_a_top_code_under_the_ones_peak(ideal):
    # at code 60 (114 mV) the ones after a one (88 mV) still clear, at code 52 (82 mV) they do not
    steps = [ideal.steps[0], (ideal.steps[1][0], 60), ideal.steps[2]]
    _, sections = ideal.check(ideal.err_lanes(ideal.following), steps)
    assert sections["above"]["margin"] == pytest.approx(0.114 - 0.088, abs=1e-3)
    steps = [ideal.steps[0], (ideal.steps[1][0], 52), ideal.steps[2]]
    _, sections = ideal.check(ideal.err_lanes(ideal.following), steps)
    faults = lane.err_faults(sections)
    assert sections["above"]["model_ones"] > 0
    assert any("lies under the ones' peak" in fault for fault in faults)
    assert any("by 6.0 mV" in fault for fault in faults)


def section(percent=100.0, moved=40.0, margin=0.05, model_ones=0, data_ones=20, code=63, count=57):
    scores = {0: (percent, count)} | {shift: (moved, count) for shift in (-4, -2, 2, 4)}
    return {"code": code, "scores": scores, "margin": margin, "model_ones": model_ones, "data_ones": data_ones}


def test_err_faults_name_each_miss():
    good = {"decisive": section(code=40, model_ones=28, data_ones=28), "above": section()}
    assert lane.err_faults(good) == []

    # one sample off in either section
    for name in ("decisive", "above"):
        faults = lane.err_faults(dict(good, **{name: section(percent=100.0 * 56 / 57)}))
        assert len(faults) == 1 and f"98.2% of 57 samples of the {name} section" in faults[0]

    # margin just under and just over the floor
    faults = lane.err_faults(dict(good, above=section(margin=lane.ERR_MARGIN - 1e-4)))
    assert len(faults) == 1 and "by 19.9 mV" in faults[0]
    assert lane.err_faults(dict(good, above=section(margin=lane.ERR_MARGIN + 1e-4))) == []

    # a moved position as good as the stated one, in the decisive section alone
    faults = lane.err_faults(dict(good, decisive=section(code=40, moved=100.0, model_ones=28, data_ones=28)))
    assert len(faults) == 1 and "moved by [-4, -2, 2, 4] bits" in faults[0]
    assert lane.err_faults(dict(good, above=section(moved=100.0))) == []

    # above the ones: every model sample a zero, and some on ones of the data
    faults = lane.err_faults(dict(good, above=section(model_ones=3)))
    assert len(faults) == 1 and "decides 3 err samples" in faults[0]
    faults = lane.err_faults(dict(good, above=section(data_ones=0)))
    assert len(faults) == 1 and "lies on a one" in faults[0]


def test_err_faults_refuse_a_missing_section():
    faults = lane.err_faults({"decisive": section(code=40, model_ones=28, data_ones=28)})
    assert faults == ["no above section was compared"]
    faults = lane.err_faults({})
    assert len(faults) == 2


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


def test_deck_loads_each_output_with_one_port_buffer_and_both_flops(tmp_path):
    from benches import corner

    codes = {"ctle": 55, "tap": 0, "thr": 56, "ofs_even": 31, "ofs_odd": 31, "ofs_err": 33}
    _, bits = lane.pattern()
    path, _ = lane.deck("long", codes, 2.0 * bits - 1.0, 140e-12, 1e-9, tmp_path, "header", "cells", "flops")
    loads = [line.split() for line in path.read_text().splitlines() if line.startswith("xg_")]
    assert sorted(words[2] for words in loads) == sorted(lane.OUTPUTS)
    assert all(words[1] == "ck750" and words[-1] == corner.PORT_LOAD for words in loads)

    text = corner.flop_inputs(tmp_path).read_text()
    port = text[text.index(f".subckt {corner.PORT_LOAD} CLK D VDD VSS"):]
    port = port[:port.index(".ends")].splitlines()
    assert [line for line in port if line.startswith("xbuffer")] == [f"xbuffer D VDD VSS DB {corner.PORT_BUFFER}"]
    flops = sorted(line.split()[1:] for line in port if line.startswith("xflop"))
    assert flops == sorted(["CLK", "DB", "VDD", "VSS", f"{name}_input"] for name in corner.FLOPS)
    for name in corner.FLOPS:
        block = text[text.index(f".subckt {name}_input CLK D VDD VSS"):]
        block = block[:block.index(".ends")]
        assert "xbuffer" not in block
        assert sorted(line.split()[2] for line in block.splitlines() if line.startswith("N")) == [
            "CLK", "CLK", "D", "D", "clkn", "clkn"]
