# ----------------------------------------------------------------------------
# synthetic.py    stated synthetic block figures for the logic bench
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import optimize

from model.bitmodel.receiver import SWING

# ----------------------------------------------------------------------------
# Stated values
# ----------------------------------------------------------------------------
# None of these comes from a simulation. The routes follow the lane's own
# channel models in loss at 6 GHz, delay and loss tangent. The front end is a
# pole-zero sketch of the two CTLE stages, the gain stage and the summer,
# set so that the data level at the summer output lies near 100 to 140 mV.

FREQ_STEP     = 10e6
FREQ_TOP      = 100e9
NYQUIST       = 6e9
Z0            = 50.0
PAD           = 200e-15
COUPLING      = 100e-9
SKIN_ONSET    = 20e6

ROUTES = {
    "short": {"loss_db": 5.0, "delay": 0.25e-9, "tan_delta": 0.015},
    "long":  {"loss_db": 16.0, "delay": 1.00e-9, "tan_delta": 0.020},
}

CORNERS = {
    "tt": {"vdd": 0.700, "temp": 25, "gain": 1.00, "bandwidth": 1.00},
    "ss": {"vdd": 0.665, "temp": 105, "gain": 0.93, "bandwidth": 0.80},
    "ff": {"vdd": 0.735, "temp": 0, "gain": 1.05, "bandwidth": 1.20},
}

MODE_CODES = {"short": range(56, 64), "long": range(48, 56)}

CTLE_GAIN          = 1.46
CTLE_DEGENERATION  = 1.18
CTLE_ZERO          = 12e9
CTLE_ZERO_RATIO    = 1.35
CTLE_POLE          = 16e9
CTLE_LIMIT         = 1.0
DROOP_TIME         = 1e-9
GAIN_STAGE         = 1.8
GAIN_STAGE_POLES   = (12e9, 45e9)
GAIN_STAGE_LIMIT   = 0.25
SUMMER_GAIN        = 0.95
SUMMER_POLES       = (14e9, 60e9)

TAP_STEP           = 1.86e-3
TAP_SWITCH         = 22e-12
TAP_TIME_CONSTANT  = 7e-12
TRIM_SPAN          = 60e-3
THRESHOLD_SPAN     = 267e-3
SAMPLING_DELAY     = 5e-12
APERTURE           = 6e-12
CLOCK_TO_Q         = ((5e-3, 24e-12), (10e-3, 21e-12), (20e-3, 18e-12), (50e-3, 15e-12), (100e-3, 13e-12))
BUFFER_DELAY       = 20e-12

DAC_CODES          = [0, 16, 32, 48, 63]
TAP_CODES          = [0, 8, 16, 32, 63]


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# Each leg is the odd-mode half of the pair: a 50 ohm line with skin-effect
# and dielectric loss, 200 fF at both pads, the 100 nF coupling capacitor
# and 50 ohm of termination.

def line(freq, route, skin):
    omega = 2 * np.pi * freq
    inductance, capacitance = Z0 * route["delay"], route["delay"] / Z0
    resistance = skin * math.sqrt(SKIN_ONSET) + skin * np.sqrt(freq) * (1 + 1j)
    gamma = np.sqrt((resistance + 1j * omega * inductance) * omega * capacitance * (route["tan_delta"] + 1j))
    impedance = np.sqrt((resistance + 1j * omega * inductance) / (omega * capacitance * (route["tan_delta"] + 1j)))
    return np.array([[np.cosh(gamma), impedance * np.sinh(gamma)], [np.sinh(gamma) / impedance, np.cosh(gamma)]])


def line_loss_db(route, skin, freq=NYQUIST):
    (a, b), (c, d) = line(np.array([freq]), route, skin)
    return float(-20 * np.log10(np.abs(2 / (a + b / Z0 + c * Z0 + d)))[0])


def shunt(admittance):
    return np.array([[np.ones_like(admittance), np.zeros_like(admittance)], [admittance, np.ones_like(admittance)]])


def series(impedance):
    return np.array([[np.ones_like(impedance), impedance], [np.zeros_like(impedance), np.ones_like(impedance)]])


def cascade(*matrices):
    out = matrices[0]
    for matrix in matrices[1:]:
        out = np.einsum("ij...,jk...->ik...", out, matrix)
    return out


