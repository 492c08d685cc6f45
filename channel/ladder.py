#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ladder.py    RLGC ladder models of the short and long channels
# ----------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------------
# Each leg of the pair is its odd-mode half, a 50 ohm line over ground.
# The ladder carries the loss and a few picoseconds of delay a section, so
# that no section cuts off below about 45 GHz. The rest of the delay is a
# lossless T line behind it. A ladder much shorter than that turns
# resistive below 1 GHz and its return loss falls under 8 dB.

Z0            = 50.0
NYQUIST       = 6e9
SKIN_ONSET    = 20e6
SKIN_CORNERS  = (0.12e9, 0.8e9, 4.5e9, 25e9)
LOSS_CORNERS  = (2e9, 15e9)
FIT_BAND      = (50e6, 25e9)
DIGITS        = 6


@dataclass(frozen=True)
class Route:
    name:      str
    loss_db:   float
    delay:     float
    sections:  int
    section:   float
    tan_delta: float
    about:     str


ROUTES = {
    "short": Route("channel_short",  5.0, 0.25e-9, 12, 6e-12, 0.015, "5 dB package-and-trace route"),
    "long":  Route("channel_long",  16.0, 1.00e-9, 18, 7e-12, 0.020, "16 dB board trace"),
}

# ----------------------------------------------------------------------------
# Fitted values
# ----------------------------------------------------------------------------
# Whole-ladder resistances of each leg: the DC resistance, the skin branches
# at SKIN_CORNERS and the dielectric branches at LOSS_CORNERS (ohm, 1/G at
# high frequency). `ladder.py --fit` refits them and prints this table.

FITTED = {
    "short": {"dc":  6.29379, "skin": (7.37499, 11.8483, 21.2601, 29.9148), "dielectric": (286.269, 40.4318)},
    "long":  {"dc": 16.4500,  "skin": (22.5045, 68.6253, 53.2421, 85.4205), "dielectric": (483.079, 11.1298)},
}


# ----------------------------------------------------------------------------
# Two-port algebra
# ----------------------------------------------------------------------------

def cascade(first, second):
    return np.einsum("...ij,...jk->...ik", first, second)


