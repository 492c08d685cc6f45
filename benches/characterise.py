# ----------------------------------------------------------------------------
# characterise.py    block runs that give the model its figures
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure, spice, stimulus  # noqa: E402
from benches import xcc_sweep  # noqa: E402
from model.bitmodel import figures as blocks  # noqa: E402
from model.bitmodel.response import RECORD, STEP, convolve, impulse  # noqa: E402

ROOT = spice.ROOT
UPPER = {name: ROOT / "spice" / f"{name}.sp" for name in ("frontend", "dfe", "demux")}

PERIOD = 1 / 6e9
CLOCK_START = 50e-12
CLOCK_EDGE = 15e-12
DATA_EDGE = 20e-12
DRIVER_CM = stimulus.DRIVER_CM

# The droop run's tap gates are held through the drive of a latch output. From
# ideal sources their branch currents stopped the run at its first steps at ff
# (time step too small on vtn), as ideal code sources once stopped the lane.
TAP_DRIVE = 2.2e3

# operating-point common modes that the later decks drive their blocks at
COMMON_MODES = ("gain_in", "summer_out")

# small signal grid: 100 MHz steps from 10 MHz to just past 100 GHz
AC_POINTS = 1001
AC_START = 10e6
AC_STOP = 100.01e9

# gain stage sweep, differential at its input
SWEEP_SPAN = 0.150
SWEEP_STEP = 0.001

# CTLE sweep, open-circuit differential of the floating pad source, about half of it at the pads
CTLE_SWEEP_SPAN = 1.0
CTLE_SWEEP_STEP = 0.010

# CTLE droop run: an alternating preamble, then for each length a run of ones, a lone zero and a one, a run of
# zeros, a lone one and a zero. Transitions after the preamble are read at the second stage's output. The run
# starts from its operating point at zero differential, so two idle bits suffice ahead of the pattern. It
# holds no latch, so it takes the lane's 4 ps step limit. Time constants under 2 UI are not searched: there
# the state follows the last bit alone, and depth and time constant trade against each other with almost no
# change in the fit (at tt, 0.95 at 79 ps against 0.47 at 200 ps).
DROOP_IDLE_UI = 2
DROOP_LEAD = (1, 0) * 4
DROOP_RUNS = (16, 8, 4)
DROOP_TAIL_UI = 16
DROOP_MAX_STEP = 4e-12
DROOP_TIMES = np.geomspace(2 * stimulus.UNIT, 5e-9, 41)
DROOP_DEPTHS = np.arange(0.0, 0.951, 0.005)
DROOP_DELAYS = np.arange(0.0, 1.3e-9, 1e-12)

# DAC codes measured
TRIM_CODES = (0, 16, 32, 48, 63)
THRESHOLD_CODES = (0, 16, 32, 48, 63)
MID_CODE = 32
# CTLE codes that training searches in each channel mode (ctle5..3 = rs, ctle2..0 = cs)
MODE_CODES = {"short": range(56, 64), "long": range(48, 56)}

# Balance search, differential at the slicer input. Every copy starts at the middle of the whole range. Searches
# started near each copy's own balance, on the same grid of intervals, ended up to 1 mV away, because a slicer's
# balance depends on the levels of its earlier decisions.
BALANCE_RANGE = (-0.4, 0.4)
BALANCE_STEPS = 13

# step-time search, from the bench clock's mid-edge
STEP_RANGE = (-30e-12, 90e-12)
STEP_STEPS = 11
STEP_EDGE = 5e-12

# Each timing copy steps its input from one level to the other across the clock
# edge. A boxcar window of width w puts the flip of a step from +a to -b at
# w*b/(a + b) into the window, so the two unequal steps read the width.
TIMING_STEPS = {"small": (0.005, 0.005), "large": (0.050, 0.050), "early": (0.050, 0.005), "late": (0.005, 0.050)}

# tap run: odd slicer input, and odd cycles for each tap code, of which the first are skipped. The settling
# shape and clock-to-Q are taken at the last code, mid-scale.
TAP_ORDER = (0, 8, 16, 63, MID_CODE)
TAP_OVERDRIVE = 0.050
TAP_CYCLES = 4
TAP_SKIP = 2
SETTLED_WINDOW = 10e-12
SHAPE_STEP = 0.5e-12
CLOCK_TO_Q_OVERDRIVES = (0.005, 0.010, 0.020, 0.050, 0.100)

# Tap DAC mirror drains, read in the tap run. The summer's operating point at the end codes, with the tap
# steered each way, gives the MSB current on each path and the main pair's current: N3 is the main tail, and
# N35 and N36 steer bit 5 to the tap pair and to the dump pair.
MIRRORS = tuple(f"src{bit}" for bit in range(5, -1, -1))
END_CODES = (0, 63)
STEERS = {"one": (1, 0), "zero": (0, 1)}
SUMMER_DEVICES = {"main": "n3", "msb_tap": "n35", "msb_dump": "n36"}

# Transient runs take 2 ps steps at most. Against 1 ps steps at a tenth of the tolerance, the lane's 5 ps
# moved balance points by up to 1.5 mV and clock-to-Q by 2 ps, while 2 ps left every bisection step
# unchanged. At ff, tap runs with 5 ps steps also stopped with a time step too small on the reference line,
# with trapezoidal and with Gear integration alike. Every deck's first operating point without a full set of
# node guesses fails its direct Newton attempt after 100 iterations, so those decks skip it. Source stepping
# then took 65 to 81 iterations where gmin stepping took 170 to 190 (balance and timing runs), and 570 where
# it took 1,280 (front end), to the same operating point within 30 uV. Other benches keep STRAIGHT_TO_GMIN.
OPTIONS = stimulus.OPTIONS
MAX_STEP = 2e-12
STRAIGHT_TO_GMIN = ".options noopiter"
STRAIGHT_TO_SOURCES = ".options noopiter gminsteps=0"


class CharacteriseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def instances(text, cell):
    """Node lists of every instance of a cell in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0].lower() == "x" and words[-1] == cell:
            found.append(words[1:-1])
    return found


def one_instance(path, cell):
    found = instances(Path(path).read_text(), cell)
    if len(found) != 1:
        raise CharacteriseError(f"{path} holds {len(found)} instances of {cell}, not one")
    return found[0]


def load_resistor(cells, cell):
    """A cell's load resistor from vdd to outp, as its netlist writes it before rscale."""
    text = Path(cells).read_text()
    body = re.search(rf"(?ms)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise CharacteriseError(f"no {cell} subcircuit in {cells}")
    found = re.search(r"(?m)^R\S*\s+vdd\s+outp\s+\{\s*([0-9.]+[a-zA-Z]*)\s*\*\s*rscale\s*\}", body.group(0))
    if not found:
        raise CharacteriseError(f"the {cell} netlist has no load resistor from vdd to outp")
    return found.group(1)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(lines, name, folder, ends):
    """Write and run one deck. ends maps each printed end label to the length that analysis must reach."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    before = cpu_seconds()
    try:
        log = spice.run(path, folder, timeout=1800)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from error
    for label, stop in ends.items():
        check_end(log, label, stop)
    return log, cpu_seconds() - before


def operating_point(lines, name, folder):
    """Node voltages at a deck's operating point, by name, for the node guesses of its real runs.

    With every node guessed, each later operating point of the deck converges in a few Newton iterations instead
    of a few hundred.
    """
    netlist = [line for line in lines[:lines.index(".control")] if not line.startswith((".tran", ".save"))]
    dump = f"{name}_op.txt"
    _, cpu = simulate(netlist + [STRAIGHT_TO_SOURCES, ".control", "op", f"print all > {dump}", "quit", ".endc",
                                 ".end"],
                      f"{name}_op", folder, {})
    path = Path(folder) / dump
    if not path.exists():
        raise CharacteriseError(f"ngspice wrote no {dump}")
    return node_voltages(path.read_text(), dump), cpu


def node_voltages(text, source):
    """Node voltages by name from ngspice's print all of an operating point. Branch currents are left out."""
    voltages = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not found or "#" in found.group(1):
            continue
        try:
            value = float(found.group(2))
        except ValueError as error:
            raise CharacteriseError(f"{source}: unreadable voltage {line!r}") from error
        if not math.isfinite(value):
            raise CharacteriseError(f"{source}: {found.group(1)} is not a number")
        voltages[found.group(1)] = value
    if len(voltages) < 10:
        raise CharacteriseError(f"{source} holds {len(voltages)} node voltages")
    return voltages


def nodeset_lines(voltages):
    pairs = list(voltages.items())
    return [".nodeset " + " ".join(f"v({node})={value:.9e}" for node, value in pairs[start:start + 10])
            for start in range(0, len(pairs), 10)]


def node_guesses(text, source):
    """.nodeset lines from ngspice's print all of an operating point. Branch currents are left out."""
    return nodeset_lines(node_voltages(text, source))


def with_guesses(lines, guesses):
    """A deck whose own .nodeset lines give way to guesses."""
    control = lines.index(".control")
    return [line for line in lines[:control] if not line.startswith(".nodeset")] + guesses + lines[control:]


# The sweeps, the droop run and the tap run hold parts of the front-end deck under other instance names. Their
# first operating points start from that deck's voltages, renamed, and converge in a few Newton iterations where
# gmin stepping from nothing took 1,200 to 1,500. Each rule maps a name, or a prefix that ends in a dot, to its
# name in the other deck, or to None to leave it out. The first rule that matches counts, and a name that no rule
# matches is left out.
COMMON_NETS = ("gp", "gn", "ibe", "ibo", "iref")
DFE_NETS = ("ck0", "ck180", "cks0", "cks180", "ckr0", "ckr180", "de", "deb", "do", "dob", "derr", "derrb")
GAIN_STAGE_RULES = (("xfe.xgain.", "xgain."), ("xfe.xbias.", "xbias."), ("xfe.ibx", "ibx"), ("xfe.c2p", "gip"),
                    ("xfe.c2n", "gin"))
GUESS_RULES = {
    "ctle_sweep": (("xfe.", "xfe."), ("xdfe.", "xdfe."), ("xbuf.", "xbuf."), ("inp", "inp"), ("inn", "inn"),
                   *((net, net) for net in COMMON_NETS + DFE_NETS)),
    "gain_sweep": (*GAIN_STAGE_RULES, ("xdfe.", "xdfe."), ("xbuf.", "xbuf."),
                   *((net, net) for net in COMMON_NETS + DFE_NETS)),
    "ctle_droop": (("xfe.", "xfe."), ("xch.", "xch."), ("xdfe.xsume.", "xsume."), ("xdfe.xsumo.", "xsumo."),
                   *((f"xdfe.{net}", net) for net in ("sep", "sen", "sop", "son")),
                   *((net, net) for net in ("dp0", "dn0", "dp", "dn", "cp", "cn", "inp", "inn") + COMMON_NETS)),
    "tap": (*GAIN_STAGE_RULES, ("xdfe.xsumo.", None), ("xdfe.", ""), ("xbuf.", "xbuf."),
            *((net, net) for net in ("gp", "gn", "ibe", "iref") + DFE_NETS)),
}

# The bias cell's outputs that a deck leaves unloaded rest at vdd. A guess near the front end's value there
# failed Newton's method.
UNLOADED = {"ctle_sweep": (), "gain_sweep": ("ibc1", "ibc2"), "ctle_droop": (), "tap": ("ibc1", "ibc2", "ibo")}


def carried(voltages, rules, unloaded, vdd):
    """Node voltages renamed for another deck by rules, with the unloaded nodes at vdd."""
    found = {}
    for name, value in voltages.items():
        for old, new in rules:
            if name == old or (old.endswith(".") and name.startswith(old)):
                if new is not None:
                    found[new + name[len(old):] if old.endswith(".") else new] = value
                break
    if not found:
        raise CharacteriseError("no node of the front end's operating point carries to the deck")
    return found | {node: float(vdd) for node in unloaded}


def guessed(lines, voltages):
    """A deck that starts its operating point from guesses by Newton's method, its own .nodeset lines left out.

    Those set decided SR latches, which gmin stepping leaves balanced all the same, as it did in the front end's
    operating point. Guesses of decided latches beside the front end's balanced slicers failed Newton's method.
    """
    return with_guesses([line for line in lines if line != STRAIGHT_TO_GMIN], nodeset_lines(voltages))


def check_end(log, label, stop):
    """The last point an analysis reached, printed by the deck as label = value."""
    found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)", log)
    if not found:
        raise CharacteriseError(f"ngspice printed no {label}, so the length of the run is unknown")
    try:
        end = float(found[-1])
    except ValueError as error:
        raise CharacteriseError(f"unreadable {label} {found[-1]!r}") from error
    if not end >= 0.999 * stop:
        raise CharacteriseError(f"{label}: the analysis stopped at {end:.4g} of {stop:.4g}")