def route_response(freq, name):
    """v(pads)/v(driver open circuit) of one leg, which is the differential ratio."""
    route = ROUTES[name]
    skin = optimize.brentq(lambda value: line_loss_db(route, value) - route["loss_db"], 1e-9, 1e-2, xtol=1e-16)
    pad = shunt(2j * np.pi * freq * PAD)
    (a, b), (c, d) = cascade(pad, line(freq, route, skin), series(1 / (2j * np.pi * freq * COUPLING)), pad)
    return Z0 / (a * Z0 + b + Z0 * (c * Z0 + d))


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

def ctle_stage(freq, code, corner):
    """Source degeneration sets the DC gain and the peaking (rs, code bits 5..3), the source capacitor the
    zero (cs, code bits 2..0)."""
    degeneration = CTLE_DEGENERATION ** (code >> 3)
    zero = CTLE_ZERO * CTLE_ZERO_RATIO ** -(code & 7)
    s = 1j * freq
    return (CTLE_GAIN * corner["gain"] / degeneration * (1 + s / zero) / (1 + s / (degeneration * zero))
            / (1 + s / (CTLE_POLE * corner["bandwidth"])))


def poles(freq, gain, corners, corner):
    value = gain * corner["gain"] * np.ones_like(freq, dtype=complex)
    for pole in corners:
        value = value / (1 + 1j * freq / (pole * corner["bandwidth"]))
    return value


