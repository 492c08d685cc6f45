# ----------------------------------------------------------------------------
# test_dfe_loop.py    first-tap loop measurements on signals of known answer
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import dfe_loop
from benches.dfe_loop import LoopError

UNIT = dfe_loop.UNIT
VDD = 0.7


def exponential_step(decided=100e-12, delay=15e-12, tau=10e-12, size=0.24, base=-0.26, stop=500e-12, grid=0.1e-12):
    """A first-order step of the given size that starts delay after the deciding edge."""
    t = np.arange(0, stop, grid)
    moving = np.clip(t - decided - delay, 0, None)
    return t, base + size * (1 - np.exp(-moving / tau))


# ----------------------------------------------------------------------------
# Pattern and stimulus
# ----------------------------------------------------------------------------

def test_events_of_both_copies_cover_each_loop_at_its_worse_skew():
    found = {}
    for name, (skew, pattern) in dfe_loop.COPIES.items():
        bits = dfe_loop.bits_of(pattern)
        found[name] = [(dfe_loop.LOOPS[k % 2], int(bits[k])) for k in dfe_loop.events(bits)]
    assert dfe_loop.events(dfe_loop.bits_of(dfe_loop.COPIES["early"][1])) == [3, 10, 18]
    assert dfe_loop.events(dfe_loop.bits_of(dfe_loop.COPIES["late"][1])) == [3, 11, 18]
    # ck180 early shortens the even-to-odd loop, late the odd-to-even loop
    assert {("even_odd", 0), ("even_odd", 1)} <= set(found["early"])
    assert {("odd_even", 0), ("odd_even", 1)} <= set(found["late"])
    assert {loop for loop, _ in found["early"]} == {loop for loop, _ in found["late"]} == {"even_odd", "odd_even"}


def test_events_need_the_isolated_bit_and_the_held_run():
    assert dfe_loop.events(dfe_loop.bits_of("1011111")) == [3]
    assert dfe_loop.events(dfe_loop.bits_of("0100000")) == [3]
    # a plain change puts a fast decision just ahead of the 20 mV one
    assert dfe_loop.events(dfe_loop.bits_of("0011111111")) == []
    # the other summer's input must hold for three bits after the event
    assert dfe_loop.events(dfe_loop.bits_of("1011110")) == []


def test_bits_of_refuses_a_garbled_pattern():
    for pattern in ("", "0120", "01 0"):
        with pytest.raises(LoopError):
            dfe_loop.bits_of(pattern)


def test_held_points_start_on_the_first_level_and_centre_each_change():
    points = dfe_loop.held_points([-0.1, -0.1, 0.2, -0.1], first_change=100e-12, unit=80e-12, edge=20e-12)
    times = [time for time, _ in points]
    values = [value for _, value in points]
    assert points[0] == (0.0, -0.1)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert np.interp([150e-12, 180e-12, 220e-12, 260e-12, 300e-12], times, values) == pytest.approx(
        [-0.1, 0.05, 0.2, 0.05, -0.1])


def test_held_points_refuse_edges_longer_than_a_bit():
    with pytest.raises(LoopError):
        dfe_loop.held_points([0, 1, 0], first_change=100e-12, unit=10e-12, edge=20e-12)


# ----------------------------------------------------------------------------
# Drive levels
# ----------------------------------------------------------------------------

def test_drive_levels_of_a_linear_summer():
    source = np.linspace(-0.3, 0.3, 61)
    gain, tap = 1.2, 0.12
    levels = dfe_loop.drive_levels(source, gain * source - tap, gain * source + tap)
    assert levels[1] == pytest.approx((tap + 0.02) / gain, abs=1e-9)
    assert levels[0] == pytest.approx(-(tap + 0.02) / gain, abs=1e-9)


