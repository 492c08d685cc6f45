# ----------------------------------------------------------------------------
# figures.py    block figures of one corner, checked
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import fft, signal

TOP_FREQUENCY = 100e9
LARGEST_STEP = 100e6
LOW_BAND = 10e6
CODE_RANGE = range(64)
MIDSCALE = 32


class BlockError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
# Each reader names the figure it refuses by its path in the dict, so that a
# garbled block run points at itself.

def _entry(table, key, path):
    if not isinstance(table, dict):
        raise BlockError(f"{path or 'block figures'} is not a table")
    if key not in table:
        raise BlockError(f"{_join(path, key)} is missing")
    return table[key]


def _join(path, key):
    return f"{path}.{key}" if path else str(key)


def _number(table, key, path):
    value = _entry(table, key, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockError(f"{_join(path, key)} = {value!r} is not a finite number")
    return float(value)


def _text(table, key, path):
    value = _entry(table, key, path)
    if not isinstance(value, str) or not value:
        raise BlockError(f"{_join(path, key)} = {value!r} is not a name")
    return value


def _vector(table, key, path, length=None, increasing=False, least=1):
    name = _join(path, key)
    value = _entry(table, key, path)
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise BlockError(f"{name} is not a list")
    if any(isinstance(item, bool) or not isinstance(item, (int, float, np.integer, np.floating)) for item in value):
        raise BlockError(f"{name} holds an entry that is not a number")
    vector = np.asarray(value, dtype=float)
    if vector.ndim != 1 or vector.size < least:
        raise BlockError(f"{name} needs at least {least} values")
    if not np.all(np.isfinite(vector)):
        raise BlockError(f"{name} holds a value that is not a finite number")
    if length is not None and vector.size != length:
        raise BlockError(f"{name} holds {vector.size} values, not {length}")
    if increasing and np.any(np.diff(vector) <= 0):
        raise BlockError(f"{name} does not increase")
    return vector


def _codes(table, key, path, least=2):
    codes = _vector(table, key, path, increasing=True, least=least)
    if np.any(codes != np.round(codes)) or codes[0] < CODE_RANGE.start or codes[-1] >= CODE_RANGE.stop:
        raise BlockError(f"{_join(path, key)} holds a value that is not a six-bit code")
    return tuple(int(code) for code in codes)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Response:
    freq: np.ndarray
    values: np.ndarray

    @classmethod
    def from_dict(cls, table, path):
        freq = _vector(table, "freq_hz", path, increasing=True, least=3)
        real = _vector(table, "re", path, length=freq.size)
        imaginary = _vector(table, "im", path, length=freq.size)
        step = np.diff(freq)
        if step[0] > LARGEST_STEP * 1.001 or np.ptp(step) > 1e-3 * step[0]:
            raise BlockError(f"{path}.freq_hz is not a linear grid of {LARGEST_STEP / 1e6:.0f} MHz or finer")
        if freq[0] < 0 or freq[0] > step[0] * 1.001:
            raise BlockError(f"{path}.freq_hz starts at {freq[0]:.4g} Hz, not at zero or its first step")
        if freq[-1] < TOP_FREQUENCY * (1 - 1e-9):
            raise BlockError(f"{path}.freq_hz stops at {freq[-1] / 1e9:.4g} GHz, under {TOP_FREQUENCY / 1e9:.0f} GHz")
        return cls(freq, real + 1j * imaginary)

    def floor_index(self):
        """The first stored point at or above LOW_BAND. The coupling capacitors make H(0) zero, and a run of
        60 ns cannot see their 10 us time constant, so the band below is taken as flat at this point."""
        return int(np.flatnonzero(self.freq >= LOW_BAND)[0])

    def flat_band(self):
        """The response below LOW_BAND: its magnitude there, with the sign of its real part."""
        value = self.values[self.floor_index()]
        return float(np.copysign(abs(value), value.real))


# ----------------------------------------------------------------------------
# CTLE common-mode droop
# ----------------------------------------------------------------------------
# At the slow corner the second CTLE stage's tails have little headroom. The
# first edge after a run of like bits lifts its input common mode, its tails
# conduct more, and its output common mode falls until the low output limits.
# The model carries this as one state m, the CTLE output low-passed over the
# run, and cuts the output by depth * m wherever the output opposes m:
#
#   tau dm/dt = clip(u / limit, -1, 1) - m
#   y         = u * (1 - depth * max(0, -sgn(u) * m))
#
# u is the CTLE output after its static curve, and limit the curve's largest
# output.

def ctle_opposition(static, limit, time_constant, step, periodic=False):
    """max(0, -sgn(u) m) on the grid of static. A periodic wave is filtered as one period of a repeating one."""
    static = np.asarray(static, dtype=float)
    drive = np.clip(static / limit, -1.0, 1.0)
    if periodic:
        freq = fft.rfftfreq(static.size, step)
        state = fft.irfft(fft.rfft(drive) / (1 + 2j * np.pi * freq * time_constant), static.size)
    else:
        pole = math.exp(-step / time_constant)
        state = signal.lfilter([1 - pole], [1, -pole], drive)
    return np.maximum(0.0, -np.sign(static) * state)


def ctle_droop(static, limit, depth, time_constant, step, periodic=False):
    """The CTLE output with the droop of its second stage's common mode, on the grid of static."""
    if depth == 0:
        return np.asarray(static, dtype=float)
    return static * (1 - depth * ctle_opposition(static, limit, time_constant, step, periodic))


def static_curve(linear, sweep_in, transfer):
    """Swept output at the input that gives this linear output, clamped at the sweep's ends."""
    return np.interp(np.asarray(linear) / _slope(sweep_in, transfer), sweep_in, transfer)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Blocks:
    corner:            str
    vdd:               float
    temp:              float
    channel:           str
    codes:             tuple
    channel_response:  Response
    ctle:              dict
    ctle_sweep_code:   int
    ctle_sweep_in:     np.ndarray
    ctle_sweep_up:     np.ndarray
    ctle_sweep_down:   np.ndarray
    droop_depth:       float
    droop_time:        float
    gain_response:     Response
    sweep_in:          np.ndarray
    sweep_up:          np.ndarray
    sweep_down:        np.ndarray
    summer_response:   Response
    summer_sweep_in:   np.ndarray
    summer_sweep_out:  np.ndarray
    tap_codes:         tuple
    tap_v:             np.ndarray
    settle_time:       np.ndarray
    settle_fraction:   np.ndarray
    trim_codes:        tuple
    trim_balance_v:    np.ndarray
    threshold_codes:   tuple
    threshold_balance: np.ndarray
    sampling_delay:    float
    aperture:          float
    clock_to_q_input:  np.ndarray
    clock_to_q:        np.ndarray
    buffer_delay:      float

    @classmethod
    def from_dict(cls, figures):
        if not isinstance(figures, dict):
            raise BlockError("block figures are not a table")
        codes = _codes(figures, "codes", "", least=1)
        ctle_table = _entry(figures, "ctle", "")
        if not isinstance(ctle_table, dict):
            raise BlockError("ctle is not a table of responses by code")
        ctle_table = {str(key): value for key, value in ctle_table.items()}
        ctle = {code: Response.from_dict(_entry(ctle_table, str(code), "ctle"), f"ctle.{code}") for code in codes}

        ctle_sweep = _entry(figures, "ctle_sweep", "")
        ctle_sweep_in = _vector(ctle_sweep, "sweep_in_v", "ctle_sweep", increasing=True, least=2)
        ctle_sweep_code = _number(ctle_sweep, "code", "ctle_sweep")
        if ctle_sweep_code not in codes:
            raise BlockError(f"ctle_sweep.code = {ctle_sweep_code:g} is not one of the codes {list(codes)}")

        droop = _entry(figures, "ctle_droop", "")
        droop_depth = _number(droop, "depth", "ctle_droop")
        if not 0 <= droop_depth < 1:
            raise BlockError(f"ctle_droop.depth = {droop_depth!r} lies outside 0 to 1")
        droop_time = _number(droop, "time_constant_s", "ctle_droop")
        if droop_time <= 0:
            raise BlockError(f"ctle_droop.time_constant_s = {droop_time!r} is not positive")

        gain = _entry(figures, "gain_stage", "")
        sweep_in = _vector(gain, "sweep_in_v", "gain_stage", increasing=True, least=2)
        summer = _entry(figures, "summer", "")
        summer_sweep_in = _vector(summer, "sweep_in_v", "summer", increasing=True, least=2)
        tap_codes = _codes(summer, "tap_codes", "summer")
        settle_time = _vector(summer, "tap_settle_time_s", "summer", increasing=True, least=2)
        slicer = _entry(figures, "slicer", "")
        trim_codes = _codes(slicer, "trim_codes", "slicer")
        threshold_codes = _codes(slicer, "threshold_codes", "slicer")
        clock_to_q_input = _vector(slicer, "clock_to_q_input_v", "slicer", increasing=True)
        aperture = _number(slicer, "aperture_s", "slicer")
        if aperture < 0:
            raise BlockError(f"slicer.aperture_s = {aperture!r} is negative")

        blocks = cls(
            corner=_text(figures, "corner", ""),
            vdd=_number(figures, "vdd", ""),
            temp=_number(figures, "temp", ""),
            channel=_text(figures, "channel", ""),
            codes=codes,
            channel_response=Response.from_dict(_entry(figures, "channel_response", ""), "channel_response"),
            ctle=ctle,
            ctle_sweep_code=int(ctle_sweep_code),
            ctle_sweep_in=ctle_sweep_in,
            ctle_sweep_up=_vector(ctle_sweep, "sweep_out_up_v", "ctle_sweep", length=ctle_sweep_in.size),
            ctle_sweep_down=_vector(ctle_sweep, "sweep_out_down_v", "ctle_sweep", length=ctle_sweep_in.size),
            droop_depth=droop_depth,
            droop_time=droop_time,
            gain_response=Response.from_dict(_entry(gain, "response", "gain_stage"), "gain_stage.response"),
            sweep_in=sweep_in,
            sweep_up=_vector(gain, "sweep_out_up_v", "gain_stage", length=sweep_in.size),
            sweep_down=_vector(gain, "sweep_out_down_v", "gain_stage", length=sweep_in.size),
            summer_response=Response.from_dict(_entry(summer, "response", "summer"), "summer.response"),
            summer_sweep_in=summer_sweep_in,
            summer_sweep_out=_vector(summer, "sweep_out_v", "summer", length=summer_sweep_in.size),
            tap_codes=tap_codes,
            tap_v=_vector(summer, "tap_v", "summer", length=len(tap_codes)),
            settle_time=settle_time,
            settle_fraction=_vector(summer, "tap_settle_fraction", "summer", length=settle_time.size),
            trim_codes=trim_codes,
            trim_balance_v=_vector(slicer, "trim_balance_v", "slicer", length=len(trim_codes)),
            threshold_codes=threshold_codes,
            threshold_balance=_vector(slicer, "threshold_balance_v", "slicer", length=len(threshold_codes)),
            sampling_delay=_number(slicer, "sampling_delay_s", "slicer"),
            aperture=aperture,
            clock_to_q_input=clock_to_q_input,
            clock_to_q=_vector(slicer, "clock_to_q_s", "slicer", length=clock_to_q_input.size),
            buffer_delay=_number(_entry(figures, "clock", ""), "buffer_delay_s", "clock"),
        )
        blocks.check_gain_stage()
        blocks.check_ctle_sweep()
        blocks.check_summer_sweep()
        return blocks

    def check_gain_stage(self):
        """The small-signal run and the DC sweep of the gain stage must agree in sign and, within 25%, in gain,
        because compress() scales one by the other."""
        slope = _slope(self.sweep_in, (self.sweep_up + self.sweep_down) / 2)
        gain = self.gain_dc()
        if slope == 0 or not 0.75 <= gain / slope <= 1 / 0.75:
            raise BlockError(f"gain_stage.response has a DC gain of {gain:.4g}, but the sweep a slope of {slope:.4g}")

    def check_ctle_sweep(self):
        """The CTLE's DC sweep and the small-signal run of its code must agree in sign and, within 25%, in gain."""
        slope = self.ctle_sweep_gain()
        gain = self.ctle[self.ctle_sweep_code].flat_band()
        if slope == 0 or not 0.75 <= gain / slope <= 1 / 0.75:
            raise BlockError(f"ctle_sweep has a slope of {slope:.4g}, but ctle.{self.ctle_sweep_code} a DC gain "
                             f"of {gain:.4g}")

    def check_summer_sweep(self):
        """The summer's DC sweep and its small-signal run must agree in sign and, within 25%, in gain."""
        slope = self.summer_sweep_gain()
        gain = self.summer_response.flat_band()
        if slope == 0 or not 0.75 <= gain / slope <= 1 / 0.75:
            raise BlockError(f"summer sweep has a slope of {slope:.4g}, but summer.response a DC gain of {gain:.4g}")

    # ------------------------------------------------------------------------
    # DACs, between measured codes
    # ------------------------------------------------------------------------

    def tap_voltage(self, code):
        return _between(code, self.tap_codes, self.tap_v, "tap")

    def trim_balance(self, code):
        return _between(code, self.trim_codes, self.trim_balance_v, "trim")

    def threshold_balance_at(self, code):
        return _between(code, self.threshold_codes, self.threshold_balance, "threshold")

    def error_balance(self, threshold, trim):
        """The error slicer's threshold was measured with its own trim at mid-scale."""
        return self.threshold_balance_at(threshold) + self.trim_balance(trim) - self.trim_balance(MIDSCALE)

    # ------------------------------------------------------------------------
    # Gain stage and tap shapes
    # ------------------------------------------------------------------------

    def compress(self, linear):
        """Swept DC output at the input that gives this linear output, clamped at the sweep's ends."""
        transfer = (self.sweep_up + self.sweep_down) / 2
        return np.interp(np.asarray(linear) / self.gain_dc(), self.sweep_in, transfer)

    def compress_ctle(self, linear):
        """Swept CTLE output at the pad input that gives this linear output, clamped at the sweep's ends."""
        return static_curve(linear, self.ctle_sweep_in, (self.ctle_sweep_up + self.ctle_sweep_down) / 2)

    def droop_ctle(self, static, step, periodic=False):
        """The CTLE output after its static curve, with the droop of the second stage's common mode."""
        return ctle_droop(static, self.ctle_limit(), self.droop_depth, self.droop_time, step, periodic)

    def ctle_limit(self):
        return float(np.max(np.abs(self.ctle_sweep_up + self.ctle_sweep_down)) / 2)

    def compress_summer(self, linear):
        """Swept summer output at the gain-stage output that gives this linear output, clamped at the sweep's ends."""
        return np.interp(np.asarray(linear) / self.summer_sweep_gain(), self.summer_sweep_in, self.summer_sweep_out)

    def summer_sweep_gain(self):
        return _slope(self.summer_sweep_in, self.summer_sweep_out)

    def ctle_sweep_gain(self):
        return _slope(self.ctle_sweep_in, (self.ctle_sweep_up + self.ctle_sweep_down) / 2)

    def gain_dc(self):
        gain = self.gain_response.flat_band()
        if gain == 0:
            raise BlockError("gain_stage.response has no gain at DC")
        return gain

    def settle(self, time):
        """Normalised tap step against time from the deciding slicer's clock edge, 0 before that edge."""
        time = np.asarray(time, dtype=float)
        shape = np.interp(time, self.settle_time, self.settle_fraction)
        return np.where(time < 0, 0.0, shape)

    def settle_mean(self, centre, width, points=33):
        """The tap step as a slicer of this aperture sees it, centred at centre after the edge."""
        if width == 0:
            return float(self.settle(centre))
        return float(np.mean(self.settle(centre + width * (np.arange(points) + 0.5) / points - width / 2)))


def _slope(inputs, outputs):
    """Small-signal gain of a DC sweep at zero input, or at its nearer end where zero lies outside it."""
    centre = float(np.clip(0.0, inputs[0], inputs[-1]))
    return float(np.interp(centre, inputs, np.gradient(outputs, inputs)))


def _between(code, codes, values, name):
    if isinstance(code, bool) or int(code) != code or code not in CODE_RANGE:
        raise BlockError(f"{name} code {code!r} is not a six-bit code")
    if not codes[0] <= code <= codes[-1]:
        raise BlockError(f"{name} code {code} lies outside the measured codes {codes[0]} to {codes[-1]}")
    return float(np.interp(code, codes, values))
