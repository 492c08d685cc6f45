# ----------------------------------------------------------------------------
# test_bitmodel_droop.py    CTLE droop state and its fit
# ----------------------------------------------------------------------------

import copy
import math

import numpy as np
import pytest

from model.bitmodel import BlockError, Blocks, Receiver
from benches import characterise as blocks
from benches.characterise import CharacteriseError
from model.bitmodel.figures import ctle_droop, ctle_opposition
from model.bitmodel.receiver import driver
from model.bitmodel.response import STEP
from model.bitmodel.synthetic import ideal_blocks

UNIT = 1 / 12e9
LIMIT = 0.08


def run_wave(levels, level=0.07, rise=25e-12, start=10 * UNIT, tail=8 * UNIT):
    """A static CTLE output for a pattern of levels: an NRZ through one pole, on the model's grid from zero."""
    grid = STEP * np.arange(int((start + len(levels) * UNIT + tail) / STEP))
    index = np.floor((grid - start) / UNIT).astype(int)
    drive = np.where((index >= 0) & (index < len(levels)), np.asarray(levels)[np.clip(index, 0, len(levels) - 1)], 0.0)
    pole = math.exp(-STEP / rise)
    wave = np.empty_like(drive)
    state = 0.0
    for position, value in enumerate(drive):
        state = pole * state + (1 - pole) * value
        wave[position] = state
    return grid, level * wave


# ----------------------------------------------------------------------------
# State
# ----------------------------------------------------------------------------

def test_first_sample_against_a_run_is_cut_by_depth_times_state():
    count = 4000
    static = np.concatenate((-LIMIT * np.ones(count), LIMIT * np.ones(10)))
    time_constant = 300e-12
    pole = math.exp(-STEP / time_constant)
    state = -(1 - pole ** count) * pole + (1 - pole)
    found = ctle_droop(static, LIMIT, 0.5, time_constant, STEP)
    assert found[count] == pytest.approx(LIMIT * (1 + 0.5 * state), rel=1e-9)
    assert found[count] == pytest.approx(0.5 * LIMIT, rel=0.01)


def test_a_run_keeps_its_own_level():
    static = np.concatenate((np.zeros(10), -LIMIT * np.ones(4000)))
    found = ctle_droop(static, LIMIT, 0.7, 500e-12, STEP)
    assert np.array_equal(found, static)


def test_depth_zero_leaves_the_output_alone():
    _, static = run_wave([1, 0, 0, 0, 1, 1, 0] * 4)
    assert np.array_equal(ctle_droop(static, LIMIT, 0.0, 1e-9, STEP), static)


def test_periodic_state_is_the_settled_state_of_a_repeating_wave():
    _, period = run_wave([1] * 12 + [0, 1] + [0] * 12 + [1, 0], start=0.0, tail=0.0)
    repeated = np.tile(period, 8)
    settled = ctle_opposition(repeated, LIMIT, 400e-12, STEP)[-period.size:]
    assert ctle_opposition(period, LIMIT, 400e-12, STEP, periodic=True) == pytest.approx(settled, abs=1e-3)


def receiver(depth, time_constant=1e-9):
    figures = ideal_blocks(level=0.1, delay=0.3e-9)
    figures["ctle_droop"] = {"depth": depth, "time_constant_s": time_constant, "code": 50}
    return Receiver(Blocks.from_dict(figures))


@pytest.mark.parametrize("depth, expected", [(0.0, 0.100), (0.5, 0.081)])
def test_replay_cuts_a_lone_one_after_a_long_run(depth, expected):
    """The ideal CTLE limits at 0.25 V, so 40 zeros at 0.1 V drive the state to -0.39, and by the middle of the
    one it has come back to about -0.35."""
    rx = receiver(depth)
    levels = -np.ones(48)
    levels[40] = 1
    start = 2 * UNIT
    t = np.arange(0, 54 * UNIT, STEP)
    output = rx.gain_input(rx.pads(driver(levels, start, UNIT, t)), 50)
    centre = start + 0.3e-9 + 40.5 * UNIT
    assert float(np.interp(centre, t, output)) == pytest.approx(expected, abs=0.003)
    assert float(np.interp(centre - 10 * UNIT, t, output)) == pytest.approx(-0.100, abs=0.001)


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda droop: droop.pop("depth"), r"ctle_droop\.depth is missing"),
    (lambda droop: droop.pop("time_constant_s"), r"ctle_droop\.time_constant_s is missing"),
    (lambda droop: droop.update(depth=1.0), r"ctle_droop\.depth"),
    (lambda droop: droop.update(depth=-0.1), r"ctle_droop\.depth"),
    (lambda droop: droop.update(depth=math.nan), r"ctle_droop\.depth"),
    (lambda droop: droop.update(time_constant_s=0.0), r"ctle_droop\.time_constant_s"),
])
def test_a_bad_droop_figure_is_refused(change, message):
    figures = copy.deepcopy(ideal_blocks())
    change(figures["ctle_droop"])
    with pytest.raises(BlockError, match=message):
        Blocks.from_dict(figures)