def test_drive_levels_refuse_an_adding_tap_and_garbled_transfers():
    source = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(LoopError):
        dfe_loop.drive_levels(source, 1.2 * source + 0.12, 1.2 * source - 0.12)
    with pytest.raises(LoopError):
        dfe_loop.drive_levels(source, -1.2 * source, 1.2 * source)
    with pytest.raises(LoopError):
        dfe_loop.drive_levels(source, 0.01 * source - 0.12, 1.2 * source + 0.12)
    broken = 1.2 * source
    broken[5] = np.nan
    with pytest.raises(LoopError):
        dfe_loop.drive_levels(source, broken - 0.12, 1.2 * source + 0.12)
    with pytest.raises(LoopError):
        dfe_loop.drive_levels(source[:-1], 1.2 * source - 0.12, 1.2 * source + 0.12)


# ----------------------------------------------------------------------------
# Edges and crossings
# ----------------------------------------------------------------------------

def test_bit_edges_interleave_the_two_slicer_clocks():
    even = 50e-12 + 2 * UNIT * np.arange(4)
    odd = even + UNIT + 4e-12
    edges = dfe_loop.bit_edges(even, odd, 7)
    assert edges == pytest.approx([even[0], odd[0], even[1], odd[1], even[2], odd[2], even[3]])


def test_bit_edges_refuse_swapped_clocks_and_too_few_edges():
    even = 50e-12 + 2 * UNIT * np.arange(4)
    odd = even + UNIT
    with pytest.raises(LoopError):
        dfe_loop.bit_edges(odd[:3] - 2 * UNIT, even, 7)
    with pytest.raises(LoopError):
        dfe_loop.bit_edges(even[:2], odd, 7)


def test_crossing_after_takes_the_asked_direction_inside_its_window():
    t = np.linspace(0, 200e-12, 2001)
    q = np.where(t < 100e-12, 0.0, VDD) * np.clip((t - 90e-12) / 20e-12, 0, 1)
    assert dfe_loop.crossing_after(t, q, VDD / 2, 50e-12, rising=True) == pytest.approx(100e-12, abs=0.2e-12)
    with pytest.raises(LoopError):
        dfe_loop.crossing_after(t, q, VDD / 2, 50e-12, rising=False)
    with pytest.raises(LoopError):
        dfe_loop.crossing_after(t, q, VDD / 2, 0.0, rising=True, within=50e-12)


# ----------------------------------------------------------------------------
# Step timing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [10e-12, 20e-12])
def test_step_timing_of_a_first_order_step(tau):
    t, v = exponential_step(tau=tau)
    found = dfe_loop.step_timing(t, v, 100e-12, 200e-12, 450e-12)
    assert found["settle"] == pytest.approx(115e-12 + tau * math.log(20), abs=0.05e-12)
    assert found["start"] == pytest.approx(115e-12 + tau * math.log(1 / 0.9), abs=0.05e-12)
    assert found["step"] == pytest.approx(0.24, rel=1e-6)


def test_step_timing_is_the_same_for_a_falling_step():
    t, rising = exponential_step()
    _, falling = exponential_step(size=-0.24, base=0.26)
    up = dfe_loop.step_timing(t, rising, 100e-12, 200e-12, 450e-12)
    down = dfe_loop.step_timing(t, falling, 100e-12, 200e-12, 450e-12)
    assert down["settle"] == pytest.approx(up["settle"], abs=1e-15)
    assert down["step"] == pytest.approx(-up["step"])
    assert down["residual"] == pytest.approx(-up["residual"])


def test_step_timing_past_the_sampling_edge_gives_a_late_settle():
    t, v = exponential_step(tau=40e-12)
    found = dfe_loop.step_timing(t, v, 100e-12, 183e-12, 480e-12)
    assert found["settle"] == pytest.approx(115e-12 + 40e-12 * math.log(20), abs=0.1e-12)
    assert found["settle"] > 183e-12
    assert abs(found["residual"]) > 0.05 * 0.24


