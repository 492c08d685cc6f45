# ----------------------------------------------------------------------------
# receiver.py    bit-by-bit model of the receiver lane
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import fft

from model.bitmodel.figures import CODE_RANGE, BlockError, Blocks, ModelError
from model.bitmodel.response import RECORD, STEP, convolve, impulse, spectrum, window_mean

# half-word bit carried by lane k and by error lane j, first in time = bit 0
LANE_BIT = [0, 1, 2, 3, 4, 5, 6, 7]
ERR_BIT = [0, 2, 4, 6]

# bench driver and clocks, as the lane bench drives them
SWING      = 0.8
EDGE       = 20e-12
CLOCK_EDGE = 15e-12
IDLE_UI    = 20
PULSE_UI   = 36
LEAD_UI    = 16
SPREAD_UI  = 48

LAUNCH        = 1e-9
STREAM_POINTS = 32
CODE_NAMES    = ("ctle", "tap", "thr", "ofs_even", "ofs_odd", "ofs_err")
OFFSET_NAMES  = ("even", "odd", "err", "frontend")


# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------

def driver(levels, start, unit, t, edge=EDGE):
    """Open-circuit differential of the bench driver: SWING per level, linear edges centred on bit boundaries."""
    levels = np.asarray(levels, dtype=float)
    boundaries = start + unit * np.arange(levels.size)
    before = np.concatenate(([0.0], levels[:-1]))
    times = np.column_stack((boundaries - edge / 2, boundaries + edge / 2)).ravel()
    values = np.column_stack((before, levels)).ravel()
    return SWING * np.interp(t, times, values, left=0.0, right=levels[-1] if levels.size else 0.0)


def grid(stop, closed=False):
    """Run time from 0 in whole STEPs, to stop or just short of it."""
    count = int(np.floor(stop / STEP + 1e-6)) + (1 if closed else 0)
    return STEP * np.arange(count)


def tap_waveform(t, edges, decisions, tap_v, settle, initial):
    """-tap_v [d_prev (1 - s(t - t_k)) + d_k s(t - t_k)] from each deciding clock edge t_k on."""
    index = np.searchsorted(edges, t, side="right") - 1
    current = np.where(index >= 0, decisions[np.maximum(index, 0)], initial)
    previous = np.where(index >= 1, decisions[np.maximum(index - 1, 0)], initial)
    shape = np.where(index >= 0, settle(t - edges[np.maximum(index, 0)]), 1.0)
    return -tap_v * (previous * (1 - shape) + current * shape)


# ----------------------------------------------------------------------------
# Receiver
# ----------------------------------------------------------------------------