def series(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    matrix = np.zeros(impedance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1
    matrix[..., 0, 1] = impedance
    matrix[..., 1, 1] = 1
    return matrix


def shunt(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    matrix = np.zeros(admittance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1
    matrix[..., 1, 0] = admittance
    matrix[..., 1, 1] = 1
    return matrix


def lossless_line(frequency, delay, impedance=Z0):
    angle = 2 * np.pi * np.asarray(frequency, dtype=float) * delay
    matrix = np.zeros(angle.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = np.cos(angle)
    matrix[..., 0, 1] = 1j * impedance * np.sin(angle)
    matrix[..., 1, 0] = 1j * np.sin(angle) / impedance
    matrix[..., 1, 1] = np.cos(angle)
    return matrix


def transfer(matrix, termination=Z0):
    """S21 of a two-port between equal terminations."""
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    return 2 / (a + b / termination + c * termination + d)


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# ----------------------------------------------------------------------------
# Distributed target
# ----------------------------------------------------------------------------
# Conductor loss is Rdc + Rs*sqrt(f)*(1+j), with Rdc = Rs*sqrt(SKIN_ONSET).
# Dielectric loss is a constant loss tangent. Rs is solved so that the line
# meets its loss at Nyquist between 50 ohm terminations.

def target_line(route, frequency, skin):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    inductance = Z0 * route.delay
    capacitance = route.delay / Z0
    resistance = skin * math.sqrt(SKIN_ONSET) + skin * np.sqrt(omega / (2 * np.pi)) * (1 + 1j)
    impedance = resistance + 1j * omega * inductance
    admittance = omega * capacitance * route.tan_delta + 1j * omega * capacitance
    gamma = np.sqrt(impedance * admittance)
    characteristic = np.sqrt(impedance / admittance)
    matrix = np.zeros(omega.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = np.cosh(gamma)
    matrix[..., 0, 1] = characteristic * np.sinh(gamma)
    matrix[..., 1, 0] = np.sinh(gamma) / characteristic
    matrix[..., 1, 1] = np.cosh(gamma)
    return transfer(matrix)


def target_skin(route):
    def miss(skin):
        return loss_db(target_line(route, np.array([NYQUIST]), skin))[0] - route.loss_db
    return scipy.optimize.brentq(miss, 1e-9, 1e-2, xtol=1e-16)


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------
# A section is a series group (R, L and the skin branches, each a parallel
# R-L) and a shunt group (C and the dielectric branches, each a series R-C).
# The series groups at both ends are halves, so the ladder is symmetric.

@dataclass(frozen=True)
class Ladder:
    name:        str
    about:       str
    sections:    int
    resistance:  float
    inductance:  float
    capacitance: float
    skin:        tuple
    dielectric:  tuple
    delay:       float

    def series_impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        impedance = self.resistance + 1j * omega * self.inductance
        for resistance, inductance in self.skin:
            impedance = impedance + 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
        return impedance

    def shunt_admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        admittance = 1j * omega * self.capacitance
        for resistance, capacitance in self.dielectric:
            admittance = admittance + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
        return admittance

    def abcd(self, frequency, with_delay=True):
        frequency = np.asarray(frequency, dtype=float)
        half = series(self.series_impedance(frequency) / 2)
        section = cascade(shunt(self.shunt_admittance(frequency)), series(self.series_impedance(frequency)))
        matrix = cascade(half, np.linalg.matrix_power(section, self.sections - 1))
        matrix = cascade(matrix, cascade(shunt(self.shunt_admittance(frequency)), half))
        if with_delay:
            matrix = cascade(matrix, lossless_line(frequency, self.delay))
        return matrix

    def s21(self, frequency, with_delay=True):
        """Differential S21 between 100 ohm terminations, which is each leg's S21 between 50 ohm."""
        return transfer(self.abcd(frequency, with_delay))

    def total_delay(self):
        return self.delay + self.sections * math.sqrt(self.inductance * self.capacitance)


def build(key, fitted, digits=DIGITS):
    """A leg's ladder from whole-ladder resistances, rounded as the deck prints them."""
    route = ROUTES[key]
    count = route.sections

    def rounded(value):
        return float(f"{value:.{digits}g}")

    skin = tuple((rounded(total / count), rounded(total / count / (2 * np.pi * corner)))
                 for total, corner in zip(fitted["skin"], SKIN_CORNERS))
    dielectric = tuple((rounded(total * count), rounded(1 / (2 * np.pi * corner * total * count)))
                       for total, corner in zip(fitted["dielectric"], LOSS_CORNERS))
    return Ladder(name=route.name, about=route.about, sections=count, resistance=rounded(fitted["dc"] / count),
                  inductance=rounded(Z0 * route.section), capacitance=rounded(route.section / Z0), skin=skin,
                  dielectric=dielectric, delay=rounded(route.delay - count * route.section))


def ladder(key):
    return build(key, FITTED[key])


def ladders():
    return {key: ladder(key) for key in ROUTES}


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# Branch values are fitted to the target's loss in dB over FIT_BAND with the
# bulk delay left out. Nyquist is weighted heavily, so that the ladder meets
# its loss there to a few thousandths of a dB.

def fit(key):
    route = ROUTES[key]
    skin = target_skin(route)
    frequency = np.geomspace(*FIT_BAND, 160)
    target = loss_db(target_line(route, frequency, skin))

    # first guess, branch by branch
    def rising(corners):
        return np.array([(frequency / corner) ** 2 / (1 + (frequency / corner) ** 2) for corner in corners]).T

    skin_guess = scipy.optimize.nnls(rising(SKIN_CORNERS), skin * np.sqrt(frequency))[0]
    conductance = 2 * np.pi * frequency * route.delay / Z0 * route.tan_delta
    loss_guess = scipy.optimize.nnls(rising(LOSS_CORNERS), conductance)[0]
    start = np.log(np.concatenate([[skin * math.sqrt(SKIN_ONSET)], np.maximum(skin_guess, 1e-3),
                                   1 / np.maximum(loss_guess, 1e-6)]))
    count = len(SKIN_CORNERS)

    def unpack(values):
        values = np.exp(values)
        return {"dc": values[0], "skin": tuple(values[1:1 + count]), "dielectric": tuple(values[1 + count:])}

    def residual(values):
        candidate = build(key, unpack(values), digits=17)
        miss = loss_db(candidate.s21(frequency, with_delay=False)) - target
        nyquist = loss_db(candidate.s21(np.array([NYQUIST]), with_delay=False)) - route.loss_db
        return np.concatenate([miss, 30 * nyquist])

    # each branch stays within a factor of 3 of its first guess, so that none collapses to a short or an open
    spread = math.log(3)
    result = scipy.optimize.least_squares(residual, start, bounds=(start - spread, start + spread), xtol=1e-12,
                                          ftol=1e-12, max_nfev=2000)
    fitted = unpack(result.x)
    return {"dc": float(f"{fitted['dc']:.6g}"), "skin": tuple(float(f"{value:.6g}") for value in fitted["skin"]),
            "dielectric": tuple(float(f"{value:.6g}") for value in fitted["dielectric"])}


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.{DIGITS}g}"


def leg_lines(ladder_model, leg, start, end):
    lines = []
    count = ladder_model.sections
    nodes = [start] + [f"{leg}{index}" for index in range(1, count + 1)] + [f"{leg}t"]

    for index in range(count + 1):
        scale = 0.5 if index in (0, count) else 1.0
        chain = [nodes[index], f"{leg}{index}r", f"{leg}{index}l"]
        chain += [f"{leg}{index}s{branch}" for branch in range(1, len(ladder_model.skin))] + [nodes[index + 1]]
        lines.append(f"R{leg}{index} {chain[0]} {chain[1]} {number(ladder_model.resistance * scale)}")
        lines.append(f"L{leg}{index} {chain[1]} {chain[2]} {number(ladder_model.inductance * scale)}")
        for branch, (resistance, inductance) in enumerate(ladder_model.skin, start=1):
            lines.append(f"R{leg}{index}s{branch} {chain[branch + 1]} {chain[branch + 2]} {number(resistance * scale)}")
            lines.append(f"L{leg}{index}s{branch} {chain[branch + 1]} {chain[branch + 2]} {number(inductance * scale)}")
        if index == count:
            break

        node = nodes[index + 1]
        lines.append(f"C{leg}{index + 1} {node} 0 {number(ladder_model.capacitance)}")
        for branch, (resistance, capacitance) in enumerate(ladder_model.dielectric, start=1):
            lines.append(f"R{leg}{index + 1}d{branch} {node} {node}d{branch} {number(resistance)}")
            lines.append(f"C{leg}{index + 1}d{branch} {node}d{branch} 0 {number(capacitance)}")

    # rel=10 spaces the line's breakpoints out, which keeps long transients fast
    lines.append(f"T{leg} {leg}t 0 {end} 0 z0={number(Z0)} td={number(ladder_model.delay)} rel=10")
    return lines


def deck(ladder_model):
    name = ladder_model.name
    rule = "* " + "-" * 76
    rows = [("series", ladder_model.resistance, ladder_model.inductance, "H"),
            ("shunt", None, ladder_model.capacitance, "F")]
    rows += [(f"skin {index}, {corner / 1e9:g} GHz", resistance, inductance, "H")
             for index, ((resistance, inductance), corner) in enumerate(zip(ladder_model.skin, SKIN_CORNERS), 1)]
    rows += [(f"dielectric {index}, {corner / 1e9:g} GHz", resistance, capacitance, "F")
             for index, ((resistance, capacitance), corner) in
             enumerate(zip(ladder_model.dielectric, LOSS_CORNERS), 1)]
    table = [f"*   {'branch':<22} {'R (ohm)':<12} L or C"]
    for label, resistance, reactive, unit in rows:
        resistance = "" if resistance is None else number(resistance)
        table.append(f"*   {label:<22} {resistance:<12} {number(reactive) + ' ' + unit:<14}".rstrip())
    lines = [
        f"* {name}.sp generated by channel/ladder.py from its fitted table; regenerate it, never edit it",
        rule,
        f"* {name}.sp    {ladder_model.about}, RLGC ladder",
        rule,
        "*",
        f"* One section of each leg, of {ladder_model.sections}. Skin branches are parallel R-L in series,",
        "* dielectric branches are series R-C in shunt. The series groups at both",
        f"* ends are halves. A lossless T line of z0 {number(Z0)} ohm and td {number(ladder_model.delay)} s follows,",
        f"* for a total delay of {ladder_model.total_delay() * 1e12:.0f} ps.",
        "*",
    ] + table + [
        "*",
        f".subckt {name} inp inn outp outn",
        "",
        rule,
        "* Leg p",
        rule,
    ]
    lines += leg_lines(ladder_model, "p", "inp", "outp")
    lines += ["", rule, "* Leg n", rule]
    lines += leg_lines(ladder_model, "n", "inn", "outn")
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for model in ladders().values():
        path = folder / f"{model.name}.sp"
        path.write_text(deck(model))
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 20e9, 400)
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for key, model in ladders().items():
        axes.plot(frequency / 1e9, loss_db(model.s21(frequency)),
                  label=f"{model.name} ({loss_db(model.s21(np.array([NYQUIST])))[0]:.1f} dB at 6 GHz)")
    axes.axvline(NYQUIST / 1e9, color="gray", linestyle="--", linewidth=1)
    axes.text(NYQUIST / 1e9 + 0.2, 2.5, "Nyquist, 6 GHz", color="gray", fontsize=8)
    axes.set_xlim(0, 20)
    axes.set_ylim(bottom=0)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("RLGC ladder model (python3 channel/ladder.py --plot doc/channel_loss.png)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="RLGC ladders of the short and long channels")
    parser.add_argument("--fit", action="store_true", help="refit the ladders and print the fitted table")
    parser.add_argument("--plot", metavar="PNG", help="plot insertion loss from 0 to 20 GHz")
    parser.add_argument("--out", default=str(ROOT / "spice"), help="folder for the generated decks")
    arguments = parser.parse_args()

    if arguments.fit:
        for key in ROUTES:
            fitted = fit(key)
            skin = ", ".join(f"{value:.6g}" for value in fitted["skin"])
            dielectric = ", ".join(f"{value:.6g}" for value in fitted["dielectric"])
            print(f'    "{key}": {{"dc": {fitted["dc"]:.6g}, "skin": ({skin}), "dielectric": ({dielectric})}},')
        return
    if arguments.plot:
        plot(arguments.plot)
        return
    for path in write(arguments.out):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
