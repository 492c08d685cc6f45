# ----------------------------------------------------------------------------
# response.py    impulse responses from stored frequency responses
# ----------------------------------------------------------------------------

import numpy as np
from scipy import fft, signal

STEP     = 0.5e-12
RECORD   = 32e-9
HEADROOM = 0.25e-9
SPAN     = 256e-9


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
# Magnitude and unwrapped phase are interpolated separately, because a 1 ns
# channel turns by a third of a cycle between stored points and a chord
# across that arc loses several per cent of magnitude.

def spectrum(response, freq):
    """H at freq: flat below the low band, stored band, raised-cosine roll-off to zero over one more top frequency."""
    first = response.floor_index()
    band = response.freq[first:]
    magnitude = np.abs(response.values[first:])
    phase = np.unwrap(np.angle(response.values[first:]))
    top = band[-1]

    # a real value at DC, reached by a linear phase
    band = np.concatenate(([0.0], band))
    magnitude = np.concatenate(([magnitude[0]], magnitude))
    phase = np.concatenate(([np.pi * np.round(phase[0] / np.pi)], phase))

    # phase above the top continues at the group delay of the last tenth
    knee = int(np.flatnonzero(band >= 0.9 * top)[0])
    slope = (phase[-1] - phase[knee]) / (top - band[knee]) if knee < band.size - 1 else 0.0

    freq = np.asarray(freq, dtype=float)
    beyond = np.clip((freq - top) / top, 0.0, 1.0)
    roll_off = 0.5 * (1 + np.cos(np.pi * beyond))
    magnitude = np.interp(freq, band, magnitude) * roll_off
    phase = np.where(freq > top, phase[-1] + slope * (freq - top), np.interp(freq, band, phase))
    return magnitude * np.exp(1j * phase)


# ----------------------------------------------------------------------------
# Impulse responses
# ----------------------------------------------------------------------------

# The skin effect keeps a channel's response moving down to the low band,
# and an inverse FFT over a short record folds that slow tail back as a
# constant through the whole record. Each response is therefore taken over
# SPAN and cut to the record that the model uses.

def impulse(responses, step=STEP, record=RECORD, headroom=HEADROOM):
    """Discrete impulse response of responses in cascade over record, its first sample at -headroom (whole steps)."""
    count = 2 * int(np.ceil(SPAN / step / 2))
    early = int(round(headroom / step))
    freq = fft.rfftfreq(count, step)
    values = np.exp(-2j * np.pi * freq * early * step)
    for response in responses:
        values = values * spectrum(response, freq)
    return fft.irfft(values, count)[:int(round(record / step))], early


def convolve(wave, response):
    """wave through an impulse response from impulse(), on the same time grid."""
    values, early = response
    return signal.fftconvolve(wave, values)[early:early + len(wave)]


def window_mean(t, wave, centres, width, points=17, period=None):
    """Boxcar mean of wave over width around each centre. A width of zero is a plain sample."""
    centres = np.asarray(centres, dtype=float)
    if width == 0:
        return np.interp(centres, t, wave, period=period)
    offsets = width * ((np.arange(points) + 0.5) / points - 0.5)
    return np.interp(centres[..., None] + offsets, t, wave, period=period).mean(axis=-1)
