# ----------------------------------------------------------------------------
# stateye.py    statistical eye at the summer output
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import signal, special

from model.bitmodel.figures import ModelError
from model.bitmodel.response import window_mean
from model.bitmodel.receiver import LAUNCH, Receiver

SMALLEST_CURSOR = 0.05e-3
BIN = 0.02e-3
COARSE_STEPS = 64
JITTER_SPAN = 8
FIT_ORDER = 11
FIT_BEFORE = 8
FIT_AFTER = 200
JITTER_STEPS = 4
NOISE_SPAN = 9


# ----------------------------------------------------------------------------
# Distributions on a grid of BIN volts
# ----------------------------------------------------------------------------
# A distribution is (first, masses): masses[i] is the probability of the
# value (first + i) * bin. A value between bins is split between its two
# neighbours, which keeps the mean.

def two_point(first, masses, height, bin_size):
    """The sum of a distribution and +-height, each sign with probability one half."""
    shift = abs(height) / bin_size
    whole = int(np.floor(shift))
    part = shift - whole
    out = np.zeros(masses.size + 2 * whole + 2)
    size = masses.size
    out[2 * whole + 1:2 * whole + 1 + size] += 0.5 * (1 - part) * masses
    out[2 * whole + 2:2 * whole + 2 + size] += 0.5 * part * masses
    out[1:1 + size] += 0.5 * (1 - part) * masses
    out[0:size] += 0.5 * part * masses
    return first - whole - 1, out


def point(value, bin_size):
    position = value / bin_size
    whole = int(np.floor(position))
    part = position - whole
    return whole, np.array([1 - part, part])


def with_noise(first, masses, sigma, bin_size):
    """Gaussian noise added by convolution with its exact mass per bin."""
    if sigma == 0:
        return first, masses
    reach = int(np.ceil(NOISE_SPAN * sigma / bin_size))
    edges = (np.arange(-reach, reach + 2) - 0.5) * bin_size / sigma
    kernel = np.diff(special.ndtr(edges))
    return first - reach, np.clip(signal.fftconvolve(masses, kernel), 0.0, None)


def lower_point(first, masses, probability, bin_size, smooth):
    """The value below which the given probability lies. A smooth distribution is interpolated between bin
    edges in the logarithm of its cumulative sum; a discrete one gives the value of the bin reached."""
    cumulative = np.cumsum(masses)
    index = int(np.searchsorted(cumulative, probability))
    if index >= masses.size:
        raise ModelError("a distribution holds less than its tail probability")
    if not smooth or index == 0:
        return (first + index) * bin_size
    if cumulative[index - 1] <= 0:
        return (first + index + 0.5) * bin_size
    low, high = math.log(cumulative[index - 1]), math.log(cumulative[index])
    return (first + index - 0.5 + (math.log(probability) - low) / (high - low)) * bin_size


def mixture(parts, weights):
    first = min(part[0] for part in parts)
    last = max(part[0] + part[1].size for part in parts)
    out = np.zeros(last - first)
    for (start, masses), weight in zip(parts, weights):
        out[start - first:start - first + masses.size] += weight * masses
    return first, out


# ----------------------------------------------------------------------------
# Pulse response with the gain stage's compression
# ----------------------------------------------------------------------------

def prbs(order):
    """Maximal-length sequence of 2**order - 1 levels of +-1, from scipy."""
    return 2.0 * signal.max_len_seq(order)[0] - 1.0


def fitted_pulse(rx, code, order=FIT_ORDER, before=FIT_BEFORE, after=FIT_AFTER):
    """Pulse response at the summer output fitted by least squares to a compressed PRBS run.

    The main path is run on a repeating PRBS with the gain stage's compression, and at each point of the UI
    the samples are fitted as a sum of cursors times the bits before and after them. The fitted cursors are
    the linear pulse that best stands in for the compressed chain at the data's own swing, so the data level
    and the ISI carry the compression that the small-signal pulse leaves out. The result is placed as
    rx.pulse() places its own, one bit launched at LAUNCH.
    """
    levels = prbs(order)
    count = levels.size
    if before + after + 1 > count // 2:
        raise ModelError(f"a PRBS of {count} bits is too short to fit {before + after + 1} cursors")
    times, main = rx.main_period(levels, code)
    points = main.size // count
    lags = np.arange(-before, after + 1)
    design = np.column_stack([np.roll(levels, lag) for lag in lags] + [np.ones(count)])
    solution = np.linalg.pinv(design) @ main.reshape(count, points)
    pulse = solution[:-1]
    step = rx.unit / points
    t = LAUNCH + lags[0] * rx.unit + step * np.arange(lags.size * points)
    return t, pulse.reshape(-1)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