class Receiver:
    def __init__(self, blocks, rate=12e9):
        if not isinstance(blocks, Blocks):
            raise TypeError("a Receiver is built from Blocks.from_dict(figures)")
        if isinstance(rate, bool) or not isinstance(rate, (int, float)) or not math.isfinite(rate) or rate <= 0:
            raise ValueError(f"rate {rate!r} is not a positive bit rate")
        self.blocks = blocks
        self.rate = float(rate)
        self.unit = 1 / self.rate
        self._impulses = {}
        self._phases = {}

    def _impulse(self, name, record=RECORD):
        key = (name, record)
        if key not in self._impulses:
            if name == "channel":
                responses = [self.blocks.channel_response]
            elif name == "gain":
                responses = [self.blocks.gain_response]
            elif name == "summer":
                responses = [self.blocks.summer_response]
            else:
                responses = [self.blocks.ctle[name]]
            self._impulses[key] = impulse(responses, STEP, record)
        return self._impulses[key]

    # ------------------------------------------------------------------------
    # Signal chain
    # ------------------------------------------------------------------------

    def pads(self, source):
        return convolve(source, self._impulse("channel", self._record(source)))

    def gain_input(self, pads, code, linear=False):
        output = convolve(pads, self._impulse(self._ctle_code(code), self._record(pads)))
        return output if linear else self.blocks.droop_ctle(self.blocks.compress_ctle(output), STEP)

    def gain_output(self, gain_input, linear=False):
        output = convolve(gain_input, self._impulse("gain", self._record(gain_input)))
        return output if linear else self.blocks.compress(output)

    def summer_main(self, gain_output, offset=0.0, linear=False):
        output = convolve(gain_output, self._impulse("summer", self._record(gain_output)))
        return (output if linear else self.blocks.compress_summer(output)) + offset

    @staticmethod
    def _record(wave):
        """Impulse responses in whole RECORDs, at least as long as the run."""
        return RECORD * max(1, math.ceil(STEP * len(wave) / RECORD - 1e-9))

    def chain(self, source, code, linear=False):
        return self.summer_main(self.gain_output(self.gain_input(self.pads(source), code, linear), linear), linear=linear)

    # ------------------------------------------------------------------------
    # Slicers
    # ------------------------------------------------------------------------

    def bench_edges(self, clock_delay, stop):
        """Rising half-supply crossings of ck0 and ck180, which run at half the bit rate."""
        first = clock_delay + CLOCK_EDGE / 2
        count = int(np.floor((stop - first) / self.unit)) + 1 if stop >= first else 0
        edges = first + self.unit * np.arange(max(count, 0))
        return edges[0::2], edges[1::2]

    def tap_settled(self):
        """The tap step as seen one UI after its deciding edge, through the aperture."""
        return self.blocks.settle_mean(self.unit + self.blocks.sampling_delay, self.blocks.aperture)

    def balances(self, codes, offsets):
        return {"even": self.blocks.trim_balance(codes["ofs_even"]) + offsets["even"],
                "odd": self.blocks.trim_balance(codes["ofs_odd"]) + offsets["odd"],
                "err": self.blocks.error_balance(codes["thr"], codes["ofs_err"]) + offsets["err"]}

    def check_codes(self, codes, zero=False):
        """Six-bit codes by name. With zero asserted the main path is unused, so any CTLE code will do."""
        if not isinstance(codes, dict):
            raise BlockError("codes are not a table")
        missing = [name for name in CODE_NAMES if name not in codes]
        if missing:
            raise BlockError(f"codes lack {', '.join(missing)}")
        checked = {}
        for name in CODE_NAMES:
            value = codes[name]
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in CODE_RANGE:
                raise BlockError(f"code {name} = {value!r} is not a six-bit code")
            checked[name] = int(value)
        if not zero:
            self._ctle_code(checked["ctle"])
        return checked

    def _ctle_code(self, code):
        if code not in self.blocks.ctle:
            raise BlockError(f"CTLE code {code} was not characterised (codes {list(self.blocks.ctle)})")
        return code

    # ------------------------------------------------------------------------
    # Sampling phase
    # ------------------------------------------------------------------------

    def sampling_phase(self, code):
        """Bench ck0 delay, in [UI, 2 UI), that puts the slicer clock edge midway between the half-height
        crossings of an isolated one at the summer output, tap off. The lane bench uses the same rule.

        The isolated one is the run that carries it less the same run without it, because on a lossy or long
        channel the summer is still settling from the preamble when the one arrives. Where the summer's own
        highest point lies inside the one's half-height span, the summer's crossings give the phase, as they
        always did on channels that settle within the preamble. Where the one never falls back under half its
        height inside the window, the edge goes on its peak, so every code has a phase.
        """
        self._ctle_code(code)
        if code not in self._phases:
            start = IDLE_UI * self.unit
            launch = start + LEAD_UI * self.unit
            levels = -np.ones(LEAD_UI + SPREAD_UI)
            t = grid(start + levels.size * self.unit)
            without = self.chain(driver(levels, start, self.unit, t), code)
            levels[LEAD_UI] = 1
            one = self.chain(driver(levels, start, self.unit, t), code) - without
            centre, top, span = half_height(t, one, t > launch, 0.0)
            if centre is None:
                centre = t[top]

            # the summer's own crossings over the first PULSE_UI
            levels = levels[:PULSE_UI]
            t = grid(start + PULSE_UI * self.unit)
            summer = self.chain(driver(levels, start, self.unit, t), code)
            window = t > launch
            own, highest, _ = half_height(t, summer, window, float(np.median(summer[window])))
            if own is not None and span is not None and span[0] <= t[highest] <= span[1]:
                centre = own
            self._phases[code] = (centre - launch - self.blocks.buffer_delay - CLOCK_EDGE / 2) % self.unit + self.unit
        return self._phases[code]

    def sampling_offset(self, code, clock_delay):
        """Time from a bit's launch to the sampling instant of its main cursor."""
        t, pulse = self.pulse(code)
        instant = (clock_delay + CLOCK_EDGE / 2 + self.blocks.buffer_delay + self.blocks.sampling_delay) % self.unit
        cursors = np.arange(int((t[-1] - LAUNCH) / self.unit))
        heights = np.abs(np.interp(LAUNCH + instant + cursors * self.unit, t, pulse))
        return instant + self.unit * int(cursors[np.argmax(heights)])

    # ------------------------------------------------------------------------
    # Pulse responses
    # ------------------------------------------------------------------------

    def pulse(self, code):
        """Linear response at the summer output to one bit of level +1 launched at LAUNCH."""
        key = ("pulse", code)
        if key not in self._impulses:
            t = grid(RECORD)
            wave = self.chain(driver([1.0, 0.0], LAUNCH, self.unit, t), code, linear=True)
            tail = np.max(np.abs(wave[t > t[-1] - 1e-9]))
            if tail > 0.05e-3:
                raise ModelError(f"at CTLE code {code} the pulse response is still {tail * 1e3:.3f} mV "
                                 f"{(RECORD - LAUNCH) * 1e9:.0f} ns after its launch, so its tail would wrap")
            self._impulses[key] = (t, wave)
        return self._impulses[key]

    # ------------------------------------------------------------------------
    # Replay
    # ------------------------------------------------------------------------

    def replay(self, levels, start, codes, clock_delay, stop, offsets=None, zero=False, initial=-1):
        """Noiseless run of the lane with the transistor bench's levels, start, codes and clock delay.

        Returns the run's time grid, the even and odd summer differentials on it, the bench clock edges (ck0,
        ck180), and for each slicer its slicer clock edges and its decisions (0 or 1) in time order.
        The input-zeroing switch removes the whole main path, front-end offset included, and leaves the taps.
        initial is the state (+1 or -1) of both SR latches before their first clock edge.
        """
        codes = self.check_codes(codes, zero)
        offsets = check_offsets(offsets)
        blocks = self.blocks
        t = grid(stop, closed=True)
        pads = self.pads(driver(levels, start, self.unit, t))
        if zero:
            main = np.zeros_like(pads)
        else:
            main = self.summer_main(self.gain_output(self.gain_input(pads, codes["ctle"])), offset=offsets["frontend"])

        # slicer edges whose aperture lies inside the run
        ck0, ck180 = self.bench_edges(clock_delay, stop)
        edges = np.sort(np.concatenate((ck0, ck180))) + blocks.buffer_delay
        edges = edges[edges + blocks.sampling_delay + blocks.aperture / 2 <= t[-1]]
        samples = window_mean(t, main, edges + blocks.sampling_delay, blocks.aperture)

        # decisions in time order, each summer's tap from the other phase
        tap_v = blocks.tap_voltage(codes["tap"])
        settled = self.tap_settled()
        balance = self.balances(codes, offsets)
        decisions = np.empty(edges.size)
        errors = np.empty(edges.size)
        for n in range(edges.size):
            latest = decisions[n - 1] if n >= 1 else initial
            previous = decisions[n - 3] if n >= 3 else initial
            summer = samples[n] - tap_v * (previous * (1 - settled) + latest * settled)
            decisions[n] = 1.0 if summer > balance["even" if n % 2 == 0 else "odd"] else -1.0
            errors[n] = 1.0 if summer > balance["err"] else -1.0

        # summer waveforms on the run's grid
        even, odd = edges[0::2], edges[1::2]
        settle = blocks.settle
        return {
            "t":               t,
            "pads":            pads,
            "even":            main + tap_waveform(t, odd, decisions[1::2], tap_v, settle, initial),
            "odd":             main + tap_waveform(t, even, decisions[0::2], tap_v, settle, initial),
            "ck0":             ck0,
            "ck180":           ck180,
            "edges_even":      even,
            "edges_odd":       odd,
            "edges_err":       even,
            "decisions_even":  (decisions[0::2] > 0).astype(np.int8),
            "decisions_odd":   (decisions[1::2] > 0).astype(np.int8),
            "decisions_err":   (errors[0::2] > 0).astype(np.int8),
        }

    # ------------------------------------------------------------------------
    # Stream
    # ------------------------------------------------------------------------

    def stream(self, bits, noise_rms=1.5e-3, seed=1, offsets=None, clock_delay=None, coupling=0.0, stuck=None):
        """Decisions of a repeating pattern, half-word by half-word. Without a clock delay, every CTLE code is
        sampled at its own sampling phase. coupling (V) moves the balance of the even data slicer and the error
        slicer, which share a summer output, up by that much after the other decided a one and down after a
        zero. stuck names trim DACs whose output stays at the given code."""
        return Stream(self, bits, noise_rms, seed, offsets, clock_delay, coupling, stuck)

    def sampled_main(self, levels, code, clock_delay=None):
        """Main-path summer sample of every bit of a repeating pattern, at its slicer's sampling instant."""
        delay = self.sampling_phase(code) if clock_delay is None else clock_delay
        offset = self.sampling_offset(code, delay)
        times, main = self.main_period(levels, code)
        return window_mean(times, main, offset + self.unit * np.arange(len(levels)), self.blocks.aperture,
                           period=len(levels) * self.unit)

    def main_period(self, levels, code):
        """One period of the main-path summer waveform of a repeating pattern, compression and the CTLE's droop
        included, on a grid of STREAM_POINTS a UI. Bit n spans n to n + 1 UI.

        Each linear stretch is worked in the frequency domain, so the pattern's own tails wrap as they should.
        The spectrum of a pattern of impulses a UI apart is the pattern's own spectrum repeated, and a bit is
        SWING wide one UI with linear edges.
        """
        levels = np.asarray(levels, dtype=float)
        points = levels.size * STREAM_POINTS
        step = self.unit / STREAM_POINTS
        freq, bit, channel, gain, summer = self._stream_spectra(points, step)
        pattern = fft.fft(levels)[np.arange(freq.size) % levels.size]

        ctle_out = fft.irfft(pattern * bit * channel * spectrum(self.blocks.ctle[code], freq), points)
        ctle_out = self.blocks.droop_ctle(self.blocks.compress_ctle(ctle_out), step, periodic=True)
        gain_out = fft.irfft(fft.rfft(ctle_out) * gain, points)
        main = self.blocks.compress_summer(fft.irfft(fft.rfft(self.blocks.compress(gain_out)) * summer, points))
        return step * np.arange(points), main

    def _stream_spectra(self, points, step):
        key = ("stream", points, step)
        if key not in self._impulses:
            freq = fft.rfftfreq(points, step)
            bit = SWING * self.unit * np.sinc(freq * self.unit) * np.sinc(freq * EDGE)
            bit = bit * np.exp(-1j * np.pi * freq * self.unit) / step
            self._impulses[key] = (freq, bit, spectrum(self.blocks.channel_response, freq),
                                   spectrum(self.blocks.gain_response, freq),
                                   spectrum(self.blocks.summer_response, freq))
        return self._impulses[key]


