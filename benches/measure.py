# ----------------------------------------------------------------------------
# measure.py    lane measurements from simulated waveforms
# ----------------------------------------------------------------------------

import numpy as np
from scipy import signal


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs equal time and value vectors of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform time does not increase")
    return t, v


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

def prbs15(count, state=0x7FFF):
    """x^15 + x^14 + 1, first bit first."""
    if not 0 < state < 1 << 15:
        raise MeasureError("a PRBS15 state is 15 bits and not zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits[index] = new
    return bits


def longest_run(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        return 0
    edges = np.flatnonzero(np.diff(bits) != 0)
    bounds = np.concatenate(([-1], edges, [bits.size - 1]))
    return int(np.max(np.diff(bounds)))


# ----------------------------------------------------------------------------
# Crossings and edges
# ----------------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times at which v crosses level, upward (rising) or downward, by linear interpolation."""
    t, v = _waveform(t, v)
    above = v > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling time lies outside the waveform")
    return np.interp(times, t, v)


# ----------------------------------------------------------------------------
# Delay and alignment
# ----------------------------------------------------------------------------

def nrz(bits, start, unit, t):
    """Ideal NRZ of +-1 at times t, bit n spanning start + n*unit to start + (n+1)*unit."""
    index = np.floor((np.asarray(t) - start) / unit).astype(int)
    inside = (index >= 0) & (index < len(bits))
    levels = np.zeros(len(index))
    levels[inside] = 2.0 * np.asarray(bits)[index[inside]] - 1.0
    return levels


def delay(t, v, bits, start, unit, longest=3e-9, step=0.5e-12):
    """The lag at which waveform v best matches the NRZ of bits sent from start on (cross-correlation)."""
    t, v = _waveform(t, v)
    grid = np.arange(start, start + len(bits) * unit, step)
    lags = int(round(longest / step))
    if grid[-1] + lags * step > t[-1]:
        raise MeasureError("the waveform ends before the pattern has passed")
    wave = np.interp(np.arange(start, grid[-1] + (lags + 1) * step, step), t, v)
    wave = wave - wave.mean()
    ideal = nrz(bits, start, unit, grid)
    score = signal.correlate(wave, ideal, mode="valid", method="fft")[:lags + 1]
    return float(np.argmax(score) * step)


def pad_offset(t, v, bits, start, unit, lag, taps=24):
    """The offset of waveform v from the bits sent, the constant of a least-squares fit of v at each bit's
    centre (lag after its launch) to that bit and the taps - 1 before it, taken as zero before the first.

    A pattern whose ones and zeros are not balanced moves v's mean but not this constant, which a charged
    coupling capacitor or an offset in the path moves.
    """
    t, v = _waveform(t, v)
    bits = np.asarray(bits)
    if bits.size <= 2 * taps or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"a pad offset needs more than {2 * taps} bits of 0 and 1")
    levels = np.concatenate((np.zeros(taps - 1), 2.0 * bits - 1.0))
    rows = np.lib.stride_tricks.sliding_window_view(levels, taps)[:, ::-1]
    centres = start + lag + (np.arange(bits.size) + 0.5) * unit
    if centres[-1] > t[-1] or centres[0] < t[0]:
        raise MeasureError("the waveform ends before the last bit has reached it")
    design = np.column_stack((rows, np.ones(bits.size)))
    solution, *_ = np.linalg.lstsq(design, np.interp(centres, t, v), rcond=None)
    return float(solution[-1])


def align(received, sent, spacing, offsets):
    """Best offset o of a lane's samples, received[k] = sent[o + spacing*k], and its errors and bits."""
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.size == 0:
        raise MeasureError("a lane gave no samples")
    best = None
    for offset in offsets:
        index = offset + spacing * np.arange(received.size)
        valid = (index >= 0) & (index < sent.size)
        if not np.any(valid):
            continue
        errors = int(np.count_nonzero(received[valid] != sent[index[valid]]))
        count = int(np.count_nonzero(valid))
        if best is None or errors / count < best[1] / best[2] or errors / count == best[1] / best[2] and count > best[2]:
            best = (int(offset), errors, count)
    if best is None:
        raise MeasureError("no offset puts the lane's samples inside the pattern")
    return best


def compare_lanes(levels, sent, spacing, offsets):
    """Align each lane alone. Lanes that repeat a bit position lose every bit they carry as errors."""
    if not levels:
        raise MeasureError("no lanes to compare")
    found = {lane: align(samples, sent, spacing, offsets) for lane, samples in levels.items()}
    errors = sum(errors for _, errors, _ in found.values())
    count = sum(count for _, _, count in found.values())
    if len({offset % spacing for offset, _, _ in found.values()}) != len(found):
        errors = count
    return {lane: offset for lane, (offset, _, _) in found.items()}, errors, count


def word_latency(edges, falling, offsets, start, unit, delay, sent):
    """Worst time, in UI, from the first bit of a word at the pad to the rising word-clock edge that registers it.

    edges are the word clock's edges in order, falling marks the falling ones. The lanes at sample k hold bits
    offsets[lane] + spacing*k, where spacing is the number of lanes. The first half-word is taken at a falling
    edge and the word is loaded at the next rising edge.
    """
    edges = np.asarray(edges, dtype=float)
    falling = np.asarray(falling, dtype=bool)
    if edges.shape != falling.shape or edges.size < 2 or not offsets:
        raise MeasureError("word latency needs matching edges and lane offsets")
    spacing = len(offsets)
    latencies = []
    for index in np.flatnonzero(falling[:-1] & ~falling[1:]):
        first = min(offset + spacing * index for offset in offsets.values())
        if 0 <= first < sent:
            latencies.append((edges[index + 1] - (start + first * unit + delay)) / unit)
    if not latencies:
        raise MeasureError("no whole word reached the word clock")
    return float(np.max(latencies))


# ----------------------------------------------------------------------------
# Eye at a sampling instant
# ----------------------------------------------------------------------------

def opening(values, bits):
    """Inner eye: the lowest one less the highest zero."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape or not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("an eye needs samples of both ones and zeros, one for each bit")
    return float(values[bits == 1].min() - values[bits == 0].max())


def eye(t, v, edges, bits, unit, step=0.5e-12):
    """Height at the sampling edges and width of the open region around them, of a differential waveform."""
    offsets = np.arange(-0.5 * unit, 0.5 * unit + step / 2, step)
    edges = np.asarray(edges, dtype=float)
    heights = np.array([opening(sample(t, v, edges + offset), bits) for offset in offsets])
    centre = int(np.argmin(np.abs(offsets)))
    height = heights[centre]
    if height <= 0:
        return height, 0.0
    left = centre
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = centre
    while right < len(heights) - 1 and heights[right + 1] > 0:
        right += 1
    return float(height), float(offsets[right] - offsets[left])


def relative_error_pct(model, transistor):
    """Model against transistors, in per cent of the transistors' figure. An eye that is shut in the transistors has
    no relative error to speak of, so it is refused."""
    model = float(model)
    transistor = float(transistor)
    if not (np.isfinite(model) and np.isfinite(transistor)):
        raise MeasureError("an agreement figure is not a number")
    if transistor <= 0:
        raise MeasureError("the transistors' eye is shut, so the model cannot be compared with it")
    return 100.0 * abs(model - transistor) / transistor


def worst_eye(eyes):
    """The smaller height and the smaller width of several eyes, each a (height, width) pair."""
    if not eyes:
        raise MeasureError("no eye to compare")
    return min(pair[0] for pair in eyes), min(pair[1] for pair in eyes)


# ----------------------------------------------------------------------------
# Energy and settling
# ----------------------------------------------------------------------------

def energy_per_bit(t, current, vdd, start, stop, rate):
    """Mean supply power over the window over the bit rate. current is the supply's delivered current."""
    t, current = _waveform(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the energy window lies outside the run")
    inside = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    charge = np.trapezoid(np.interp(grid, t, current), grid)
    return vdd * charge / (stop - start) / rate


def settling(t, v, start, stop, fraction=0.95):
    """Time from start until v last enters the band of (1 - fraction) of its step around its final value."""
    t, v = _waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the settling window lies outside the run")
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    initial = np.interp(start, t, v)
    final = values[-1]
    band = (1 - fraction) * abs(final - initial)
    if band == 0:
        raise MeasureError("the waveform does not step in the window")
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    return float(times[min(outside[-1] + 1, len(times) - 1)] - start)