def test_step_timing_counts_a_kick_before_the_sampling_edge_and_not_after_it():
    t, v = exponential_step()
    kick = 0.03 * np.exp(-((t - 180e-12) / 3e-12) ** 2)
    before = dfe_loop.step_timing(t, v + kick, 100e-12, 200e-12, 450e-12)
    after = dfe_loop.step_timing(t, v + kick, 100e-12, 170e-12, 450e-12)
    assert before["settle"] > 180e-12
    assert after["settle"] == pytest.approx(115e-12 + 10e-12 * math.log(20), abs=0.05e-12)


def test_step_timing_refuses_swapped_edges_a_flat_summer_and_garbled_waves():
    t, v = exponential_step()
    with pytest.raises(LoopError):
        dfe_loop.step_timing(t, v, 200e-12, 100e-12, 450e-12)
    with pytest.raises(LoopError):
        dfe_loop.step_timing(t, v, 100e-12, 200e-12, 600e-12)
    with pytest.raises(LoopError):
        dfe_loop.step_timing(t, np.full_like(t, 0.02), 100e-12, 200e-12, 450e-12)
    broken = v.copy()
    broken[1000] = np.nan
    with pytest.raises(LoopError):
        dfe_loop.step_timing(t, broken, 100e-12, 200e-12, 450e-12)
    with pytest.raises(LoopError):
        dfe_loop.step_timing(t[::-1], v, 100e-12, 200e-12, 450e-12)


# ----------------------------------------------------------------------------
# Worst of
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_smallest_or_largest_in_either_order(order):
    cases = [{"margin": 12e-12, "loop_time": 40e-12}, {"margin": 30e-12, "loop_time": 25e-12}][::order]
    assert dfe_loop.worst(cases, "margin")["margin"] == 12e-12
    assert dfe_loop.worst(cases, "loop_time", largest=True)["loop_time"] == 40e-12


def test_worst_keeps_a_negative_margin():
    cases = [{"margin": 5e-12}, {"margin": -3e-12}]
    assert dfe_loop.worst(cases, "margin")["margin"] == -3e-12


def test_worst_refuses_no_cases_and_missing_values():
    with pytest.raises(LoopError):
        dfe_loop.worst([], "margin")
    with pytest.raises(LoopError):
        dfe_loop.worst([{"margin": 1e-12}, {"loop_time": 2e-12}], "margin")
    with pytest.raises(LoopError):
        dfe_loop.worst([{"margin": 1e-12}, {"margin": float("nan")}], "margin")


# ----------------------------------------------------------------------------
# A synthetic bench copy
# ----------------------------------------------------------------------------

def synthetic_copy(pattern, skew=-4e-12, latch_delay=25e-12, tap_tau=10e-12, tap=0.12, grid=0.25e-12):
    """Clocks, SR outputs and summer outputs of an ideal DFE: each summer is the held input less the tap of the
    other phase's latch, which follows its decision latch_delay after the clock edge."""
    bits = dfe_loop.bits_of(pattern)
    count = len(bits)
    edges = 60e-12 + UNIT * np.arange(count) + np.where(np.arange(count) % 2, skew, 0.0)
    t = np.arange(0, edges[-1] + 120e-12, grid)

    def clock(phase):
        rising = edges[phase::2]
        high = np.zeros_like(t)
        for edge in rising:
            high += (t >= edge) & (t < edge + UNIT)
        return VDD * np.convolve(high, np.ones(40) / 40, mode="same")

    def latch(phase):
        q = np.full_like(t, VDD * bits[phase])
        for k in range(phase, count, 2):
            q[t >= edges[k] + latch_delay] = VDD * bits[k]
        return q

    def tap_term(phase):
        sign = np.full_like(t, 2.0 * bits[phase] - 1)
        for k in range(phase, count, 2):
            if k >= 2 and bits[k] != bits[k - 2]:
                moving = t >= edges[k] + latch_delay
                sign[moving] = (2.0 * bits[k] - 1) - 2 * (2.0 * bits[k] - 1) * np.exp(
                    -(t[moving] - edges[k] - latch_delay) / tap_tau)
        return tap * sign

    level = (tap + dfe_loop.TARGET) * (2.0 * bits - 1)
    boundaries = edges[:-1] + UNIT / 2
    data = level[np.searchsorted(boundaries, t)]
    waves = {"cks0_x": clock(0), "cks180_x": clock(1), "de_x": latch(0), "do_x": latch(1),
             "even_x": data - tap_term(1), "odd_x": data - tap_term(0)}
    return t, waves, bits, edges


