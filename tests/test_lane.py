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
    assert data == "bdp dp0 0 v = pwl(time, 0.000000e+00, -0.050000, 2.000000e-11, 0.750000)"
    clock = lane.table_text("bk0", "k0", points, factor="{vdd}")
    assert clock.startswith("bk0 k0 0 v = {vdd} * pwl(time, 0.000000e+00, -1.000000")