def half_height(t, wave, window, floor):
    """Centre of the highest point of wave inside window, midway between the last point under half height
    before it and the first after it, half height lying midway from floor to the highest point.

    Returns the centre, the index of the highest point and the span between those two points. Centre and span
    are None where either point is missing or the highest point is not above floor.
    """
    top = int(np.argmax(np.where(window, wave, -np.inf)))
    half = (floor + wave[top]) / 2
    before = np.flatnonzero((wave[:top] < half) & window[:top])
    after = np.flatnonzero((wave[top:] < half) & window[top:])
    if wave[top] <= floor or not before.size or not after.size:
        return None, top, None
    span = (t[before[-1]], t[top + after[0]])
    return (span[0] + span[1]) / 2, top, span


def check_offsets(offsets):
    """Planted offsets in V: one per slicer and one of the front end at the summer output, each 0 unless given."""
    offsets = dict(offsets or {})
    unknown = set(offsets) - set(OFFSET_NAMES)
    if unknown:
        raise ValueError(f"unknown offsets {sorted(unknown)}; known are {', '.join(OFFSET_NAMES)}")
    for name, value in offsets.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"offset {name} = {value!r} is not a finite voltage")
    return {name: float(offsets.get(name, 0.0)) for name in OFFSET_NAMES}