def test_copy_figures_of_a_synthetic_dfe():
    t, waves, bits, edges = synthetic_copy(dfe_loop.COPIES["early"][1])
    cases, eye, samples = dfe_loop.copy_figures(t, waves, VDD, "x", bits)
    assert [case["bit"] for case in cases] == dfe_loop.events(bits)
    for case in cases:
        assert case["input"] == pytest.approx(dfe_loop.TARGET * (2 * case["polarity"] - 1), abs=1e-4)
        assert case["loop_time"] == pytest.approx(25e-12 + 10e-12 * math.log(20), abs=0.6e-12)
        assert case["clock_to_output"] == pytest.approx(25e-12, abs=0.6e-12)
        assert case["step"] == pytest.approx(-0.24 * (2 * case["polarity"] - 1), rel=1e-3)
    even_odd = [case for case in cases if case["loop"] == "even_odd"]
    odd_even = [case for case in cases if case["loop"] == "odd_even"]
    # ck180 4 ps early leaves the even-to-odd loop 8 ps less than the other
    assert even_odd[0]["margin"] - odd_even[0]["margin"] == pytest.approx(-8e-12, abs=0.6e-12)
    assert eye == pytest.approx(2 * dfe_loop.TARGET, abs=1e-3)


def test_copy_figures_refuse_decisions_against_the_pattern():
    pattern = dfe_loop.COPIES["early"][1]
    t, waves, bits, _ = synthetic_copy(pattern)
    wrong = bits.copy()
    wrong[6] ^= 1
    with pytest.raises(LoopError):
        dfe_loop.copy_figures(t, waves, VDD, "x", wrong)


def test_copy_figures_refuse_a_decision_far_from_twenty_millivolts():
    t, waves, bits, _ = synthetic_copy(dfe_loop.COPIES["early"][1])
    waves["even_x"] = waves["even_x"] * 2
    with pytest.raises(LoopError):
        dfe_loop.copy_figures(t, waves, VDD, "x", bits)


def test_copy_figures_refuse_a_run_cut_short():
    t, waves, bits, _ = synthetic_copy(dfe_loop.COPIES["early"][1])
    keep = t < t[-1] - 100e-12
    with pytest.raises(LoopError):
        dfe_loop.copy_figures(t[keep], {name: wave[keep] for name, wave in waves.items()}, VDD, "x", bits)


def test_figures_take_the_worst_loop_whichever_comes_first():
    base = {"clock_to_output": 20e-12, "tap_settle": 10e-12, "latch_to_settle": 12e-12, "input": 0.019,
            "step": 0.24, "residual": 0.003}
    cases = [dict(base, loop="even_odd", margin=40e-12, loop_time=43e-12),
             dict(base, loop="odd_even", margin=48e-12, loop_time=35e-12)]
    for order in (1, -1):
        found = dfe_loop.figures(cases[::order], {"early": 0.031, "late": 0.029})
        assert found["timing_margin_ps"] == pytest.approx(40)
        assert found["loop_time_ps"] == pytest.approx(43)
        assert found["timing_margin_odd_even_ps"] == pytest.approx(48)
        assert found["eye_mv"] == pytest.approx(29)


# ----------------------------------------------------------------------------
# Drive correction
# ----------------------------------------------------------------------------

