# ----------------------------------------------------------------------------
# test_stateye.py    statistical eye against closed forms
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy import special

from model.bitmodel import BlockError, Blocks, ModelError, Receiver, stat_eye, synthetic_blocks
from model.bitmodel.stateye import lower_point, point, two_point, with_noise
from model.bitmodel.synthetic import ideal_blocks

UNIT = 1 / 12e9
LEVEL = 0.1
EDGE = 20e-12
NOISE = 1.5e-3
JITTER = 300e-15
Q = 7.03
TAIL = special.ndtr(-Q)

# Where only the ones next to a transition cross, half the ones can err, so their tail sits at this q.
Q_HALF = -special.ndtri(2 * TAIL)


@pytest.fixture(scope="module")
def ideal():
    return Receiver(Blocks.from_dict(ideal_blocks(level=LEVEL)))


@pytest.fixture(scope="module")
def echo():
    return Receiver(Blocks.from_dict(ideal_blocks(level=LEVEL, echo=0.2)))


# ----------------------------------------------------------------------------
# Distributions
# ----------------------------------------------------------------------------

def test_three_cursors_reach_their_worst_case_without_noise():
    first, masses = point(0.1, 1e-5)
    for height in (0.02, -0.013, 0.005):
        first, masses = two_point(first, masses, height, 1e-5)
    assert masses.sum() == pytest.approx(1.0)
    # each of the eight patterns has a probability of 1/8, far above 1e-12
    assert lower_point(first, masses, TAIL, 1e-5, smooth=False) == pytest.approx(0.1 - 0.038, abs=2e-5)
    assert lower_point(first, masses, 0.2, 1e-5, smooth=False) == pytest.approx(0.1 - 0.028, abs=2e-5)


def test_noise_alone_puts_the_tail_at_q_sigma():
    first, masses = with_noise(*point(0.0, 2e-5), 1e-3, 2e-5)
    assert lower_point(first, masses, TAIL, 2e-5, smooth=True) == pytest.approx(-Q * 1e-3, abs=2e-6)


# ----------------------------------------------------------------------------
# Delay-only channel
# ----------------------------------------------------------------------------

def ramp_opening(noise, jitter):
    """Horizontal opening of a linear-edge eye: near a transition the one reads 2A x / EDGE at x from the
    boundary, moved by noise and by jitter through the edge's slope."""
    spread = np.hypot(noise, 2 * LEVEL * jitter / EDGE)
    return 1 - 2 * Q_HALF * spread * EDGE / (2 * LEVEL) / UNIT


def test_delay_only_margins_have_their_closed_form(ideal):
    eye = stat_eye(ideal, 50, 0)
    assert eye["margin_mv"] == pytest.approx(2e3 * (LEVEL - Q * NOISE), abs=0.05)
    assert eye["margin_ui"] == pytest.approx(ramp_opening(NOISE, JITTER), abs=0.002)
    assert eye["isi_eye_mv"] == pytest.approx(2e3 * LEVEL, abs=0.05)
    assert eye["isi_eye_ui"] == pytest.approx(1.0, abs=0.002)
    assert eye["data_level_mv"] == pytest.approx(1e3 * LEVEL, abs=0.01)
    assert not eye["closed"]


def test_doubled_noise_takes_exactly_two_q_sigma_more(ideal):
    single = stat_eye(ideal, 50, 0)
    double = stat_eye(ideal, 50, 0, noise_rms=2 * NOISE)
    assert single["margin_mv"] - double["margin_mv"] == pytest.approx(2e3 * Q * NOISE, abs=0.05)
    assert double["margin_ui"] == pytest.approx(ramp_opening(2 * NOISE, JITTER), abs=0.002)


def test_jitter_alone_closes_the_eye_by_two_q_jitter(ideal):
    still = stat_eye(ideal, 50, 0, noise_rms=0.0, jitter_rms=0.0)
    shaken = stat_eye(ideal, 50, 0, noise_rms=0.0)
    assert still["margin_ui"] - shaken["margin_ui"] == pytest.approx(2 * Q * JITTER / UNIT, abs=0.002)
    assert shaken["margin_ui"] == pytest.approx(ramp_opening(0.0, JITTER), abs=0.001)


# ----------------------------------------------------------------------------
# Tap
# ----------------------------------------------------------------------------

def test_the_right_tap_returns_a_post_cursor_eye_to_the_delay_only_figure(ideal, echo):
    clear = stat_eye(ideal, 50, 0, noise_rms=0.0, jitter_rms=0.0)
    cancelled = stat_eye(echo, 50, 20, noise_rms=0.0, jitter_rms=0.0)
    left = stat_eye(echo, 50, 0, noise_rms=0.0, jitter_rms=0.0)
    assert cancelled["h1_mv"] == pytest.approx(20.0, abs=0.05)
    assert abs(cancelled["h1_residual_mv"]) < 0.05
    assert cancelled["margin_mv"] == pytest.approx(clear["margin_mv"], abs=0.3)
    assert clear["margin_mv"] - left["margin_mv"] == pytest.approx(2 * 20.0, abs=0.3)

    # with noise the post-cursor's tail holds half the ones
    noisy = stat_eye(echo, 50, 0)
    assert noisy["margin_mv"] == pytest.approx(2e3 * (LEVEL - 0.02 - Q_HALF * NOISE), abs=0.3)


def test_a_tap_too_large_over_cancels(echo):
    over = stat_eye(echo, 50, 40, noise_rms=0.0, jitter_rms=0.0)
    assert over["h1_residual_mv"] == pytest.approx(-20.0, abs=0.05)
    assert over["margin_mv"] == pytest.approx(2 * (100.0 - 20.0), abs=0.3)


# ----------------------------------------------------------------------------
# Closed eyes and refusals
# ----------------------------------------------------------------------------

def test_an_eye_closed_at_its_sampling_phase_says_so(ideal):
    # sampling on the bit boundary, where a one next to a zero reads zero
    edge = ideal.sampling_phase(50) + UNIT / 2 - ideal.blocks.sampling_delay
    eye = stat_eye(ideal, 50, 0, clock_delay=edge)
    assert eye["closed"]
    assert eye["margin_mv"] < -10
    assert eye["margin_ui"] == 0.0


def test_an_eye_closed_at_every_phase_raises():
    faint = Receiver(Blocks.from_dict(ideal_blocks(level=5e-3)))
    with pytest.raises(ModelError, match="closed at every sampling phase"):
        stat_eye(faint, 50, 0)


def test_a_tap_code_outside_its_measured_range_raises(ideal):
    figures = ideal_blocks()
    figures["summer"].update(tap_codes=[0, 32], tap_v=[0.0, 0.032])
    with pytest.raises(BlockError, match="tap code 40"):
        stat_eye(Receiver(Blocks.from_dict(figures)), 50, 40)


# ----------------------------------------------------------------------------
# Rate
# ----------------------------------------------------------------------------

def test_fourteen_gbd_has_its_own_unit_and_no_wider_margins():
    figures = Blocks.from_dict(synthetic_blocks("long"))
    slow = Receiver(figures, rate=12e9)
    fast = Receiver(figures, rate=14e9)
    assert fast.unit == pytest.approx(71.43e-12, abs=0.01e-12)
    assert fast.sampling_phase(53) < 2 * fast.unit
    at_12 = stat_eye(slow, 53, 1)
    at_14 = stat_eye(fast, 53, 1)
    assert at_14["margin_mv"] <= at_12["margin_mv"]
    assert at_14["margin_ui"] <= at_12["margin_ui"]
    assert at_12["margin_mv"] > 15 and at_12["margin_ui"] > 0.2