class Eye:
    """Ones at the summer output against sampling phase. Every cursor carries a symbol of +-1, so the zeros
    are the mirror image of the ones, the threshold that centres the eye is zero and the 1e-12 point of
    the zeros is minus that of the ones."""

    def __init__(self, rx, code, tap, clock_delay):
        blocks = rx.blocks
        self.unit = rx.unit
        self.delay = rx.sampling_phase(code) if clock_delay is None else clock_delay
        offset = rx.sampling_offset(code, self.delay)
        t, pulse = fitted_pulse(rx, code)
        self.t = t
        self.pulse = window_mean(t, pulse, t, blocks.aperture)

        # cursors reachable at every phase within one UI either side
        earliest = int(np.ceil((t[0] + 2 * self.unit - LAUNCH - offset) / self.unit))
        latest = int(np.floor((t[-1] - 2 * self.unit - LAUNCH - offset) / self.unit))
        self.cursors = np.arange(earliest, latest + 1)
        self.times = LAUNCH + offset + self.cursors * self.unit

        # the tap cancels the first post-cursor, and the part of it not yet settled lands on the third
        self.tap_v = blocks.tap_voltage(tap)
        settled = rx.tap_settled()
        self.correction = np.zeros(self.cursors.size)
        self.correction[self.cursors == 1] = -self.tap_v * settled
        self.correction[self.cursors == 3] = -self.tap_v * (1 - settled)
        self._cache = {}

    def heights(self, phase):
        return np.interp(self.times + phase, self.t, self.pulse) + self.correction

    def ones(self, phase):
        """Distribution of the ones at this phase, and the variance of the small cursors left out of it."""
        key = round(phase * 1e18)
        if key not in self._cache:
            heights = self.heights(phase)
            main = heights[self.cursors == 0][0]
            others = np.abs(heights[self.cursors != 0])
            kept = np.sort(others[others >= SMALLEST_CURSOR])
            first, masses = point(main, BIN)
            for height in kept:
                first, masses = two_point(first, masses, height, BIN)
            small = others[others < SMALLEST_CURSOR]
            self._cache[key] = (first, masses, float(np.sum(small ** 2)))
        return self._cache[key]

    def lower(self, phase, probability, noise, jitter):
        """The 1e-12 point of the ones at a phase. The many small cursors are folded in as Gaussian noise of
        their own variance, which is what their sum tends to."""
        if jitter == 0:
            first, masses, small = self.ones(phase)
        else:
            step = jitter / JITTER_STEPS
            taps = np.arange(-JITTER_SPAN * JITTER_STEPS, JITTER_SPAN * JITTER_STEPS + 1)
            weights = np.diff(special.ndtr((np.arange(taps[0], taps[-1] + 2) - 0.5) / JITTER_STEPS))
            parts = [self.ones(phase + tap * step) for tap in taps]
            first, masses = mixture([part[:2] for part in parts], weights / weights.sum())
            small = max(part[2] for part in parts)
        sigma = math.sqrt(noise ** 2 + small)
        first, masses = with_noise(first, masses, sigma, BIN)
        return lower_point(first, masses, probability, BIN, smooth=sigma > 0)


def opening(phases, points):
    """Width of the run of positive points that holds phase zero, crossings interpolated."""
    centre = int(np.argmin(np.abs(phases)))
    if points[centre] <= 0:
        return 0.0, None, None
    left = centre
    while left > 0 and points[left - 1] > 0:
        left -= 1
    right = centre
    while right < len(points) - 1 and points[right + 1] > 0:
        right += 1
    if left == 0 or right == len(points) - 1:
        raise ModelError("the eye stays open to the end of the phase scan")
    low = phases[left - 1] + (phases[left] - phases[left - 1]) * -points[left - 1] / (points[left] - points[left - 1])
    high = phases[right] + (phases[right + 1] - phases[right]) * points[right] / (points[right] - points[right + 1])
    return high - low, low, high