# ----------------------------------------------------------------------------
# Stream
# ----------------------------------------------------------------------------

class Stream:
    def __init__(self, receiver, bits, noise_rms, seed, offsets, clock_delay, coupling=0.0, stuck=None):
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("a stream needs a pattern of at least 8 bits, each 0 or 1")
        if not math.isfinite(noise_rms) or noise_rms < 0:
            raise ValueError(f"noise_rms {noise_rms!r} is not a non-negative voltage")
        self.receiver = receiver
        self.bits = [int(bit) for bit in bits]
        self.levels = 2.0 * bits - 1.0
        self.noise_rms = float(noise_rms)
        self.offsets = check_offsets(offsets)
        if isinstance(coupling, bool) or not isinstance(coupling, (int, float)) or not math.isfinite(coupling):
            raise ValueError(f"coupling {coupling!r} is not a finite voltage")
        self.coupling = float(coupling)
        self.stuck = dict(stuck or {})
        for name, code in self.stuck.items():
            if name not in ("even", "odd", "err") or not isinstance(code, int) or isinstance(code, bool) \
                    or code not in CODE_RANGE:
                raise ValueError(f"stuck DAC {name} = {code!r} is not a slicer with a six-bit code")
        self.partner = [-1.0, -1.0]
        self.clock_delay = clock_delay
        self.random = np.random.default_rng(seed)
        self.settled = receiver.tap_settled()
        self.count = 0
        self.history = [-1.0, -1.0, -1.0]
        self.codes = None
        self.zero = False
        self._main = {}
        self._noise = np.empty((0, 2))

    def set_codes(self, codes, zero=False):
        codes = self.receiver.check_codes(codes, zero)
        codes = dict(codes, **{f"ofs_{name}": code for name, code in self.stuck.items()})
        self.tap_v = self.receiver.blocks.tap_voltage(codes["tap"])
        balance = self.receiver.balances(codes, self.offsets)
        self.balance = (balance["even"], balance["odd"], balance["err"])
        self.main = None if zero else self._main_samples(codes["ctle"])
        self.codes = codes
        self.zero = bool(zero)

    def _main_samples(self, code):
        if code not in self._main:
            self._main[code] = self.receiver.sampled_main(self.levels, code, self.clock_delay).tolist()
        return self._main[code]

    def half_word(self):
        """(lane, err, sent): lane bit k is half-word bit LANE_BIT[k], err bit j is the error sample of
        half-word bit ERR_BIT[j], sent bit k is the bit sent as half-word bit k."""
        if self.codes is None:
            raise ModelError("set_codes() must come before the first half-word")
        if len(self._noise) < 8:
            self._noise = self.random.standard_normal((4096, 2)) * self.noise_rms
        noise, self._noise = self._noise[:8].tolist(), self._noise[8:]

        decided = [0] * 8
        errors = [0] * 8
        sent = [0] * 8
        latest, middle, previous = self.history
        period = len(self.bits)
        frontend = self.offsets["frontend"]
        tap_v, settled = self.tap_v, self.settled
        coupling, (even_last, err_last) = self.coupling, self.partner
        for k in range(8):
            index = (self.count + k) % period
            summer = 0.0 if self.zero else self.main[index] + frontend
            summer -= tap_v * (previous * (1 - settled) + latest * settled)
            if k & 1:
                bit = summer + noise[k][0] > self.balance[1]
            else:
                bit = summer + noise[k][0] > self.balance[0] + coupling * err_last
                error = summer + noise[k][1] > self.balance[2] + coupling * even_last
                errors[k] = int(error)
                even_last, err_last = (1.0 if bit else -1.0), (1.0 if error else -1.0)
            decided[k] = int(bit)
            sent[k] = self.bits[index]
            latest, middle, previous = (1.0 if bit else -1.0), latest, middle
        self.history = [latest, middle, previous]
        self.partner = [even_last, err_last]
        self.count += 8

        lane = sum(decided[LANE_BIT[k]] << k for k in range(8))
        err = sum(errors[ERR_BIT[j]] << j for j in range(4))
        word = sum(sent[k] << k for k in range(8))
        return lane, err, word