def stored(values, freq):
    return {"freq_hz": freq.tolist(), "re": np.real(values).tolist(), "im": np.imag(values).tolist()}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def synthetic_blocks(channel, corner="tt"):
    """Synthetic block figures, made from stated pole-zero sketches and not from any simulation.

    They stand in for the block runs where no corner is simulated (the logic bench). The routes have the
    lane's loss at 6 GHz (short 5 dB, long 16 dB) and delay. At tt the data level at the summer output is
    about 100 to 130 mV where the first post-cursor turns from small and positive to negative (codes 58 and
    59 short, 53 and 54 long), and the lower codes of each mode are under-equalised. The DACs sit on their
    nominal formulae: threshold 267 mV (2c - 63)/63 with no zero code, trim 60 mV (63 - 2c)/63 (a higher
    trim code lowers the balance point, as on the data slicers), tap 1.86 mV a code. The CTLE's DC curve is a
    tanh that limits at 1 V, so it moves no data level by more than 0.5%, and the CTLE has no droop.
    """
    if channel not in ROUTES:
        raise ValueError(f"no synthetic route {channel!r}; known are {', '.join(ROUTES)}")
    if corner not in CORNERS:
        raise ValueError(f"no synthetic corner {corner!r}; known are {', '.join(CORNERS)}")
    settings = CORNERS[corner]
    freq = np.arange(0.0, FREQ_TOP + FREQ_STEP / 2, FREQ_STEP)
    positive = freq[1:]

    # the coupling capacitors block DC
    route = np.concatenate(([0.0], route_response(positive, channel)))
    codes = list(MODE_CODES[channel])
    ctle = {str(code): stored(ctle_stage(freq, code, settings) ** 2, freq) for code in codes}

    # the CTLE limits far above the data, so its curve is nearly linear
    pads = np.linspace(-2.0, 2.0, 401)
    ctle_dc = float(np.real(ctle_stage(0.0, codes[0], settings)) ** 2)
    ctle_out = CTLE_LIMIT * np.tanh(ctle_dc * pads / CTLE_LIMIT)

    sweep = np.linspace(-0.15, 0.15, 61)
    transfer = GAIN_STAGE_LIMIT * np.tanh(GAIN_STAGE * settings["gain"] * sweep / GAIN_STAGE_LIMIT)

    settle_time = np.arange(0.0, 150e-12 + 0.5e-12, 1e-12)
    rise = 1 - np.exp(-np.clip(settle_time - TAP_SWITCH, 0.0, None) / (TAP_TIME_CONSTANT / settings["bandwidth"]))
    trim = [TRIM_SPAN * (63 - 2 * code) / 63 for code in DAC_CODES]
    threshold = [THRESHOLD_SPAN * (2 * code - 63) / 63 + TRIM_SPAN * (63 - 2 * 32) / 63 for code in DAC_CODES]

    return {
        "corner": corner, "vdd": settings["vdd"], "temp": settings["temp"], "channel": channel,
        "synthetic": True,
        "codes": codes,
        "channel_response": stored(route, freq),
        "ctle": ctle,
        "ctle_sweep": {"sweep_in_v": pads.tolist(), "sweep_out_up_v": ctle_out.tolist(),
                       "sweep_out_down_v": ctle_out.tolist(), "code": codes[0]},
        "ctle_droop": {"depth": 0.0, "time_constant_s": DROOP_TIME, "code": codes[len(codes) // 2]},
        "gain_stage": {
            "response": stored(poles(freq, GAIN_STAGE, GAIN_STAGE_POLES, settings), freq),
            "sweep_in_v": sweep.tolist(),
            "sweep_out_up_v": transfer.tolist(),
            "sweep_out_down_v": transfer.tolist(),
        },
        "summer": {
            "response": stored(poles(freq, SUMMER_GAIN, SUMMER_POLES, settings), freq),
            "sweep_in_v": (4 * sweep).tolist(),
            "sweep_out_v": (4 * SUMMER_GAIN * sweep).tolist(),
            "tap_codes": TAP_CODES,
            "tap_v": [TAP_STEP * code for code in TAP_CODES],
            "tap_settle_time_s": settle_time.tolist(),
            "tap_settle_fraction": (rise / rise[-1]).tolist(),
        },
        "slicer": {
            "trim_codes": DAC_CODES,
            "trim_balance_v": trim,
            "threshold_codes": DAC_CODES,
            "threshold_balance_v": threshold,
            "sampling_delay_s": SAMPLING_DELAY,
            "aperture_s": APERTURE,
            "clock_to_q_input_v": [drive for drive, _ in CLOCK_TO_Q],
            "clock_to_q_s": [delay for _, delay in CLOCK_TO_Q],
        },
        "clock": {"buffer_delay_s": BUFFER_DELAY},
    }


# ----------------------------------------------------------------------------
# Ideal blocks
# ----------------------------------------------------------------------------

def ideal_blocks(level=0.1, delay=0.3e-9, echo=0.0, unit=1 / 12e9, codes=(50,), aperture=4e-12):
    """Block figures of a known answer: flat responses, a pure channel delay and, if echo is not zero, one
    post-cursor of echo times the level a unit later. No compression below 1 V, a tap that settles at once
    20 ps after its edge, and DACs through zero at mid-scale."""
    freq = np.arange(0.0, FREQ_TOP + 50e6, 100e6)
    turn = np.exp(-2j * np.pi * freq * delay) * (1 + echo * np.exp(-2j * np.pi * freq * unit))
    flat = np.ones_like(freq)
    sweep = np.linspace(-1.0, 1.0, 41)
    settle_time = np.arange(0.0, 100e-12 + 0.5e-12, 1e-12)
    return {
        "corner": "tt", "vdd": 0.7, "temp": 25, "channel": "ideal",
        "synthetic": True,
        "codes": list(codes),
        "channel_response": stored(0.5 * turn, freq),
        "ctle": {str(code): stored(level / (0.5 * SWING) * flat, freq) for code in codes},
        "ctle_sweep": {"sweep_in_v": sweep.tolist(), "sweep_out_up_v": (level / (0.5 * SWING) * sweep).tolist(),
                       "sweep_out_down_v": (level / (0.5 * SWING) * sweep).tolist(), "code": codes[0]},
        "ctle_droop": {"depth": 0.0, "time_constant_s": DROOP_TIME, "code": codes[0]},
        "gain_stage": {"response": stored(flat, freq), "sweep_in_v": sweep.tolist(),
                       "sweep_out_up_v": sweep.tolist(), "sweep_out_down_v": sweep.tolist()},
        "summer": {"response": stored(flat, freq), "sweep_in_v": sweep.tolist(), "sweep_out_v": sweep.tolist(),
                   "tap_codes": [0, 63], "tap_v": [0.0, 63 * 1e-3],
                   "tap_settle_time_s": settle_time.tolist(),
                   "tap_settle_fraction": (settle_time >= 20e-12).astype(float).tolist()},
        "slicer": {"trim_codes": [0, 32, 63], "trim_balance_v": [64e-3, 0.0, -62e-3],
                   "threshold_codes": [0, 63], "threshold_balance_v": [-126e-3, 126e-3],
                   "sampling_delay_s": 5e-12, "aperture_s": aperture,
                   "clock_to_q_input_v": [0.01, 0.1], "clock_to_q_s": [20e-12, 12e-12]},
        "clock": {"buffer_delay_s": 20e-12},
    }