def test_corrected_levels_close_a_known_shortfall():
    source = np.linspace(-0.3, 0.3, 61)
    gain, tap = 1.2, 0.12
    one, zero = gain * source - tap, gain * source + tap
    levels = dfe_loop.drive_levels(source, one, zero)
    moved = dfe_loop.corrected_levels(levels, source, one, zero, {1: 0.016, 0: -0.015})
    assert moved[1] == pytest.approx(levels[1] + 0.004 / gain, abs=1e-9)
    assert moved[0] == pytest.approx(levels[0] - 0.005 / gain, abs=1e-9)


def test_corrected_levels_refuse_a_wrong_sign_or_a_missing_polarity():
    source = np.linspace(-0.3, 0.3, 61)
    one, zero = 1.2 * source - 0.12, 1.2 * source + 0.12
    levels = dfe_loop.drive_levels(source, one, zero)
    with pytest.raises(LoopError):
        dfe_loop.corrected_levels(levels, source, one, zero, {1: -0.016, 0: -0.015})
    with pytest.raises(LoopError):
        dfe_loop.corrected_levels(levels, source, one, zero, {1: 0.016})
    with pytest.raises(LoopError):
        dfe_loop.corrected_levels(levels, source, one, zero, {1: 0.016, 0: float("nan")})


# ----------------------------------------------------------------------------
# Tap DAC mirror drains
# ----------------------------------------------------------------------------

def drain_columns(even=0.117, odd=0.125):
    source = np.linspace(-0.3, 0.3, 61)
    columns = {}
    for summer, level in (("even", even), ("odd", odd)):
        for number, node in enumerate(dfe_loop.MIRRORS):
            # falls with the source, so the reading must be taken at zero and not at an end
            columns[f"{summer}_{node}"] = level + 0.002 * number - 0.1 * source
    return source, columns


@pytest.mark.parametrize("even, odd", [(0.117, 0.125), (0.125, 0.117)])
def test_mirror_drains_read_the_lowest_of_each_summer_at_zero(even, odd):
    source, columns = drain_columns(even, odd)
    found = dfe_loop.mirror_drains(source, columns)
    assert found == {"even": pytest.approx(even), "odd": pytest.approx(odd)}


def test_mirror_drains_refuse_a_missing_column_garbled_values_and_a_level_off_the_sweep():
    source, columns = drain_columns()
    del columns["odd_src2"]
    with pytest.raises(LoopError):
        dfe_loop.mirror_drains(source, columns)
    source, columns = drain_columns()
    columns["even_src0"][30] = np.nan
    with pytest.raises(LoopError):
        dfe_loop.mirror_drains(source, columns)
    with pytest.raises(LoopError):
        dfe_loop.mirror_drains(source, drain_columns()[1], at=0.5)
    with pytest.raises(LoopError):
        dfe_loop.mirror_drains(source[::-1], drain_columns()[1])


def test_transfer_deck_writes_both_summers_and_every_mirror(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ctle_stage inp inn outp outn vdd vss\nR1 vdd outp {395*rscale} m=1\n"
                     "R3 outp outn {680*rscale} m=1\n.ends\n")
    lines = dfe_loop.transfer_deck("header.spice", cells, 0.35, 63)
    written = next(line for line in lines if line.startswith("wrdata transfer.txt")).split()[2:]
    assert written[:2] == ["v(xdc.xdfe.sep)-v(xdc.xdfe.sen)", "v(xdc.xdfe.sop)-v(xdc.xdfe.son)"]
    assert written[2:] == [f"v(xdc.xdfe.{cell}.src{bit})" for cell in ("xsume", "xsumo") for bit in range(5, -1, -1)]
    assert len(written) == 2 + len(dfe_loop.drain_names())
    assert dfe_loop.drain_names()[0] == "even_src5" and dfe_loop.drain_names()[-1] == "odd_src0"