def test_block_figures_without_a_droop_are_refused():
    figures = ideal_blocks()
    del figures["ctle_droop"]
    with pytest.raises(BlockError, match="ctle_droop is missing"):
        Blocks.from_dict(figures)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def droop_run(depth, time_constant, delay=1.234e-9):
    """Static output of the droop pattern, and the same with a droop and a delay as the transistors' output."""
    levels = blocks.droop_levels()
    start = blocks.DROOP_IDLE_UI * UNIT
    grid, static = run_wave(levels, start=start, tail=blocks.DROOP_TAIL_UI * UNIT)
    measured = ctle_droop(static, LIMIT, depth, time_constant, STEP)
    return levels, start, grid, static, np.interp(grid - delay, grid, measured, left=0.0)


@pytest.mark.parametrize("depth, time_constant", [(0.5, 600e-12), (0.25, 600e-12), (0.5, 250e-12)])
def test_fit_finds_a_known_droop(depth, time_constant):
    levels, start, grid, static, measured = droop_run(depth, time_constant, delay=0.0)
    times, signs, values = blocks.transition_levels(grid, measured, levels, start)
    found_depth, found_time = blocks.fit_droop(STEP, static, LIMIT, times, signs, values)
    assert found_depth == pytest.approx(depth, abs=0.03)
    assert found_time == pytest.approx(time_constant, rel=0.15)


def test_fit_finds_no_droop_in_a_scaled_copy():
    levels, start, grid, static, _ = droop_run(0.0, 1e-9, delay=0.0)
    times, signs, values = blocks.transition_levels(grid, 1.3 * static, levels, start)
    depth, _ = blocks.fit_droop(STEP, static, LIMIT, times, signs, values)
    assert depth <= 0.01


def test_transitions_are_read_at_the_delay_of_the_output():
    levels, start, grid, _, measured = droop_run(0.0, 1e-9, delay=1.234e-9)
    times, signs, values = blocks.transition_levels(grid, measured, levels, start)
    centres = start + UNIT * (np.arange(len(levels)) + 0.5)
    chosen = [index for index in range(len(blocks.DROOP_LEAD), len(levels)) if levels[index] != levels[index - 1]]
    lags = times - centres[chosen]
    assert np.ptp(lags) < 1e-15 and 1.234e-9 < lags[0] < 1.234e-9 + UNIT / 2
    assert list(signs) == [levels[index] for index in chosen]
    assert np.all(values > 0)


def test_an_inverted_output_is_refused():
    levels, start, grid, static, measured = droop_run(0.5, 600e-12, delay=0.0)
    times, signs, values = blocks.transition_levels(grid, measured, levels, start)
    with pytest.raises(CharacteriseError, match="wrong sign"):
        blocks.fit_droop(STEP, -static, LIMIT, times, signs, values)


def test_too_few_transitions_are_refused():
    levels, start, grid, static, measured = droop_run(0.5, 600e-12, delay=0.0)
    times, signs, values = blocks.transition_levels(grid, measured, levels, start)
    with pytest.raises(CharacteriseError, match="too few"):
        blocks.fit_droop(STEP, static, LIMIT, times[:3], signs[:3], values[:3])


def test_a_run_too_short_for_its_pattern_is_refused():
    levels, start, grid, _, measured = droop_run(0.0, 1e-9)
    end = grid < start + (len(levels) + 10) * UNIT
    with pytest.raises(CharacteriseError, match="ends before its last bit"):
        blocks.transition_levels(grid[end], measured[end], levels, start)


@pytest.mark.parametrize("garble", ["missing", "empty", "columns", "text"])
def test_droop_figure_refuses_a_missing_or_garbled_file(tmp_path, garble):
    figures = ideal_blocks(codes=(52,))
    path = tmp_path / "droop.txt"
    if garble == "empty":
        path.write_text("")
    elif garble == "columns":
        path.write_text("time pads\n0 0\n1e-12 0\n")
    elif garble == "text":
        path.write_text("time pads ctle\n0 0 0\n1e-12 x 0\n")
    with pytest.raises(CharacteriseError):
        blocks.droop_figure(path, 52, figures["ctle"]["52"], figures["ctle_sweep"], blocks.droop_levels(),
                            blocks.DROOP_IDLE_UI * UNIT)


def test_droop_deck_reads_the_second_stage_through_the_channel():
    lines, levels, start, stop = blocks.droop_deck("long", 52, "header.spice", "cells.spice")
    text = "\n".join(lines)
    assert "xch dp dn cp cn channel_long" in text
    assert "vc_ctle5 ctle5 0 {vdd}" in text and "vc_ctle2 ctle2 0 {vdd}" in text and "vc_ctle1 ctle1 0 0" in text
    assert "wrdata droop.txt v(inp)-v(inn) v(xfe.c2p)-v(xfe.c2n)" in text
    assert "strongarm" not in text
    assert stop == pytest.approx(start + (len(levels) + blocks.DROOP_TAIL_UI) * UNIT)
    driver = next(line for line in lines if line.startswith("bdp "))
    last = f"{0.35 + 0.4 * levels[-1]:.6f}"
    assert f"{stop:.6e}, {last}" in driver and driver.endswith(f", {last})")
    assert start == pytest.approx(blocks.DROOP_IDLE_UI * UNIT) and f"{start - 10e-12:.6e}, 0.350000" in driver