def printed(log, name):
    """A value that the deck printed as name = value."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise CharacteriseError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise CharacteriseError(f"unreadable {name} {found[-1]!r}") from error
    if not math.isfinite(value):
        raise CharacteriseError(f"{name} is not a number")
    return value


def table(path, names, complex_values=False):
    """Columns written by wrdata with one scale and a header of vector names."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise CharacteriseError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"unreadable {path.name}: {error}") from error
    width = 1 + (2 if complex_values else 1) * len(names)
    if data.shape[1] != width or data.shape[0] < 2:
        raise CharacteriseError(f"{path.name} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                                f"not {width} columns")
    if not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path.name} holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CharacteriseError(f"the scale of {path.name} does not increase")
    if complex_values:
        columns = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    else:
        columns = {name: data[:, 1 + index] for index, name in enumerate(names)}
    return data[:, 0], columns


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def bits_of(code):
    if not 0 <= int(code) < 64:
        raise CharacteriseError(f"code {code} is not six bits")
    return [int(code) >> bit & 1 for bit in range(5, -1, -1)]


def code_sources(prefix, code):
    """Static code bits prefix5 .. prefix0, at vdd or ground."""
    return [f"vc_{prefix}{bit} {prefix}{bit} 0 " + ("{vdd}" if level else "0")
            for bit, level in zip(range(5, -1, -1), bits_of(code))]


def code_nodes(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(5, -1, -1))


def preamble(title, header, cells, upper=(), reference=True):
    lines = [f"* {title}", f".include \"{header}\"", f".include \"{cells}\""]
    lines += [f".include \"{UPPER[name]}\"" for name in upper]
    lines += ["", "* supply", "vdd vdd 0 {vdd}"]
    if reference:
        lines += ["* reference with 1 Mohm and 1 pF on its line", "iref vdd iref 20u", "riref vdd iref 1meg",
                  "ciref iref 0 1p"]
    return lines + [""]


def bench_clocks(start, suffix="", odd=True):
    """Complementary bench clocks through 50 ohm with 15 ps edges. ck0 first rises at start.

    Without odd, ck180 rests low, for decks whose slicers all run on ck0.
    """
    high = PERIOD / 2 - CLOCK_EDGE
    odd_source = (f"pulse({{vdd}} 0 {start:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.6e} {PERIOD:.6e})" if odd else "0")
    return [f"vk0{suffix} k0{suffix} 0 pulse(0 {{vdd}} {start:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.6e} {PERIOD:.6e})",
            f"vk1{suffix} k1{suffix} 0 {odd_source}",
            f"rk0{suffix} k0{suffix} ck0{suffix} 50", f"rk1{suffix} k1{suffix} ck180{suffix} 50"]


def table_clocks(start, stop, suffix="", odd=True):
    """Bench clocks through 50 ohm as B-source tables up to stop, with the edges of bench_clocks(). ck0 first rises
    at start and ck180 half a period later. Both rest low before, so no slicer decides in the operating point.

    Without odd, ck180 rests low. A pulse source sets a breakpoint at each of its corners, after which ngspice
    restarts at a tenth of its last step, and those restarts held about a tenth of the time points of the balance
    and tap runs.
    """
    def train(first):
        points = [(0.0, 0.0)]
        rise = first
        while rise < stop:
            points += [(rise, 0.0), (rise + CLOCK_EDGE, 1.0), (rise + PERIOD / 2, 1.0),
                       (rise + PERIOD / 2 + CLOCK_EDGE, 0.0)]
            rise += PERIOD
        return points + [(rise, 0.0)]

    odd_source = (stimulus.table_text(f"bk1{suffix}", f"k1{suffix}", train(start + PERIOD / 2), factor="{vdd}")
                  if odd else f"vk1{suffix} k1{suffix} 0 0")
    return [stimulus.table_text(f"bk0{suffix}", f"k0{suffix}", train(start), factor="{vdd}"), odd_source,
            f"rk0{suffix} k0{suffix} ck0{suffix} 50", f"rk1{suffix} k1{suffix} ck180{suffix} 50"]