def refine(eye, edge, outward, probability, noise, jitter):
    """Crossing of the jittered 1e-12 point near the edge found without jitter, on the jitter grid."""
    step = jitter / JITTER_STEPS
    coarse = round(eye.unit / COARSE_STEPS / step) + 1
    inner = round(edge / step) - outward * (JITTER_SPAN * JITTER_STEPS + coarse)
    if inner * outward < 0:
        inner = 0
    while eye.lower(inner * step, probability, noise, jitter) <= 0:
        if inner == 0:
            return None
        inner = inner - outward * JITTER_STEPS if abs(inner) > JITTER_STEPS else 0
    outer = round(edge / step) + outward * coarse
    while eye.lower(outer * step, probability, noise, jitter) > 0:
        outer += outward * JITTER_STEPS
        if abs(outer * step) > 2 * eye.unit:
            raise ModelError("the jittered eye stays open two UI from its sampling phase")
    while abs(outer - inner) > 1:
        middle = (inner + outer) // 2
        if eye.lower(middle * step, probability, noise, jitter) > 0:
            inner = middle
        else:
            outer = middle
    open_value = eye.lower(inner * step, probability, noise, jitter)
    closed_value = eye.lower(outer * step, probability, noise, jitter)
    return (inner + (outer - inner) * open_value / (open_value - closed_value)) * step


# ----------------------------------------------------------------------------
# Statistical eye
# ----------------------------------------------------------------------------

def stat_eye(rx, code, tap, noise_rms=1.5e-3, jitter_rms=300e-15, q=7.03, clock_delay=None):
    """Margins at the tail probability of q sigma a side (1e-12 at 7.03), before residual offset.

    The pulse response is that of the whole chain at the summer output, fitted by least squares to a PRBS run
    through the gain stage's compression (fitted_pulse), so the data level and ISI are those at the data's
    own swing. Gaussian noise is added at the summer output and Gaussian jitter weights the ISI
    distribution over sampling phase. Cursors under 0.05 mV are left out of the distribution and added as
    Gaussian noise of their variance. margin_mv is the full vertical opening at the sampling phase
    and margin_ui the horizontal opening at the threshold that centres the eye. A figure of zero or below is
    the true answer for that eye, and closed says so.
    """
    if not isinstance(rx, Receiver):
        raise TypeError("stat_eye needs a Receiver")
    for name, value in (("noise_rms", noise_rms), ("jitter_rms", jitter_rms)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} {value!r} is not a non-negative number")
    if not math.isfinite(q) or q <= 0:
        raise ValueError(f"q {q!r} is not a positive number")
    probability = float(special.ndtr(-q))
    eye = Eye(rx, code, tap, clock_delay)
    unit = rx.unit
    phases = unit * np.arange(-COARSE_STEPS, COARSE_STEPS + 1) / COARSE_STEPS

    # ISI alone
    isi = np.array([eye.lower(phase, probability, 0.0, 0.0) for phase in phases])
    isi_width = opening(phases, isi)[0]

    # noise, then jitter near the edges
    noisy = np.array([eye.lower(phase, probability, noise_rms, 0.0) for phase in phases])
    if np.all(noisy <= 0):
        raise ModelError(f"the eye at CTLE code {code}, tap {tap} is closed at every sampling phase")
    width, low, high = opening(phases, noisy)
    centre = noisy[COARSE_STEPS]
    if jitter_rms > 0:
        centre = eye.lower(0.0, probability, noise_rms, jitter_rms)
        if centre > 0 and low is not None:
            left = refine(eye, low, -1, probability, noise_rms, jitter_rms)
            right = refine(eye, high, 1, probability, noise_rms, jitter_rms)
            width = right - left if left is not None and right is not None else 0.0
        else:
            width = 0.0

    heights = eye.heights(0.0)
    closed = centre <= 0 or width <= 0
    first_post = eye.cursors == 1
    return {
        "margin_mv":       float(2e3 * centre),
        "margin_ui":       float(width / unit) if centre > 0 else 0.0,
        "isi_eye_mv":      float(2e3 * isi[COARSE_STEPS]),
        "isi_eye_ui":      float(isi_width / unit),
        "data_level_mv":   float(1e3 * heights[eye.cursors == 0][0]),
        "h1_mv":           float(1e3 * (heights[first_post][0] - eye.correction[first_post][0])),
        "h1_residual_mv":  float(1e3 * heights[first_post][0]),
        "threshold_mv":    0.0,
        "clock_delay_s":   float(eye.delay),
        "noise_rms_mv":    float(noise_rms * 1e3),
        "jitter_rms_ps":   float(jitter_rms * 1e12),
        "closed":          bool(closed),
        "note":            "closed at the sampling phase" if closed else "open",
    }