def saves(nodes):
    """.save lines for the nodes that a deck reads. Saving no others took 6 to 17% off the CPU of the droop,
    balance and small-signal runs, and less than 5% off the tap and timing runs, which save every node."""
    nodes = list(nodes)
    return [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


def quiet_clocks():
    """Both bench clocks held low through 50 ohm, so every slicer rests in reset."""
    return ["vk0 k0 0 0", "vk1 k1 0 0", "rk0 k0 ck0 50", "rk1 k1 ck180 50"]


def dac(name, prefix, code, outp, outn):
    return code_sources(prefix, code) + [f"{name} {code_nodes(prefix)} {outp} {outn} vdd 0 trim_dac"]


def data_slicer(name, inp, inn, clock, trim, q, qb):
    return f"{name} {inp} {inn} {clock} {trim[0]} {trim[1]} 0 0 {q} {qb} vdd 0 strongarm"


def error_slicer(name, inp, inn, clock, trim, threshold, q, qb):
    """The threshold DAC drives the pair crossed, so that a higher code raises the threshold."""
    return f"{name} {inp} {inn} {clock} {trim[0]} {trim[1]} {threshold[1]} {threshold[0]} {q} {qb} vdd 0 strongarm"


def nodesets(vdd, pairs):
    """Decided SR latches at the operating point, so that no latch starts balanced."""
    return [".nodeset " + " ".join(f"v({high})={vdd:.4f} v({low})=0" for high, low in pairs)]


def dfe_ports(gp, gn, clocks, outputs):
    codes = " ".join(code_nodes(prefix) for prefix in ("tap", "thr", "ofe", "ofo", "ofr"))
    return f"xdfe {gp} {gn} {clocks[0]} {clocks[1]} ibe ibo {codes} zero {' '.join(outputs)} vdd 0 dfe"


def lane_codes(tap=0):
    lines = code_sources("tap", tap) + code_sources("thr", MID_CODE)
    for prefix in ("ofe", "ofo", "ofr"):
        lines += code_sources(prefix, MID_CODE)
    return lines + ["vc_zero zero 0 0"]


def control_end(label, scale):
    return [f"let {label} = real({scale}[length({scale}) - 1])", f"print {label}"]


# ----------------------------------------------------------------------------
# Channel and front end, small signal
# ----------------------------------------------------------------------------

def frontend_deck(channel, codes, header, cells, vdd):
    """Driver, channel and front end at each CTLE code in turn, loaded by the DFE at tap code 0.

    The slicers rest in reset with both bench clocks low. The operating point prints the common modes that the
    later decks drive their blocks at.
    """
    gain = one_instance(UPPER["frontend"], "xcc_amp")
    summer = instances(UPPER["dfe"].read_text(), "dfe_summer")
    if not summer:
        raise CharacteriseError("spice/dfe.sp holds no dfe_summer")
    probes = {"driver": ("dp0", "dn0"), "pads": ("inp", "inn"), "gain_in": (f"xfe.{gain[0]}", f"xfe.{gain[1]}"),
              "gain_out": ("gp", "gn"), "summer_out": (f"xdfe.{summer[0][11]}", f"xdfe.{summer[0][12]}")}
    first = bits_of(codes[0])

    lines = preamble(f"characterise: channel_{channel} and front end, small signal", header, cells,
                     ("frontend", "dfe"))
    lines.append(f".include \"{ROOT / 'spice' / f'channel_{channel}.sp'}\"")
    lines.append("* CTLE code bits, ctle5..3 = rs2..0 and ctle2..0 = cs2..0")
    lines.append(".param " + " ".join(f"code{bit}={level}" for bit, level in zip(range(5, -1, -1), first)))
    lines += [f"vc_ctle{bit} ctle{bit} 0 {{code{bit}*vdd}}" for bit in range(5, -1, -1)]
    lines += lane_codes()
    lines += [
        "",
        "* driver: 50 ohm a side, 200 fF at its pads, 1 V differential open circuit",
        f"vdp dp0 0 dc {DRIVER_CM} ac 0.5",
        f"vdn dn0 0 dc {DRIVER_CM} ac -0.5",
        "rdp dp0 dp 50", "rdn dn0 dn 50", "cdp dp 0 200f", "cdn dn 0 200f",
        f"xch dp dn cp cn channel_{channel}",
        "ccp cp inp 100n", "ccn cn inn 100n",
        "",
        "* front end loaded by both summers and their slicers, held in reset",
        f"xfe inp inn iref {code_nodes('ctle')} gp gn ibe ibo vdd 0 frontend",
        *quiet_clocks(),
        "xbuf ck0 ck180 cks0 cks180 ckr0 ckr180 vdd 0 clk_buf",
        dfe_ports("gp", "gn", ("cks0", "cks180"), ("de", "deb", "do", "dob", "derr", "derrb")),
        *nodesets(vdd, (("de", "deb"), ("do", "dob"), ("derr", "derrb"))),
        *saves(node for pair in probes.values() for node in pair),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for name in COMMON_MODES:
        plus, minus = probes[name]
        lines += [f"let op_{name} = (v({plus}) + v({minus})) / 2", f"print op_{name}"]
    vectors = " ".join(f"v({plus})-v({minus})" for plus, minus in probes.values())
    for code in codes:
        lines += [f"alterparam code{bit}={level}" for bit, level in zip(range(5, -1, -1), bits_of(code))]
        lines += ["reset", f"ac lin {AC_POINTS} {AC_START:.6e} {AC_STOP:.6e}"]
        lines += control_end(f"ac_end_{code}", "frequency")
        lines.append(f"wrdata ac_{code}.txt {vectors}")
    lines += ["quit", ".endc", ".end"]
    return lines, list(probes)


def response(frequency, ratio):
    return {"freq_hz": [float(value) for value in frequency], "re": [float(value) for value in ratio.real],
            "im": [float(value) for value in ratio.imag]}


def frontend_figures(folder, codes, names):
    """Channel, CTLE per code, gain stage and summer responses, the last three from the middle code's run."""
    ctle = {}
    middle = codes[len(codes) // 2]
    for code in codes:
        frequency, columns = table(Path(folder) / f"ac_{code}.txt", names, complex_values=True)
        if frequency[-1] < 100e9 or np.max(np.diff(frequency)) > 100.5e6:
            raise CharacteriseError(f"ac_{code}.txt does not reach 100 GHz in steps of 100 MHz")
        for name, values in columns.items():
            if np.any(np.abs(values) == 0):
                raise CharacteriseError(f"ac_{code}.txt: {name} is zero at some frequency")
        ctle[str(code)] = response(frequency, columns["gain_in"] / columns["pads"])
        if code == middle:
            channel = response(frequency, columns["pads"] / columns["driver"])
            gain = response(frequency, columns["gain_out"] / columns["gain_in"])
            summer = response(frequency, columns["summer_out"] / columns["gain_out"])
    return channel, ctle, gain, summer


# ----------------------------------------------------------------------------
# Gain stage sweep
# ----------------------------------------------------------------------------

def sweep_deck(header, cells, vdd, input_cm, resistance):
    """xcc_amp driven at the CTLE's output common mode through a source of real impedance, summers as load.

    One DC sweep of s from 0 to 2 walks the input from -span up to +span and back, so every point starts from
    the one before it and a latched stage keeps its state.
    """
    triangle = f"{SWEEP_SPAN}*(1 - 2*abs(v(s) - 1))"
    step = SWEEP_STEP / (2 * SWEEP_SPAN)
    lines = preamble("characterise: gain stage DC sweep, up and down", header, cells, ("dfe",))
    lines += lane_codes()
    lines += [
        "* input at the CTLE's output common mode through the CTLE's load resistance, which carries no DC",
        "* current into the gates and so leaves the sweep alone",
        "vs s 0 0",
        f"bip sp 0 v = {input_cm:.6f} + 0.5*{triangle}",
        f"bin sn 0 v = {input_cm:.6f} - 0.5*{triangle}",
        f"rip sp gip {{{resistance}*rscale}}",
        f"rin sn gin {{{resistance}*rscale}}",
        "",
        "xbias iref ibc1 ibc2 ibx ibe ibo vdd 0 bias",
        "xgain gip gin gp gn ibx vdd 0 xcc_amp",
        *quiet_clocks(),
        "xbuf ck0 ck180 cks0 cks180 ckr0 ckr180 vdd 0 clk_buf",
        dfe_ports("gp", "gn", ("cks0", "cks180"), ("de", "deb", "do", "dob", "derr", "derrb")),
        *nodesets(vdd, (("de", "deb"), ("do", "dob"), ("derr", "derrb"))),
        STRAIGHT_TO_GMIN,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vs 0 {2 + step / 2:.9f} {step:.9e}",
        *control_end("dc_end", "v(s)"),
        "wrdata sweep.txt v(gip)-v(gin) v(gp)-v(gn) v(xdfe.sep)-v(xdfe.sen)",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def split_sweep(inputs, outputs):
    """The up and down passes of a triangle sweep, each on the same input points, in the up pass's order."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 5 or inputs.size % 2 == 0:
        raise CharacteriseError("a triangle sweep needs an odd number of points, at least five")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise CharacteriseError("the sweep holds values that are not numbers")
    apex = inputs.size // 2
    up_in, down_in = inputs[:apex + 1], inputs[apex:][::-1]
    if np.any(np.diff(up_in) <= 0):
        raise CharacteriseError("the sweep's first pass does not rise")
    if np.max(np.abs(up_in - down_in)) > 1e-6:
        raise CharacteriseError("the sweep's two passes do not meet the same inputs")
    return up_in, outputs[:apex + 1], outputs[apex:][::-1]


# ----------------------------------------------------------------------------
# CTLE sweep
# ----------------------------------------------------------------------------

def ctle_sweep_deck(header, cells, vdd, code):
    """Termination and both CTLE stages at one code, the pads swept from -span up to +span and back.

    The drive is a floating source with the bench driver's 50 ohm a side, so the pads take their common mode
    from rx_term's own centre tap. The real gain stage and both summers load the second stage, and the sweep
    reads the differential at the gain stage's input.
    """
    gain = one_instance(UPPER["frontend"], "xcc_amp")
    triangle = f"{CTLE_SWEEP_SPAN}*(1 - 2*abs(v(s) - 1))"
    step = CTLE_SWEEP_STEP / (2 * CTLE_SWEEP_SPAN)
    lines = preamble(f"characterise: CTLE DC sweep from the pads at code {code}, up and down", header, cells,
                     ("frontend", "dfe"))
    lines.append("* CTLE code bits, ctle5..3 = rs2..0 and ctle2..0 = cs2..0")
    lines += code_sources("ctle", code)
    lines += lane_codes()
    lines += [
        "",
        "* floating pad source, 50 ohm a side, with no path for common-mode current",
        "vs s 0 0",
        f"bpad dp dn v = {triangle}",
        "rdp dp inp 50", "rdn dn inn 50",
        "",
        "* front end loaded by both summers and their slicers, held in reset",
        f"xfe inp inn iref {code_nodes('ctle')} gp gn ibe ibo vdd 0 frontend",
        *quiet_clocks(),
        "xbuf ck0 ck180 cks0 cks180 ckr0 ckr180 vdd 0 clk_buf",
        dfe_ports("gp", "gn", ("cks0", "cks180"), ("de", "deb", "do", "dob", "derr", "derrb")),
        *nodesets(vdd, (("de", "deb"), ("do", "dob"), ("derr", "derrb"))),
        STRAIGHT_TO_GMIN,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vs 0 {2 + step / 2:.9f} {step:.9e}",
        *control_end("dc_end", "v(s)"),
        f"wrdata ctle_sweep.txt v(inp)-v(inn) v(xfe.{gain[0]})-v(xfe.{gain[1]})",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def ctle_sweep_figure(path, code):
    """Pad differential in and gain-stage input differential out, both passes on the up pass's inputs."""
    _, columns = table(path, ["input", "output"])
    sweep_in, sweep_up, sweep_down = split_sweep(columns["input"], columns["output"])
    return {"sweep_in_v": [float(value) for value in sweep_in], "sweep_out_up_v": [float(value) for value in sweep_up],
            "sweep_out_down_v": [float(value) for value in sweep_down], "code": int(code)}


def degeneration_code(codes):
    """The mode's first code, refused where the codes differ in their rs bits (ctle5..3), because one sweep
    then stands for all of them."""
    settings = sorted({code >> 3 for code in codes})
    if len(settings) != 1:
        raise CharacteriseError(f"CTLE codes {codes[0]} to {codes[-1]} span rs settings {settings}, "
                                "and the CTLE sweep holds for one")
    return codes[0]


# ----------------------------------------------------------------------------
# CTLE droop
# ----------------------------------------------------------------------------

def droop_levels():
    levels = list(DROOP_LEAD)
    for length in DROOP_RUNS:
        levels += [1] * length + [0, 1] + [0] * length + [1, 0]
    return [2.0 * level - 1.0 for level in levels]


def droop_deck(channel, code, header, cells):
    """Driver, channel and front end at one CTLE code, carrying the droop pattern. Both summers load the gain
    stage with their taps at code 0, and no slicer is placed, since the run reads the CTLE's output only."""
    gain = one_instance(UPPER["frontend"], "xcc_amp")
    levels = droop_levels()
    start = DROOP_IDLE_UI * stimulus.UNIT
    stop = start + (len(levels) + DROOP_TAIL_UI) * stimulus.UNIT

    # A B-source table carries its last slope on past its last point, so the last level is held to the end.
    driven = stimulus.pwl(levels, start) + [(stop, levels[-1])]
    lines = preamble(f"characterise: CTLE droop after runs at code {code}", header, cells, ("frontend",))
    lines.append(f".include \"{ROOT / 'spice' / f'channel_{channel}.sp'}\"")
    lines.append("* CTLE code bits, ctle5..3 = rs2..0 and ctle2..0 = cs2..0")
    lines += code_sources("ctle", code)
    lines += code_sources("tap", 0)
    lines += [
        "vc_zero zero 0 0",
        "",
        "* driver: 800 mVppd into 100 ohm, 20 ps edges, 200 fF pads",
        stimulus.table_text("bdp", "dp0", driven, stimulus.SWING, DRIVER_CM),
        stimulus.table_text("bdn", "dn0", driven, -stimulus.SWING, DRIVER_CM),
        "rdp dp0 dp 50", "rdn dn0 dn 50", "cdp dp 0 200f", "cdn dn 0 200f",
        f"xch dp dn cp cn channel_{channel}",
        "ccp cp inp 100n", "ccn cn inn 100n",
        "",
        "* front end, the gain stage loaded by both summers",
        f"xfe inp inn iref {code_nodes('ctle')} gp gn ibe ibo vdd 0 frontend",
        "vtp tapq 0 {vdd}", "vtn tapm 0 0",
        f"rtp tapq tapp {TAP_DRIVE:g}", f"rtn tapm tapn {TAP_DRIVE:g}",
        f"xsume gp gn tapp tapn {code_nodes('tap')} zero sep sen ibe vdd 0 dfe_summer",
        f"xsumo gp gn tapp tapn {code_nodes('tap')} zero sop son ibo vdd 0 dfe_summer",
        *[f"cw_{node} {node} 0 {{cwire*cscale}}" for node in ("sep", "sen", "sop", "son")],
        "",
        OPTIONS,
        STRAIGHT_TO_GMIN,
        *saves(("inp", "inn", f"xfe.{gain[0]}", f"xfe.{gain[1]}")),
        f".tran 1p {stop:.6e} 0 {DROOP_MAX_STEP:.1e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *control_end("tran_end", "time"),
        "linearize",
        f"wrdata droop.txt v(inp)-v(inn) v(xfe.{gain[0]})-v(xfe.{gain[1]})",
        "quit",
        ".endc",
        ".end",
    ]
    return lines, levels, start, stop


def transition_levels(t, wave, levels, start):
    """The centre of every bit that differs from the bit before it, after the preamble, the bit's sign, and the wave
    there times that sign. The centres are placed at the delay that gives the sent levels the largest sum of
    signed samples."""
    levels = np.asarray(levels, dtype=float)
    t = np.asarray(t, dtype=float)
    centres = start + stimulus.UNIT * (np.arange(levels.size) + 0.5)
    if centres[-1] + DROOP_DELAYS[-1] > t[-1]:
        raise CharacteriseError("the droop run ends before its last bit can reach the CTLE's output")
    sums = [float(np.dot(np.interp(centres + delay, t, wave), levels)) for delay in DROOP_DELAYS]
    times = centres + DROOP_DELAYS[int(np.argmax(sums))]
    chosen = np.flatnonzero(np.diff(levels) != 0) + 1
    chosen = chosen[chosen >= len(DROOP_LEAD)]
    return times[chosen], levels[chosen], levels[chosen] * np.interp(times[chosen], t, wave)


def fit_droop(step, static, limit, times, signs, measured):
    """Depth and time constant that bring the static CTLE output's transitions to the measured ones in ratio.

    static is the model's CTLE output before the droop, on a grid of step from zero. measured holds the
    transistors' output at times, already multiplied by signs. A constant ratio between the two is left to the
    static curve, so only the spread of log(measured / static) over the transitions is fitted.
    """
    static = np.asarray(static, dtype=float)
    grid = step * np.arange(static.size)
    ratio = np.asarray(measured, dtype=float) / (np.asarray(signs) * np.interp(times, grid, static))
    if ratio.size < 4:
        raise CharacteriseError(f"the droop run gives {ratio.size} transitions, too few to fit")
    if not np.all(ratio > 0):
        raise CharacteriseError("a transition of the droop run has the wrong sign at the CTLE's output")
    best = None
    for time_constant in DROOP_TIMES:
        opposed = np.interp(times, grid, blocks.ctle_opposition(static, limit, time_constant, step))
        residual = np.log(ratio)[None, :] - np.log(1 - DROOP_DEPTHS[:, None] * opposed[None, :])
        spread = np.std(residual, axis=1)
        index = int(np.argmin(spread))
        if best is None or spread[index] < best[0]:
            best = (float(spread[index]), float(DROOP_DEPTHS[index]), float(time_constant))
    return best[1], best[2]


def droop_figure(path, code, ctle, ctle_sweep, levels, start):
    """The droop's depth and time constant from the run's pads and CTLE output, against the model's own CTLE at
    that code: its small-signal response and static curve."""
    t, columns = table(path, ["pads", "ctle"])
    grid = np.arange(0.0, t[-1], STEP)
    pads = np.interp(grid, t, columns["pads"])
    curve = blocks.Response.from_dict(ctle, f"ctle.{code}")
    record = RECORD * max(1, math.ceil(grid[-1] / RECORD))
    linear = convolve(pads, impulse([curve], STEP, record))
    transfer = (np.asarray(ctle_sweep["sweep_out_up_v"]) + np.asarray(ctle_sweep["sweep_out_down_v"])) / 2
    static = blocks.static_curve(linear, np.asarray(ctle_sweep["sweep_in_v"]), transfer)
    times, signs, measured = transition_levels(t, columns["ctle"], levels, start)
    depth, time_constant = fit_droop(STEP, static, float(np.max(np.abs(transfer))), times, signs, measured)
    return {"depth": depth, "time_constant_s": time_constant, "code": int(code)}


# ----------------------------------------------------------------------------
# Slicer balance points
# ----------------------------------------------------------------------------

def edge_times(start, count):
    """Mid-edge times of the bench clock's rising edges."""
    return start + CLOCK_EDGE / 2 + PERIOD * np.arange(count)


def stepped_input(name, cm, resistance, levels, times):
    """Differential slicer input through the summer's load resistance, moved between clock edges by alter.

    The level rests at v(a0), ramps to v(a1) centred at v(tr) and to v(a2) centred at v(ts), times in ps. Each
    alter sets a0 to the level of the moment and puts both ramps ahead of it, so the input never jumps: at the
    fast corner an input that jumped at a pause stopped the next run with a time step too small.
    """
    def ramp(node):
        return f"min(max((time*1e12 - v({node}_{name}))/{STEP_EDGE * 1e12:g} + 0.5, 0), 1)"

    level = (f"(v(a0_{name}) + (v(a1_{name}) - v(a0_{name}))*{ramp('tr')}"
             f" + (v(a2_{name}) - v(a1_{name}))*{ramp('ts')})")
    lines = [f"va{index}_{name} a{index}_{name} 0 dc {value:.6f}" for index, value in enumerate(levels)]
    lines += [f"v{node}_{name} {node}_{name} 0 dc {value * 1e12:.6f}" for node, value in zip(("tr", "ts"), times)]
    return lines + [f"bip_{name} sp_{name} 0 v = {cm:.6f} + 0.5*{level}",
                    f"bin_{name} sn_{name} 0 v = {cm:.6f} - 0.5*{level}",
                    f"rip_{name} sp_{name} ip_{name} {{{resistance}*rscale}}",
                    f"rin_{name} sn_{name} in_{name} {{{resistance}*rscale}}",
                    f"cwp_{name} ip_{name} 0 {{cwire*cscale}}", f"cwn_{name} in_{name} 0 {{cwire*cscale}}"]


def move_input(name, levels, step_time=None):
    """Control lines that send a stepped input to new levels from the present level, continuously."""
    lines = [f"let now_{name} = time[length(time) - 1] * 1e12",
             f"let level_{name} = v(a2_{name})[length(time) - 1]",
             f"alter va0_{name} dc = $&level_{name}"]
    lines += [f"alter va{index}_{name} dc = {value}" for index, value in enumerate(levels, start=1)]
    lines += [f"let tr_{name} = now_{name} + {STEP_EDGE * 1e12:g}", f"alter vtr_{name} dc = $&tr_{name}"]
    if step_time is None:
        lines += [f"let ts_{name} = now_{name} + {2 * STEP_EDGE * 1e12:g}", f"alter vts_{name} dc = $&ts_{name}"]
    else:
        lines.append(f"alter vts_{name} dc = {step_time}")
    return lines


def balance_deck(header, cells, vdd, cm, resistance, start):
    """Data slicers at each trim code and error slicers at each threshold code, each on its own input.

    Each pair shares a clock buffer, as the even data and error slicers do. Every cycle each input moves to the
    middle of its interval, and the SR latch's state read in the reset phase halves it.
    """
    copies = [("d", code) for code in TRIM_CODES] + [("e", code) for code in THRESHOLD_CODES]
    names = [f"{kind}{code}" for kind, code in copies]
    middle = sum(BALANCE_RANGE) / 2
    edges = edge_times(start, BALANCE_STEPS)
    reads = edges + 0.7 * PERIOD
    stop = reads[-1] + 0.05 * PERIOD
    lines = preamble("characterise: slicer balance points by bisection", header, cells, reference=False)
    pairs = []
    for index in range(len(TRIM_CODES)):
        lines += table_clocks(start, stop, f"_{index}", odd=False)
        lines.append(f"xbuf{index} ck0_{index} ck180_{index} cks0_{index} cks180_{index} ckr0_{index} ckr180_{index} "
                     "vdd 0 clk_buf")
    for number, (kind, code) in enumerate(copies):
        clock = f"cks0_{number % len(TRIM_CODES)}"
        name = f"{kind}{code}"
        lines += ["", f"* {'data slicer, trim' if kind == 'd' else 'error slicer, threshold'} code {code}"]
        lines += stepped_input(name, cm, resistance, (middle, middle, middle), (0.0, 0.0))
        if kind == "d":
            lines += dac(f"xdac_{name}", f"t_{name}_", code, f"tp_{name}", f"tn_{name}")
            lines.append(data_slicer(f"xs_{name}", f"ip_{name}", f"in_{name}", clock, (f"tp_{name}", f"tn_{name}"),
                                     f"q_{name}", f"qb_{name}"))
        else:
            lines += dac(f"xdac_{name}", f"t_{name}_", MID_CODE, f"tp_{name}", f"tn_{name}")
            lines += dac(f"xthr_{name}", f"h_{name}_", code, f"hp_{name}", f"hn_{name}")
            lines.append(error_slicer(f"xs_{name}", f"ip_{name}", f"in_{name}", clock, (f"tp_{name}", f"tn_{name}"),
                                      (f"hp_{name}", f"hn_{name}"), f"q_{name}", f"qb_{name}"))
        pairs.append((f"q_{name}", f"qb_{name}"))
    lines += nodesets(vdd, pairs)

    read = [node for pair in pairs for node in pair] + [f"a2_{name}" for name in names]
    lines += ["", OPTIONS, STRAIGHT_TO_SOURCES, *saves(read), f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e}", ".control",
              "set wr_singlescale", "set wr_vecnames", f"stop when time > {reads[0]:.6e}", "run"]
    for step in range(BALANCE_STEPS):
        lines += stopped(step)
        if step == 0:
            lines += [f"let lo_{name} = {BALANCE_RANGE[0]}" for name in names]
            lines += [f"let hi_{name} = {BALANCE_RANGE[1]}" for name in names]
            lines += [f"let mid_{name} = {middle}" for name in names]
        for name in names:
            lines += [f"let d_{name} = v(q_{name})[length(time) - 1] - v(qb_{name})[length(time) - 1]",
                      f"echo \"bisect {name} {step} $&mid_{name} $&d_{name}\"",
                      f"if d_{name} > 0", f"let hi_{name} = mid_{name}", "else", f"let lo_{name} = mid_{name}", "end"]
            if step + 1 < BALANCE_STEPS:
                lines.append(f"let mid_{name} = (lo_{name} + hi_{name}) / 2")
                lines += move_input(name, (f"$&mid_{name}", f"$&mid_{name}"))
        lines.append("delete all")
        if step + 1 < BALANCE_STEPS:
            lines.append(f"stop when time > {reads[step + 1]:.6e}")
        lines.append("resume")
    lines += control_end("tran_end", "time")
    lines += ["quit", ".endc", ".end"]
    return lines, names, stop, reads


def stopped(step):
    return ["let now = time[length(time) - 1]", f"echo \"stopped {step} $&now\""]


def check_stops(log, reads, late=10e-12):
    """Every pause of a bisection run at its reading time. A run that ends early looks like a pause."""
    found = re.findall(r"(?m)^stopped (\S+) (\S+)\s*$", log)
    if len(found) != len(reads):
        raise CharacteriseError(f"the run paused {len(found)} times, not {len(reads)}")
    for step, ((number, time), read) in enumerate(zip(found, reads)):
        try:
            number, time = int(number), float(time)
        except ValueError as error:
            raise CharacteriseError(f"unreadable pause {number} {time}") from error
        if number != step or not read <= time <= read + late:
            raise CharacteriseError(f"pause {number} came at {time:.4g} s, not just after {read:.4g} s")


def bisection(log, name, low, high, steps, decide):
    """Replay the decisions a deck echoed for one copy: the final interval and the levels tried.

    decide(step, decision) is True where the flip lies below the level tried. The deck echoes six digits, so a
    level tried passes within a twentieth of the final interval.
    """
    found = re.findall(rf"(?m)^bisect {re.escape(name)} (\S+) (\S+) (\S+)\s*$", log)
    if len(found) != steps:
        raise CharacteriseError(f"{name}: the deck echoed {len(found)} of {steps} bisection steps")
    tolerance = 0.05 * (high - low) / 2 ** steps
    tried = []
    for step, (number, level, decision) in enumerate(found):
        try:
            number, level, decision = int(number), float(level), float(decision)
        except ValueError as error:
            raise CharacteriseError(f"{name}: unreadable bisection step {number} {level} {decision}") from error
        middle = (low + high) / 2
        if number != step or not abs(level - middle) <= tolerance:
            raise CharacteriseError(f"{name}: step {number} tried {level:.6g}, not the middle {middle:.6g}")
        if not math.isfinite(decision):
            raise CharacteriseError(f"{name}: the decision of step {step} is not a number")
        tried.append(middle)
        if decide(step, decision):
            high = middle
        else:
            low = middle
    return low, high, tried


def inside(name, low, high, limits):
    """The interval's middle, refused where the search ran into an end of its range."""
    margin = 1.5 * (high - low)
    if low < limits[0] + margin or high > limits[1] - margin:
        raise CharacteriseError(f"{name}: the flip lies at an end of the searched range {limits}")
    return (low + high) / 2


def decided(vdd):
    def rule(step, decision):
        if abs(decision) < 0.2 * vdd:
            raise CharacteriseError(f"the SR latch was undecided ({decision:.3g} V) at step {step}")
        return decision > 0
    return rule


# ----------------------------------------------------------------------------
# Slicer timing
# ----------------------------------------------------------------------------

def timing_deck(header, cells, vdd, cm, resistance, balance, start):
    """Data slicers at trim code 32 whose input steps across the clock edge, the step time found by bisection.

    Two copies share each clock buffer. The step alternates in sign from cycle to cycle, and the next before
    level is set in the reset phase, once the decision has been read.
    """
    names = list(TIMING_STEPS)
    edges = edge_times(start, STEP_STEPS)
    reads = edges + 115e-12
    stop = reads[-1] + 10e-12
    signs = [1 if step % 2 == 0 else -1 for step in range(STEP_STEPS)]
    middle = sum(STEP_RANGE) / 2

    lines = preamble("characterise: slicer sampling instant and aperture by bisection", header, cells,
                     reference=False)
    for index in range((len(names) + 1) // 2):
        lines += bench_clocks(start, f"_{index}", odd=False)
        lines.append(f"xbuf{index} ck0_{index} ck180_{index} cks0_{index} cks180_{index} ckr0_{index} ckr180_{index} "
                     "vdd 0 clk_buf")
    pairs = []
    for number, name in enumerate(names):
        before, after = TIMING_STEPS[name]
        first = balance + signs[0] * before
        lines += ["", f"* step from {before * 1e3:g} mV to {after * 1e3:g} mV across the clock edge"]
        lines += stepped_input(name, cm, resistance, (first, first, balance - signs[0] * after),
                               (0.0, edges[0] + middle))
        lines += dac(f"xdac_{name}", f"t_{name}_", MID_CODE, f"tp_{name}", f"tn_{name}")
        lines.append(data_slicer(f"xs_{name}", f"ip_{name}", f"in_{name}", f"cks0_{number // 2}",
                                 (f"tp_{name}", f"tn_{name}"), f"q_{name}", f"qb_{name}"))
        pairs.append((f"q_{name}", f"qb_{name}"))
    lines += nodesets(vdd, pairs)

    lines += ["", OPTIONS, STRAIGHT_TO_SOURCES, f".tran 0.5p {stop:.6e} 0 {MAX_STEP:.1e}", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"stop when time > {reads[0]:.6e}", "run"]
    for step in range(STEP_STEPS):
        lines += stopped(step)
        if step == 0:
            lines += [f"let lo_{name} = {STEP_RANGE[0] * 1e12:g}" for name in names]
            lines += [f"let hi_{name} = {STEP_RANGE[1] * 1e12:g}" for name in names]
            lines += [f"let mid_{name} = {middle * 1e12:g}" for name in names]
        for name in names:
            before, after = TIMING_STEPS[name]
            # an early step leaves the decision on the after level, whose sign is -sign
            lines += [f"let d_{name} = v(q_{name})[length(time) - 1] - v(qb_{name})[length(time) - 1]",
                      f"echo \"bisect {name} {step} $&mid_{name} $&d_{name}\"",
                      f"if d_{name} * {signs[step]} < 0", f"let lo_{name} = mid_{name}", "else",
                      f"let hi_{name} = mid_{name}", "end",
                      f"let mid_{name} = (lo_{name} + hi_{name}) / 2"]
            if step + 1 < STEP_STEPS:
                sign = signs[step + 1]
                lines.append(f"let at_{name} = {edges[step + 1] * 1e12:.6f} + mid_{name}")
                lines += move_input(name, (f"{balance + sign * before:.6f}", f"{balance - sign * after:.6f}"),
                                    f"$&at_{name}")
        lines.append("delete all")
        if step + 1 < STEP_STEPS:
            lines.append(f"stop when time > {reads[step + 1]:.6e}")
        lines.append("resume")
    lines += control_end("tran_end", "time")
    probes = " ".join(f"v(ip_{name})-v(in_{name})" for name in names)
    lines += [f"wrdata timing.txt v(cks0_0) v(cks0_1) {probes}", "quit", ".endc", ".end"]
    return lines, names, stop, reads, signs, edges


def early_rule(signs, vdd):
    def rule(step, decision):
        if abs(decision) < 0.2 * vdd:
            raise CharacteriseError(f"the SR latch was undecided ({decision:.3g} V) at step {step}")
        # the flip lies below the step time tried where the decision still follows the before level
        return decision * signs[step] > 0
    return rule


def input_lag(t, differential, step_time, before, after, window=20e-12):
    """Time from the source's mid-step to the slicer input's differential crossing of the step's middle."""
    middle = (before + after) / 2
    inside_window = (t > step_time - window) & (t < step_time + window)
    if np.count_nonzero(inside_window) < 2:
        raise CharacteriseError("too few points around the input step to find its crossing")
    found = measure.crossings(t[inside_window], differential[inside_window], middle, rising=after > before)
    if found.size == 0:
        raise CharacteriseError("the slicer input never crossed the middle of its step")
    return float(found[np.argmin(np.abs(found - step_time))] - step_time)


def aperture(early_flip, late_flip):
    """Boxcar width from the flips of a large-to-small and a small-to-large step."""
    fractions = [after / (before + after) for before, after in (TIMING_STEPS["early"], TIMING_STEPS["late"])]
    width = (late_flip - early_flip) / (fractions[1] - fractions[0])
    if not width > 0:
        raise CharacteriseError(f"the slicer's flips give an aperture of {width:.3g} s")
    return width


# ----------------------------------------------------------------------------
# First tap, clock-to-Q and clock buffer
# ----------------------------------------------------------------------------

def tap_levels(balance, count, overdrives=()):
    """Odd slicer input for each of its cycles: alternating sign, 50 mV, then the clock-to-Q overdrives."""
    magnitudes = [TAP_OVERDRIVE] * count + [value for value in overdrives for _ in range(2)]
    return [balance + (1 if index % 2 == 0 else -1) * magnitude for index, magnitude in enumerate(magnitudes)]


def tap_code_sources(codes, changes, vdd, edge=CLOCK_EDGE):
    """Tap code bits holding codes[k] from changes[k - 1] on, with real edges."""
    lines = []
    for position, bit in enumerate(range(5, -1, -1)):
        levels = [bits_of(code)[position] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for index, middle in enumerate(changes, start=1):
            points += [(middle - edge / 2, levels[index - 1]), (middle + edge / 2, levels[index])]
        lines.append(f"vc_tap{bit} tap{bit} 0 pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")")
    return lines


def pwl_levels(levels, first_change, edge=DATA_EDGE):
    """Held levels that change at first_change + k*PERIOD, with real edges."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        middle = first_change + (index - 1) * PERIOD
        points += [(middle - edge / 2, levels[index - 1]), (middle + edge / 2, levels[index])]
    return points


def latch_loads(demux, outputs):
    """Elements of the demultiplexer that touch the given SR outputs, with their other nets made local.

    These are the retiming flop and the complement load that every SR latch drives. Each local net gets its
    wire load.
    """
    body = re.search(r"(?ms)^\.subckt\s+demux\s+(.*?)$(.*?)^\.ends", re.sub(r"\n\+", " ", Path(demux).read_text()))
    if not body:
        raise CharacteriseError(f"no demux subcircuit in {demux}")
    ports = body.group(1).split()
    lines, local = [], set()
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0][0].lower() not in "xn":
            continue
        if words[0][0].lower() == "x":
            nodes, rest = words[1:-1], words[-1:]
        else:
            nodes, rest = words[1:5], words[5:]
        if not set(nodes) & set(outputs):
            continue
        renamed = []
        for node in nodes:
            if node == "vss":
                renamed.append("0")
            elif node in ports:
                renamed.append(node)
            else:
                renamed.append(f"dmx_{node}")
                local.add(f"dmx_{node}")
        lines.append(" ".join([f"{words[0]}_load"] + renamed + rest))
    if not lines:
        raise CharacteriseError(f"nothing in the demux takes {', '.join(outputs)}")
    return lines + [f"cw_{net} {net} 0 {{cwire*cscale}}" for net in sorted(local)]


def gain_stage_at_rest(modes, ctle_resistance):
    """The bias cell and the gain stage at zero differential, driven at the CTLE's output common mode."""
    return ["* gain stage at zero differential, driven at the CTLE's output common mode",
            f"vgp gpx 0 {modes['gain_in']:.6f}", f"vgn gnx 0 {modes['gain_in']:.6f}",
            f"rgp gpx gip {{{ctle_resistance}*rscale}}", f"rgn gnx gin {{{ctle_resistance}*rscale}}",
            "xbias iref ibc1 ibc2 ibx ibe ibo vdd 0 bias",
            "xgain gip gin gp gn ibx vdd 0 xcc_amp"]


def tap_deck(header, cells, vdd, modes, ctle_resistance, resistance, balance, start):
    """Odd data slicer fed alternating signs, its SR latch driving the even summer's tap; summer input at zero.

    The gain stage drives the even summer from the CTLE's output common mode. The odd slicer's input stands in
    for the odd summer's output, through the summer's load resistance, and changes a half period before each
    odd sampling edge. The tap code steps through TAP_ORDER, TAP_CYCLES odd cycles each, and the clock-to-Q
    overdrives follow at the last code. Each code changes 40 ps after an odd bench clock edge, past the
    slicer clock's crossing that ends the cycle read before it.
    """
    levels = tap_levels(balance, len(TAP_ORDER) * TAP_CYCLES, CLOCK_TO_Q_OVERDRIVES)
    odd_edges = edge_times(start, len(levels)) + PERIOD / 2
    stop = odd_edges[-1] + PERIOD * 0.95
    changes = odd_edges[TAP_CYCLES:len(TAP_ORDER) * TAP_CYCLES:TAP_CYCLES] + 40e-12
    points = pwl_levels(levels, odd_edges[0] + PERIOD / 2)
    cm = modes["summer_out"]
    plus = " ".join(f"{time:.6e} {cm + level / 2:.6f}" for time, level in points)
    minus = " ".join(f"{time:.6e} {cm - level / 2:.6f}" for time, level in points)
    lines = preamble("characterise: first tap over its codes, and clock-to-Q", header, cells)
    lines += tap_code_sources(TAP_ORDER, changes, vdd)
    lines += [
        "vc_zero zero 0 0",
        "",
        *gain_stage_at_rest(modes, ctle_resistance),
        "",
        "* even summer with its slicers, its tap from the odd data slicer",
        f"xsume gp gn do dob {code_nodes('tap')} zero sep sen ibe vdd 0 dfe_summer",
        *dac("xdace", "ofe", MID_CODE, "tep", "ten"),
        *dac("xdacr", "ofr", MID_CODE, "trp", "trn"),
        *dac("xdact", "thr", MID_CODE, "thp", "thn"),
        data_slicer("xsle", "sep", "sen", "cks0", ("tep", "ten"), "de", "deb"),
        error_slicer("xslr", "sep", "sen", "cks0", ("trp", "trn"), ("thp", "thn"), "derr", "derrb"),
        "",
        "* odd data slicer and the dummy, fed through the summer's load resistance",
        f"vop sox 0 pwl({plus})",
        f"von snx 0 pwl({minus})",
        f"rop sox sop {{{resistance}*rscale}}",
        f"ron snx son {{{resistance}*rscale}}",
        "cwop sop 0 {cwire*cscale}", "cwon son 0 {cwire*cscale}",
        *dac("xdaco", "ofo", MID_CODE, "top", "ton"),
        data_slicer("xslo", "sop", "son", "cks180", ("top", "ton"), "do", "dob"),
        data_slicer("xsld", "sop", "son", "cks180", ("0", "0"), "dd", "ddb"),
        "",
        "* slicer clock buffers, and the retiming loads of the odd SR latch",
        *table_clocks(start, stop),
        "xbuf ck0 ck180 cks0 cks180 ckr0 ckr180 vdd 0 clk_buf",
        *latch_loads(UPPER["demux"], ("do", "dob")),
        *nodesets(vdd, (("de", "deb"), ("dob", "do"), ("derr", "derrb"), ("dd", "ddb"))),
        "",
        OPTIONS,
        STRAIGHT_TO_GMIN,
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *control_end("tran_end", "time"),
        "wrdata tap.txt v(ck0) v(cks0) v(cks180) v(sep)-v(sen) v(do) v(sop)-v(son) "
        + " ".join(f"v(xsume.{node})" for node in MIRRORS),
        "quit",
        ".endc",
        ".end",
    ]
    return lines, levels, stop


TAP_NAMES = ["ck0", "cks0", "cks180", "summer", "do", "odd_in", *MIRRORS]


def summer_op_deck(header, cells, vdd, modes, ctle_resistance):
    """The even summer driven as in the tap run, its tap code and tap gates static, at each end code with the
    tap steered each way in turn."""
    lines = preamble("characterise: summer operating point at the end codes", header, cells)
    lines += code_sources("tap", END_CODES[0])
    lines += [
        "vc_zero zero 0 0",
        "vtp tapp 0 {vdd}", "vtn tapn 0 0",
        "",
        *gain_stage_at_rest(modes, ctle_resistance),
        f"xsume gp gn tapp tapn {code_nodes('tap')} zero sep sen ibe vdd 0 dfe_summer",
        "",
        OPTIONS,
        STRAIGHT_TO_GMIN,
        ".control",
    ]
    for code in END_CODES:
        for steer, (plus, minus) in STEERS.items():
            lines += [f"alter vc_tap{bit} dc = {level * vdd:.4f}"
                      for bit, level in zip(range(5, -1, -1), bits_of(code))]
            lines += [f"alter vtp dc = {plus * vdd:.4f}", f"alter vtn dc = {minus * vdd:.4f}", "op"]
            for name, device in SUMMER_DEVICES.items():
                label = f"op_{code}_{steer}_{name}"
                lines += [f"let {label} = @n.xsume.{device}[ids]", f"print {label}"]
    return lines + ["quit", ".endc", ".end"]


def summer_currents(log):
    """Main pair current at each end code, and bit 5's current on the tap path at full scale and on the dump
    path at code 0, each the mean of the two steers."""
    def mean(code, name):
        values = [printed(log, f"op_{code}_{steer}_{name}") for steer in STEERS]
        if not all(value > 0 for value in values):
            raise CharacteriseError(f"the summer's {name} current at code {code} is not positive")
        return float(np.mean(values))

    return {"main_pair_a": {str(code): mean(code, "main") for code in END_CODES},
            "msb_a": {"tap": mean(END_CODES[-1], "msb_tap"), "dump": mean(END_CODES[0], "msb_dump")}}


def odd_decisions(t, waves, vdd, edges):
    """The odd slicer's SR state a half period after each of its clock edges."""
    return measure.sample(t, waves["do"], edges + PERIOD / 2) > vdd / 2


def settled(t, summer, edges):
    """Summer differential at the end of each cycle, the mean over the last SETTLED_WINDOW before the next edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise CharacteriseError("settled values need two clock edges or more")
    return np.array([float(np.mean(measure.sample(t, summer, np.linspace(following - SETTLED_WINDOW, following, 41))))
                     for following in edges[1:]])


def tap_swing(values, states):
    """Half the difference of the settled summer output between the two tap states, positive where the tap
    subtracts (the summer output falls while the deciding slicer holds a one)."""
    values = np.asarray(values, dtype=float)
    states = np.asarray(states, dtype=bool)
    if values.shape != states.shape or np.all(states) or not np.any(states):
        raise CharacteriseError("the tap needs settled values in both states, one for each cycle")
    if not np.all(np.isfinite(values)):
        raise CharacteriseError("a settled summer value is not a number")
    return float((np.mean(values[~states]) - np.mean(values[states])) / 2)


def lowest_drains(t, drains, edges):
    """Lowest settled drain voltage of each mirror over the cycles that end at edges[1:], by node."""
    if not drains:
        raise CharacteriseError("no mirror drain to read")
    found = {}
    for node, wave in drains.items():
        if not np.all(np.isfinite(wave)):
            raise CharacteriseError(f"the drain voltage of {node} is not a number")
        found[node] = float(np.min(settled(t, wave, edges)))
    return found


def settle_shape(t, summer, edges, finals, span):
    """Mean normalised summer step after each clock edge: 0 at the edge, 1 at the settled value."""
    grid = np.arange(0, span + SHAPE_STEP / 2, SHAPE_STEP)
    shapes = []
    for edge, final in zip(edges, finals):
        initial = float(measure.sample(t, summer, [edge])[0])
        if abs(final - initial) < 1e-3:
            raise CharacteriseError(f"the summer output steps by only {abs(final - initial) * 1e3:.3g} mV "
                                    "at a tap change")
        shapes.append((measure.sample(t, summer, edge + grid) - initial) / (final - initial))
    if not shapes:
        raise CharacteriseError("no tap change to take the settling shape from")
    return grid, np.mean(shapes, axis=0)


def settle_time(grid, shape, fraction=0.95):
    """Time after which the normalised step stays within 1 - fraction of its settled value."""
    grid = np.asarray(grid, dtype=float)
    shape = np.asarray(shape, dtype=float)
    if grid.shape != shape.shape or grid.size < 2 or not np.all(np.isfinite(shape)):
        raise CharacteriseError("a settling shape needs equal, finite time and value vectors")
    outside = np.flatnonzero(np.abs(shape - 1) > 1 - fraction)
    if outside.size == 0:
        return float(grid[0])
    if outside[-1] == grid.size - 1:
        raise CharacteriseError("the tap never settles within the cycle")
    return float(grid[outside[-1] + 1])


def clock_to_q(t, q, edges, decisions, vdd):
    """Slicer clock edge to the SR output's vdd/2 crossing for each edge whose decision changed the output."""
    delays = []
    rising = measure.crossings(t, q, vdd / 2, rising=True)
    falling = measure.crossings(t, q, vdd / 2, rising=False)
    for edge, decision in zip(edges, decisions):
        crossings = rising if decision else falling
        later = crossings[(crossings > edge) & (crossings < edge + PERIOD / 2)]
        if later.size == 0:
            raise CharacteriseError(f"the SR output did not switch within half a period of the edge at {edge:.4g} s")
        delays.append(float(later[0] - edge))
    return delays


def worst_of_pairs(delays):
    """The later of each pair of clock-to-Q delays, one with the output rising and one falling."""
    if len(delays) % 2 or not delays:
        raise CharacteriseError(f"{len(delays)} clock-to-Q delays do not make pairs")
    return [max(delays[index], delays[index + 1]) for index in range(0, len(delays), 2)]


def buffer_delay(t, pin, slicer_clock, vdd, after):
    """Median delay from the bench clock pin's rising vdd/2 crossing to the slicer clock's next one."""
    pins = measure.crossings(t, pin, vdd / 2, rising=True)
    clocks = measure.crossings(t, slicer_clock, vdd / 2, rising=True)
    delays = [float(clocks[clocks > edge][0] - edge) for edge in pins[pins > after] if np.any(clocks > edge)]
    if not delays:
        raise CharacteriseError("no slicer clock edge follows a bench clock edge")
    return float(np.median(delays))


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def check_figures(figures):
    """Refuse a figure that is missing, not a finite number, of the wrong length or out of order."""
    def number(name, value):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CharacteriseError(f"{name} is not a finite number")

    def vector(name, values, length=None, increasing=False):
        if not isinstance(values, list) or not values:
            raise CharacteriseError(f"{name} is missing or empty")
        for value in values:
            number(name, value)
        if length is not None and len(values) != length:
            raise CharacteriseError(f"{name} holds {len(values)} values, not {length}")
        if increasing and any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise CharacteriseError(f"{name} does not increase")

    def curve(name, value):
        if not isinstance(value, dict):
            raise CharacteriseError(f"{name} is missing")
        vector(f"{name}.freq_hz", value.get("freq_hz"), increasing=True)
        count = len(value["freq_hz"])
        vector(f"{name}.re", value.get("re"), count)
        vector(f"{name}.im", value.get("im"), count)
        if value["freq_hz"][-1] < 100e9 or max(np.diff(value["freq_hz"])) > 100.5e6:
            raise CharacteriseError(f"{name} does not reach 100 GHz in steps of 100 MHz")

    try:
        for key in ("corner", "channel"):
            if not isinstance(figures[key], str):
                raise CharacteriseError(f"{key} is not a name")
        number("vdd", figures["vdd"])
        number("temp", figures["temp"])
        vector("codes", figures["codes"])
        curve("channel_response", figures["channel_response"])
        for code in figures["codes"]:
            curve(f"ctle.{code}", figures["ctle"].get(str(code)))
        ctle_sweep = figures["ctle_sweep"]
        vector("ctle_sweep.sweep_in_v", ctle_sweep["sweep_in_v"], increasing=True)
        for name in ("sweep_out_up_v", "sweep_out_down_v"):
            vector(f"ctle_sweep.{name}", ctle_sweep[name], len(ctle_sweep["sweep_in_v"]))
        if ctle_sweep["code"] not in figures["codes"]:
            raise CharacteriseError(f"ctle_sweep.code {ctle_sweep['code']!r} is not a characterised code")
        droop = figures["ctle_droop"]
        number("ctle_droop.depth", droop["depth"])
        number("ctle_droop.time_constant_s", droop["time_constant_s"])
        if not 0 <= droop["depth"] < 1 or droop["time_constant_s"] <= 0:
            raise CharacteriseError("ctle_droop needs a depth from 0 to 1 and a positive time constant")
        gain = figures["gain_stage"]
        curve("gain_stage.response", gain["response"])
        vector("gain_stage.sweep_in_v", gain["sweep_in_v"], increasing=True)
        for name in ("sweep_out_up_v", "sweep_out_down_v"):
            vector(f"gain_stage.{name}", gain[name], len(gain["sweep_in_v"]))
        number("gain_stage.hysteresis_v", gain["hysteresis_v"])
        summer = figures["summer"]
        curve("summer.response", summer["response"])
        vector("summer.sweep_in_v", summer["sweep_in_v"], increasing=True)
        vector("summer.sweep_out_v", summer["sweep_out_v"], len(summer["sweep_in_v"]))
        vector("summer.tap_codes", summer["tap_codes"], increasing=True)
        vector("summer.tap_v", summer["tap_v"], len(summer["tap_codes"]))
        vector("summer.tap_settle_time_s", summer["tap_settle_time_s"], increasing=True)
        vector("summer.tap_settle_fraction", summer["tap_settle_fraction"], len(summer["tap_settle_time_s"]))
        slicer = figures["slicer"]
        vector("slicer.trim_codes", slicer["trim_codes"], increasing=True)
        vector("slicer.trim_balance_v", slicer["trim_balance_v"], len(slicer["trim_codes"]))
        vector("slicer.threshold_codes", slicer["threshold_codes"], increasing=True)
        vector("slicer.threshold_balance_v", slicer["threshold_balance_v"], len(slicer["threshold_codes"]))
        for name in ("sampling_delay_s", "aperture_s"):
            number(f"slicer.{name}", slicer[name])
        vector("slicer.clock_to_q_input_v", slicer["clock_to_q_input_v"], increasing=True)
        vector("slicer.clock_to_q_s", slicer["clock_to_q_s"], len(slicer["clock_to_q_input_v"]))
        number("clock.buffer_delay_s", figures["clock"]["buffer_delay_s"])
    except (KeyError, TypeError, AttributeError) as error:
        raise CharacteriseError(f"block figure missing: {error}") from error
    return figures


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def frontend_run(channel, codes, folder, header, cells, vdd, cpu):
    """Common modes, responses and the node voltages of the operating point, which later decks start from."""
    lines, names = frontend_deck(channel, codes, header, cells, vdd)
    voltages, cpu["frontend_op"] = operating_point(lines, "frontend", folder)
    lines = with_guesses(lines, nodeset_lines(voltages))
    log, cpu["frontend_ac"] = simulate(lines, "frontend_ac", folder, {f"ac_end_{code}": AC_STOP for code in codes})
    modes = {name: printed(log, f"op_{name}") for name in COMMON_MODES}
    return modes, frontend_figures(folder, codes, names), voltages


def starting(lines, deck, voltages, vdd):
    return guessed(lines, carried(voltages, GUESS_RULES[deck], UNLOADED[deck], vdd))


def droop_run(channel, code, folder, header, cells, vdd, voltages, ctle, ctle_sweep, cpu):
    lines, levels, start, stop = droop_deck(channel, code, header, cells)
    lines = starting(lines, "ctle_droop", voltages, vdd)
    _, cpu["ctle_droop"] = simulate(lines, "ctle_droop", folder, {"tran_end": stop})
    return droop_figure(Path(folder) / "droop.txt", code, ctle[str(code)], ctle_sweep, levels, start)


def sweep_run(folder, header, cells, vdd, modes, voltages, cpu):
    """The gain stage's up and down sweeps, and the even summer's output against the gain stage's output on the
    up pass, which gives the summer's own compression."""
    lines = sweep_deck(header, cells, vdd, modes["gain_in"], load_resistor(cells, "ctle_stage"))
    lines = starting(lines, "gain_sweep", voltages, vdd)
    _, cpu["gain_sweep"] = simulate(lines, "gain_sweep", folder, {"dc_end": 2.0})
    _, columns = table(Path(folder) / "sweep.txt", ["input", "output", "summer"])
    sweep_in, sweep_up, sweep_down = split_sweep(columns["input"], columns["output"])
    hysteresis = xcc_sweep.hysteresis(sweep_in, sweep_up, sweep_in[::-1], sweep_down[::-1])
    summer_in, summer_out = summer_sweep(columns["output"], columns["summer"])
    return ({"sweep_in_v": [float(value) for value in sweep_in], "sweep_out_up_v": [float(value) for value in sweep_up],
             "sweep_out_down_v": [float(value) for value in sweep_down], "hysteresis_v": float(hysteresis)},
            {"sweep_in_v": [float(value) for value in summer_in], "sweep_out_v": [float(value) for value in summer_out]})


def summer_sweep(gain_out, summer_out):
    """The up pass of the triangle sweep as the summer's transfer, its input rising."""
    gain_out = np.asarray(gain_out, dtype=float)
    summer_out = np.asarray(summer_out, dtype=float)
    if gain_out.ndim != 1 or gain_out.shape != summer_out.shape or gain_out.size < 5 or gain_out.size % 2 == 0:
        raise CharacteriseError("a triangle sweep needs an odd number of points, at least five")
    middle = gain_out.size // 2 + 1
    rising, output = gain_out[:middle], summer_out[:middle]
    if not np.all(np.diff(rising) > 0):
        raise CharacteriseError("the gain stage's output does not rise through the up pass of its sweep")
    return rising, output


def ctle_sweep_run(folder, header, cells, vdd, code, voltages, cpu):
    lines = starting(ctle_sweep_deck(header, cells, vdd, code), "ctle_sweep", voltages, vdd)
    _, cpu["ctle_sweep"] = simulate(lines, "ctle_sweep", folder, {"dc_end": 2.0})
    return ctle_sweep_figure(Path(folder) / "ctle_sweep.txt", code)


def balance_run(folder, header, cells, vdd, modes, cpu):
    lines, names, stop, reads = balance_deck(header, cells, vdd, modes["summer_out"],
                                             load_resistor(cells, "dfe_summer"), CLOCK_START)
    log, cpu["slicer_balance"] = simulate(lines, "slicer_balance", folder, {"tran_end": stop})
    check_stops(log, reads)
    balances = {}
    for name in names:
        low, high, _ = bisection(log, name, *BALANCE_RANGE, BALANCE_STEPS, decided(vdd))
        balances[name] = inside(name, low, high, BALANCE_RANGE)
    return balances


def timing_run(folder, header, cells, vdd, modes, centre, cpu):
    """Flip time of each step after the slicer clock's vdd/2 crossing, at the slicer's input pins."""
    lines, names, stop, reads, signs, edges = timing_deck(header, cells, vdd, modes["summer_out"],
                                                          load_resistor(cells, "dfe_summer"), centre, CLOCK_START)
    log, cpu["slicer_timing"] = simulate(lines, "slicer_timing", folder, {"tran_end": stop})
    check_stops(log, reads)
    t, columns = table(Path(folder) / "timing.txt", ["cks0_0", "cks0_1"] + names)
    last = STEP_STEPS - 1
    flips = {}
    for number, name in enumerate(names):
        low, high, tried = bisection(log, name, STEP_RANGE[0] * 1e12, STEP_RANGE[1] * 1e12, STEP_STEPS,
                                     early_rule(signs, vdd))
        offset = inside(name, low * 1e-12, high * 1e-12, STEP_RANGE)
        crossings = measure.crossings(t, columns[f"cks0_{number // 2}"], vdd / 2, rising=True)
        if crossings.size != STEP_STEPS:
            raise CharacteriseError(f"the slicer clock of {name} rose {crossings.size} times, not {STEP_STEPS}")
        clock_delay = float(np.median(crossings - edges))
        before, after = TIMING_STEPS[name]
        lag = input_lag(t, columns[name], edges[last] + tried[last] * 1e-12, centre + signs[last] * before,
                        centre - signs[last] * after)
        flips[name] = offset + lag - clock_delay
    return flips


def latch_load_voltages(folder, header, cells, voltages, cpu):
    """Node voltages of the odd SR latch's retiming loads, held at the front end's latch and clock voltages.

    The front-end deck has no such loads, and the tap run's operating point failed Newton's method with their
    nodes unguessed, as they hold charge that only off devices reach.
    """
    held = ("do", "dob", "ckr0", "ckr180")
    missing = [node for node in held if node not in voltages]
    if missing:
        raise CharacteriseError(f"the front end's operating point holds no {', '.join(missing)}")
    lines = preamble("characterise: retiming loads of the odd SR latch, operating point", header, cells,
                     reference=False)
    lines += [f"vh_{node} {node} 0 {voltages[node]:.9e}" for node in held]
    lines += latch_loads(UPPER["demux"], ("do", "dob"))
    lines += [OPTIONS, STRAIGHT_TO_SOURCES, ".control", "op", "print all > latch_loads_op.txt", "quit", ".endc",
              ".end"]
    _, cpu["latch_loads_op"] = simulate(lines, "latch_loads_op", folder, {})
    path = Path(folder) / "latch_loads_op.txt"
    if not path.exists():
        raise CharacteriseError("ngspice wrote no latch_loads_op.txt")
    found = node_voltages(path.read_text(), path.name)
    return {node: value for node, value in found.items() if node not in held and node != "vdd"}


def tap_run(folder, header, cells, vdd, modes, voltages, centre, cpu):
    """Tap swing per code; settling shape from the last code, clock-to-Q after it; clock buffer delay."""
    lines, levels, stop = tap_deck(header, cells, vdd, modes, load_resistor(cells, "ctle_stage"),
                                   load_resistor(cells, "dfe_summer"), centre, CLOCK_START)
    loads = latch_load_voltages(folder, header, cells, voltages, cpu)
    lines = guessed(lines, carried(voltages, GUESS_RULES["tap"], UNLOADED["tap"], vdd) | loads)
    _, cpu["tap"] = simulate(lines, "tap", folder, {"tran_end": stop})
    t, waves = table(Path(folder) / "tap.txt", TAP_NAMES)
    odd_edges = measure.crossings(t, waves["cks180"], vdd / 2, rising=True)
    if odd_edges.size != len(levels):
        raise CharacteriseError(f"the odd slicer clock rose {odd_edges.size} times, not {len(levels)}")
    decisions = odd_decisions(t, waves, vdd, odd_edges)
    if not np.array_equal(decisions, np.array(levels) > centre):
        raise CharacteriseError("the odd slicer's decisions do not follow its input")

    found = {"tap_v": {}, "drains": {},
             "buffer": buffer_delay(t, waves["ck0"], waves["cks0"], vdd, CLOCK_START + PERIOD)}
    for segment, code in enumerate(TAP_ORDER):
        cycles = slice(segment * TAP_CYCLES + TAP_SKIP, (segment + 1) * TAP_CYCLES)
        finals = settled(t, waves["summer"], odd_edges[cycles.start:cycles.stop + 1])
        found["tap_v"][code] = tap_swing(finals, decisions[cycles])
        found["drains"][code] = lowest_drains(t, {node: waves[node] for node in MIRRORS},
                                              odd_edges[cycles.start:cycles.stop + 1])
        if code == TAP_ORDER[-1]:
            found["settle"] = settle_shape(t, waves["summer"], odd_edges[cycles], finals, PERIOD - SETTLED_WINDOW)
    tail = slice(len(TAP_ORDER) * TAP_CYCLES, len(levels))
    delays = clock_to_q(t, waves["do"], odd_edges[tail], decisions[tail], vdd)
    found["clock_to_q"] = worst_of_pairs(delays)
    return found


def summer_op_run(folder, header, cells, vdd, modes, cpu):
    lines = summer_op_deck(header, cells, vdd, modes, load_resistor(cells, "ctle_stage"))
    log, cpu["summer_op"] = simulate(lines, "summer_op", folder, {})
    return summer_currents(log)


def summer_notes(taps, currents):
    """Tap steps at the end codes, mirror drains of the tap run and currents of the operating point."""
    missing = [code for code in END_CODES if code not in taps["tap_v"] or code not in taps["drains"]]
    if missing:
        raise CharacteriseError(f"the tap run holds no code {missing[0]}")
    return {"tap_v": {str(code): taps["tap_v"][code] for code in END_CODES},
            "mirror_drain_v": {str(code): taps["drains"][code] for code in TAP_ORDER}, **currents}


def gain_stage_notes(voltages, modes, vdd):
    """The gain stage's input and output common modes at the operating point, and the output's window."""
    missing = [node for node in ("gp", "gn") if node not in voltages]
    if missing:
        raise CharacteriseError(f"the operating point holds no {', '.join(missing)}")
    output = (voltages["gp"] + voltages["gn"]) / 2
    low, high = xcc_sweep.output_cm_window(vdd)
    return {"input_cm_v": float(modes["gain_in"]), "output_cm_v": float(output),
            "window_v": [float(low), float(high)], "margin_v": float(min(output - low, high - output))}


def gain_stage_lines(notes):
    """Printed lines of the gain stage's common modes, for the benches that make block runs."""
    stage = notes.get("gain_stage")
    if stage is None:
        raise CharacteriseError("the block runs hold no gain stage common modes")
    low, high = stage["window_v"]
    return [f"gain_stage_cm_mv = in:{stage['input_cm_v'] * 1e3:.1f} out:{stage['output_cm_v'] * 1e3:.1f}",
            f"gain_stage_cm_window_mv = {low * 1e3:.1f} {high * 1e3:.1f}",
            f"gain_stage_cm_margin_mv = {stage['margin_v'] * 1e3:.1f}"]


def characterise(channel, codes, folder, header, cells, corner, vdd):
    """Block figures of one corner and channel mode, from ngspice runs made afresh in folder."""
    if channel not in ("short", "long"):
        raise CharacteriseError(f"no channel {channel!r}")
    codes = [int(code) for code in codes]
    if not codes:
        raise CharacteriseError("no CTLE codes to characterise")
    for code in codes:
        bits_of(code)
    sweep_code = degeneration_code(codes)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = Path(header).resolve(), Path(cells).resolve()
    cpu = {}
    try:
        modes, (channel_response, ctle, gain_response, summer_response), voltages = frontend_run(
            channel, codes, folder, header, cells, vdd, cpu)
        ctle_sweep = ctle_sweep_run(folder, header, cells, vdd, sweep_code, voltages, cpu)
        droop = droop_run(channel, codes[len(codes) // 2], folder, header, cells, vdd, voltages, ctle, ctle_sweep,
                          cpu)
        sweep, summer_curve = sweep_run(folder, header, cells, vdd, modes, voltages, cpu)
        balances = balance_run(folder, header, cells, vdd, modes, cpu)
        centre = balances[f"d{MID_CODE}"]
        flips = timing_run(folder, header, cells, vdd, modes, centre, cpu)
        taps = tap_run(folder, header, cells, vdd, modes, voltages, centre, cpu)
        currents = summer_op_run(folder, header, cells, vdd, modes, cpu)
        window = aperture(flips["early"], flips["late"])
    except (measure.MeasureError, xcc_sweep.SweepError, blocks.BlockError) as error:
        raise CharacteriseError(str(error)) from error

    grid, shape = taps["settle"]
    figures = {
        "corner": corner, "vdd": float(vdd), "temp": float(spice.corners()[corner]["temp"]), "channel": channel,
        "codes": codes,
        "channel_response": channel_response,
        "ctle": ctle,
        "ctle_sweep": ctle_sweep,
        "ctle_droop": droop,
        "gain_stage": {"response": gain_response, **sweep},
        "summer": {"response": summer_response, **summer_curve, "tap_codes": sorted(TAP_ORDER),
                   "tap_v": [taps["tap_v"][code] for code in sorted(TAP_ORDER)],
                   "tap_settle_time_s": [float(value) for value in grid],
                   "tap_settle_fraction": [float(value) for value in shape]},
        "slicer": {"trim_codes": list(TRIM_CODES), "trim_balance_v": [balances[f"d{code}"] for code in TRIM_CODES],
                   "threshold_codes": list(THRESHOLD_CODES),
                   "threshold_balance_v": [balances[f"e{code}"] for code in THRESHOLD_CODES],
                   "sampling_delay_s": float(flips["small"]), "aperture_s": float(window),
                   "clock_to_q_input_v": list(CLOCK_TO_Q_OVERDRIVES), "clock_to_q_s": taps["clock_to_q"]},
        "clock": {"buffer_delay_s": taps["buffer"]},
    }
    notes = {"cpu_s": cpu, "flip_s": flips, "summer": summer_notes(taps, currents),
             "gain_stage": gain_stage_notes(voltages, modes, vdd)}
    (folder / "runs.json").write_text(json.dumps(notes, indent=1) + "\n")
    return check_figures(figures)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def gain_at(curve, frequency):
    """Magnitude in dB at the grid point nearest frequency."""
    index = int(np.argmin(np.abs(np.asarray(curve["freq_hz"]) - frequency)))
    return 20 * math.log10(abs(complex(curve["re"][index], curve["im"][index])))


def pairs(keys, values, scale):
    return " ".join(f"{key}:{value * scale:.2f}" for key, value in zip(keys, values))


def summer_lines(notes):
    """The tap DAC's figures: mirror drains, end-code tap steps, MSB currents and the main pair's current."""
    try:
        summer = notes["summer"]
        drains = summer["mirror_drain_v"]
        lowest = {code: min(values.values()) for code, values in drains.items()}
        bits = {node: min(drains[str(code)][node] for code in END_CODES) for node in MIRRORS}
        lines = [f"summer_mirror_drain_min_mv = {min(lowest.values()) * 1e3:.1f}",
                 "summer_mirror_drain_code_mv = " + pairs(lowest, lowest.values(), 1e3),
                 "summer_mirror_drain_bit_mv = " + pairs([node[3:] for node in bits], bits.values(), 1e3),
                 "summer_tap_end_mv = " + pairs(summer["tap_v"], summer["tap_v"].values(), 1e3),
                 "summer_msb_ua = " + pairs(("tap", "dump"), (summer["msb_a"]["tap"], summer["msb_a"]["dump"]), 1e6),
                 "summer_main_pair_ua = " + pairs(summer["main_pair_a"], summer["main_pair_a"].values(), 1e6)]
        values = [value for values in drains.values() for value in values.values()]
        values += list(summer["tap_v"].values()) + list(summer["msb_a"].values())
        values += list(summer["main_pair_a"].values())
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise CharacteriseError(f"the summer's figures are missing or garbled: {error!r}") from error
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CharacteriseError("a figure of the summer is not a number")
    return lines


def summary(figures, notes):
    """The figures a designer reads first, one per line."""
    gain, summer, slicer = figures["gain_stage"], figures["summer"], figures["slicer"]
    flips = notes["flip_s"]
    lines = [f"corner = {figures['corner']}", f"channel = {figures['channel']}",
             "channel_db_10mhz_6ghz = " + pairs(("10M", "6G"), [gain_at(figures["channel_response"], frequency)
                                                                  for frequency in (10e6, 6e9)], 1)]
    for code, curve in figures["ctle"].items():
        low, high = gain_at(curve, 10e6), gain_at(curve, 6e9)
        lines.append(f"ctle_{code}_db_10mhz_6ghz_peaking = {low:.2f} {high:.2f} {high - low:.2f}")
    ctle_sweep = figures["ctle_sweep"]
    pads = np.asarray(ctle_sweep["sweep_in_v"])
    up, down = np.asarray(ctle_sweep["sweep_out_up_v"]), np.asarray(ctle_sweep["sweep_out_down_v"])
    lines += [f"ctle_sweep_code = {ctle_sweep['code']}",
              f"ctle_sweep_dc_gain = {np.interp(0.0, pads, np.gradient((up + down) / 2, pads)):.4f}",
              "ctle_sweep_out_mv = " + pairs([f"{value * 1e3:.0f}mV" for value in (pads[0], pads[-1])],
                                             ((up[0] + down[0]) / 2, (up[-1] + down[-1]) / 2), 1e3),
              f"ctle_sweep_hysteresis_mv = {np.max(np.abs(up - down)) * 1e3:.3f}",
              f"ctle_droop_code = {figures['ctle_droop']['code']}",
              f"ctle_droop_depth = {figures['ctle_droop']['depth']:.3f}",
              f"ctle_droop_time_ps = {figures['ctle_droop']['time_constant_s'] * 1e12:.0f}"]
    lines += [
        "gain_stage_db = " + pairs(("10M", "6G"), [gain_at(gain["response"], frequency) for frequency in (10e6, 6e9)], 1),
        f"gain_stage_compression_db = {xcc_sweep.compression_db(gain['sweep_in_v'], gain['sweep_out_up_v']):.3f}",
        f"gain_stage_hysteresis_mv = {gain['hysteresis_v'] * 1e3:.3f}",
        "summer_db = " + pairs(("10M", "6G"), [gain_at(summer["response"], frequency) for frequency in (10e6, 6e9)], 1),
        "tap_mv = " + pairs(summer["tap_codes"], summer["tap_v"], 1e3),
        f"tap_settle_95_ps = {settle_time(summer['tap_settle_time_s'], summer['tap_settle_fraction']) * 1e12:.1f}",
        "trim_balance_mv = " + pairs(slicer["trim_codes"], slicer["trim_balance_v"], 1e3),
        "threshold_balance_mv = " + pairs(slicer["threshold_codes"], slicer["threshold_balance_v"], 1e3),
        f"sampling_delay_ps = {slicer['sampling_delay_s'] * 1e12:.2f}",
        f"aperture_ps = {slicer['aperture_s'] * 1e12:.2f}",
        f"flip_spread_5_50mv_ps = {(flips['large'] - flips['small']) * 1e12:.2f}",
        "clock_to_q_ps = " + pairs([f"{value * 1e3:g}mV" for value in slicer["clock_to_q_input_v"]],
                                   slicer["clock_to_q_s"], 1e12),
        f"buffer_delay_ps = {figures['clock']['buffer_delay_s'] * 1e12:.2f}",
    ]
    lines += summer_lines(notes)
    lines += gain_stage_lines(notes)
    lines += [f"cpu_{name}_s = {value:.1f}" for name, value in notes["cpu_s"].items()]
    lines.append(f"cpu_s = {sum(notes['cpu_s'].values()):.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="block runs that give the model its figures")
    parser.add_argument("--channel", choices=("short", "long"), required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--codes", help="CTLE codes, first:last inclusive (default: the channel mode's range)")
    parser.add_argument("--folder", help="run folder (default: build/characterise/CHANNEL-CORNER)")
    parser.add_argument("--out", required=True, help="JSON file of the block figures")
    options = parser.parse_args()

    folder = Path(options.folder or ROOT / "build" / "characterise" / f"{options.channel}-{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if options.codes:
        first, last = (int(value) for value in options.codes.split(":"))
        codes = list(range(first, last + 1))
    else:
        codes = list(MODE_CODES[options.channel])
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[options.corner]["vdd"])
    try:
        header = spice.header_file(folder, options.corner)
        cells = spice.cells_file(folder)
        figures = characterise(options.channel, codes, folder, header, cells, options.corner, vdd)
    except (CharacteriseError, spice.SpiceError, measure.MeasureError, xcc_sweep.SweepError) as problem:
        print(f"block runs failed: {problem}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(json.dumps(figures) + "\n")
    print(summary(figures, json.loads((folder / "runs.json").read_text())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
