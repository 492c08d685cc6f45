# ----------------------------------------------------------------------------
# offset.py    slicer and front-end offset over fixed mismatch seeds
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import corner as bench  # noqa: E402
from model import lane, spice  # noqa: E402
from model.bitmodel.characterise import (MID_CODE, PERIOD, STRAIGHT_TO_GMIN, CharacteriseError,  # noqa: E402
                                         bisection, bits_of, check_end, check_stops, decided, edge_times,
                                         inside, move_input, node_guesses, stepped_input, stopped)

ROOT = spice.ROOT
UPPER = [ROOT / "spice" / name for name in ("frontend.sp", "dfe.sp", "clocking.sp", "demux.sp", "lane.sp")]

# Every device of the lane gets delvtrand = z * SIGMA_VT / sqrt(nfin), with z
# drawn by numpy's default_rng(seed) in the order in which the lane subcircuit
# lists its devices.
SEEDS = tuple(range(1, 17))
SIGMA_VT = 0.020

# The summers' input source stands in for the gain stage, whose outputs each
# hang from vdd through 300 + 140 ohm of load.
GAIN_STAGE_LOAD = "440"

TRIM_STEPS = 6
TOP_CODE = 63

LATCH_NETS = ("de", "deb", "do", "dob", "derr", "derrb")

# front-end devices named in the output, largest first
SHOWN = 8


class OffsetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def library(texts):
    """Subcircuits of SPICE texts by name: ports and body lines, continuations joined, comments dropped."""
    found = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", bench.plain_subcircuit(text))
        name = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if name is not None or len(words) < 2:
                    raise OffsetError(f"unreadable or nested subcircuit line: {line.strip()}")
                name = words[1]
                if name in found:
                    raise OffsetError(f"subcircuit {name} is defined twice")
                found[name] = {"ports": words[2:], "body": []}
            elif keyword == ".ends":
                if name is None:
                    raise OffsetError(".ends without a subcircuit")
                name = None
            elif name is not None:
                found[name]["body"].append(" ".join(words))
        if name is not None:
            raise OffsetError(f"subcircuit {name} has no .ends")
    return found


def instance_cell(words):
    """The cell of an x line, which these netlists write last and without parameters."""
    return words[-1]


def fins(line):
    found = re.search(r"(?i)\bnfin=(\d+)\b", line)
    if not found or int(found.group(1)) < 1:
        raise OffsetError(f"a device gives no fin count: {line}")
    return int(found.group(1))


def devices(cells, cell, path=""):
    """(path, nfin) of every transistor under a cell, in netlist order, depth first."""
    if cell not in cells:
        raise OffsetError(f"no subcircuit {cell}")
    found = []
    for line in cells[cell]["body"]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            found.append((f"{path}{words[0]}", fins(line)))
        elif kind == "m":
            raise OffsetError(f"{cell} holds a MOSFET {words[0]} that the OSDI model does not take")
        elif kind == "x":
            found += devices(cells, instance_cell(words), f"{path}{words[0]}.")
    return found


def draws(cells, seed, top="lane", sigma=SIGMA_VT):
    """delvtrand of every device under top for one seed, by hierarchical path."""
    listed = devices(cells, top)
    if not listed:
        raise OffsetError(f"{top} holds no transistor")
    normal = np.random.default_rng(seed).standard_normal(len(listed))
    return {path: float(value * sigma / math.sqrt(count)) for (path, count), value in zip(listed, normal)}


def copy_name(cell, tag):
    return f"{cell}__{re.sub(r'[^0-9A-Za-z]+', '_', tag).strip('_')}"


def mismatched(cells, cell, path, shifts, tag, written=None):
    """A copy of a cell and everything under it in which each device carries its own delvtrand.

    path is the cell's place in the lane (xdfe.), so each device finds its draw in shifts. Returns the copy's
    name and the subcircuit texts, each copy written once.
    """
    written = {} if written is None else written
    if cell not in cells:
        raise OffsetError(f"no subcircuit {cell}")
    name = copy_name(cell, f"{tag}_{path}")
    if name in written:
        return name, written
    body = []
    for line in cells[cell]["body"]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            key = f"{path}{words[0]}"
            if key not in shifts:
                raise OffsetError(f"no draw for device {key}")
            if re.search(r"(?i)\bdelvtrand\s*=", line):
                raise OffsetError(f"device {key} already sets delvtrand")
            body.append(f"{line} delvtrand={shifts[key]:.6e}")
        elif kind == "x":
            child, written = mismatched(cells, instance_cell(words), f"{path}{words[0]}.", shifts, tag, written)
            body.append(" ".join(words[:-1] + [child]))
        else:
            body.append(line)
    written[name] = "\n".join([f".subckt {name} {' '.join(cells[cell]['ports'])}", *body, f".ends {name}"])
    return name, written


# ----------------------------------------------------------------------------
# Trim search, as the training logic performs it
# ----------------------------------------------------------------------------
# The search starts at mid-scale and settles one bit a step from the top. A
# step that reads more than half ones clears the bit it tried, since a higher
# code gives more ones. After the sixth step the code not yet measured of the
# pair (final, final + 1) is counted once more for the result check.

def above_half(ones, decisions):
    """True where more than half of a step's decisions are ones."""
    if isinstance(ones, bool) or isinstance(decisions, bool):
        raise OffsetError("a count of decisions is a number, not a truth value")
    if int(ones) != ones or int(decisions) != decisions or decisions < 1 or not 0 <= ones <= decisions:
        raise OffsetError(f"{ones} ones in {decisions} decisions is no count")
    return 2 * int(ones) > int(decisions)


def neighbour(final, measured_above):
    """The code that the result check counts: the final code itself where the last step read above (it was not
    measured), else the code above it."""
    return final if measured_above or final == TOP_CODE else final + 1


def search_step(code, bit, ones, decisions):
    """The code kept after a step at bit, the code to count next, and whether the step read above."""
    if not 0 <= code <= TOP_CODE or not 0 <= bit < TRIM_STEPS or not code >> bit & 1:
        raise OffsetError(f"code {code} does not try bit {bit}")
    above = above_half(ones, decisions)
    kept = code & ~(1 << bit) if above else code
    if bit > 0:
        return kept, kept | 1 << (bit - 1), above
    return kept, neighbour(kept, above), above


def trim_check(final, expect_above, ones, decisions):
    """The logic's result check of one slicer.

    The neighbour must lie on the expected side of one half, judged within 1/16 of the count, and the final code at
    neither end of the DAC.
    """
    above_half(ones, decisions)
    slack = decisions / 16
    if expect_above:
        side = ones >= decisions / 2 - slack
    else:
        side = ones <= decisions / 2 + slack
    return bool(side and 0 < final < TOP_CODE)


def trim_search(count, names):
    """The six steps and the check for every slicer at once. count(codes) gives (ones, decisions) by name.

    Returns, by name, the final code, the codes and counts of every step, and whether the check passed.
    """
    codes = {name: MID_CODE for name in names}
    steps = {name: [] for name in names}
    finals, expected = {}, {}
    for bit in range(TRIM_STEPS - 1, -1, -1):
        counts = count(dict(codes))
        for name in names:
            ones, decisions = counts[name]
            kept, following, above = search_step(codes[name], bit, ones, decisions)
            steps[name].append((codes[name], ones, decisions))
            if bit == 0:
                finals[name], expected[name] = kept, not above
            codes[name] = following
    counts = count(dict(codes))
    result = {}
    for name in names:
        ones, decisions = counts[name]
        steps[name].append((codes[name], ones, decisions))
        result[name] = {"final": finals[name], "steps": steps[name],
                        "passed": trim_check(finals[name], expected[name], ones, decisions)}
    return result


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def decisions(t, difference, times, vdd):
    """SR latch states (1 where q is high) at the given times, refused where the latch is undecided."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(difference, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != difference.shape or t.size < 2 or not np.all(np.diff(t) > 0):
        raise OffsetError("a latch waveform needs increasing time and one value a point")
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(times))):
        raise OffsetError("a latch waveform holds values that are not numbers")
    if times.size == 0 or times[0] < t[0] or times[-1] > t[-1]:
        raise OffsetError("a reading time lies outside the run")
    levels = np.interp(times, t, difference)
    if np.any(np.abs(levels) < 0.2 * vdd):
        raise OffsetError(f"an SR latch was undecided at a reading ({np.min(np.abs(levels)):.3g} V)")
    return (levels > 0).astype(int)


def balance(log, name, limits, steps, vdd):
    """The balance point of one bisection that a deck echoed, as the middle of its last interval.

    A one (q high) means the input lay above the balance point. A balance at an end of the range is refused.
    """
    try:
        low, high, _ = bisection(log, name, limits[0], limits[1], steps, decided(vdd))
        return inside(name, low, high, limits)
    except CharacteriseError as error:
        raise OffsetError(str(error)) from error


def referred(balance_v, gain):
    """A balance point at the summer input, referred to the slicer input through the summer's gain."""
    if not (math.isfinite(balance_v) and math.isfinite(gain)):
        raise OffsetError("a balance or gain is not a number")
    if gain <= 0:
        raise OffsetError(f"the summer's gain is {gain:.3g}; a summer inverts nothing")
    return balance_v * gain


def worst_of(values):
    """The key and value of the largest magnitude."""
    values = dict(values)
    if not values:
        raise OffsetError("no values to take the worst of")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise OffsetError(f"{key}: {value!r} is not a number")
    key = max(values, key=lambda item: abs(values[item]))
    return key, values[key]


def band(levels, decided, hold):
    """Bounds of a slicer's hysteresis from a staircase down and back up, in the units of levels.

    The last decision at each level counts. On the way down the balance after ones lies between the last level
    read as one and the first read as zero, and on the way up the balance after zeros lies between the last level
    read as zero and the first read as one. Returns the least and the most that the way-up balance can lie above
    the way-down one; a bound that the staircase leaves open is None.
    """
    levels = [float(level) for level in levels]
    decided = [int(value) for value in decided]
    turn = int(np.argmin(levels))
    if (len(decided) != hold * len(levels) or not set(decided) <= {0, 1} or turn in (0, len(levels) - 1)
            or np.any(np.diff(levels[:turn + 1]) >= 0) or np.any(np.diff(levels[turn:]) <= 0)):
        raise OffsetError("a staircase needs levels down to one turn and up again, and hold decisions at each")
    last = [decided[(index + 1) * hold - 1] for index in range(len(levels))]
    down = next((index for index in range(1, turn + 1) if last[index] == 0), None)
    if last[0] == 0 or down is None:
        return None, None
    below, above = levels[down], levels[down - 1]
    up = next((index for index in range(turn + 1, len(levels)) if last[index] == 1), None)
    if up is None:
        return max(0.0, levels[-1] - above), None
    return max(0.0, levels[up - 1] - above), levels[up] - below


def rms(values):
    """Root mean square about zero, the sigma of offsets drawn about zero."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("an rms needs two numbers or more")
    return float(np.sqrt(np.mean(values ** 2)))


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
# Every copy's own nets and instances end in _cN, so the operating point of a
# one-copy deck (copy c0) gives node guesses for every copy of a larger one.

def tail(number):
    return f"_c{number}"


def voltages(text, source):
    """Node voltages from lines of name = value, branch currents left out."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and "#" not in match.group(1):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise OffsetError(f"{source}: unreadable voltage {line.strip()!r}") from error
    return found


def replicated(text, count, source):
    """Node voltages of copies c0 .. c(count - 1) from those of a one-copy deck."""
    pairs = voltages(text, source)
    own = re.compile(r"_c0(?=\.|$)")
    if not any(own.search(name) for name in pairs):
        raise OffsetError(f"{source} holds no node of copy c0")
    copies = {}
    for number in range(count):
        for name, value in pairs.items():
            copies[own.sub(tail(number), name)] = value
    return copies


def guess_lines(found, source):
    return node_guesses("\n".join(f"{name} = {value:.9e}" for name, value in found.items()), source)


def replicated_guesses(text, count, source):
    """.nodeset lines for copies c0 .. c(count - 1) from ngspice's print all of a one-copy deck."""
    return guess_lines(replicated(text, count, source), source)


def code_resistors(prefix, code, ending):
    """Static code bits as the logic's flops drive them, each through CODE_DRIVE to a rail."""
    return [f"rc_{prefix}{bit}{ending} {prefix}{bit}{ending} {'vdd' if level else '0'} {lane.CODE_DRIVE:g}"
            for bit, level in zip(range(5, -1, -1), bits_of(code))]


def code_ports(prefix, ending):
    return " ".join(f"{prefix}{bit}{ending}" for bit in range(5, -1, -1))


def dfe_ports(ending):
    codes = " ".join(code_ports(prefix, ending) for prefix in ("tap", "thr", "ofe", "ofo", "ofr"))
    outputs = " ".join(f"{net}{ending}" for net in LATCH_NETS)
    return codes, outputs


def clock_copy(cells, ending, shifts, tag, written):
    """The slicers' clock buffer of one copy, fed from the shared bench clocks through 50 ohm."""
    buffer, written = mismatched(cells, "clk_buf", "xclk.xbuf.", shifts, tag, written)
    return [f"rk0{ending} k0 ck0{ending} 50", f"rk1{ending} k1 ck180{ending} 50",
            f"xbuf{ending} ck0{ending} ck180{ending} cks0{ending} cks180{ending} ckr0{ending} ckr180{ending} "
            f"vdd 0 {buffer}"], written


def reference(ending):
    return [f"iref{ending} vdd iref{ending} 20u", f"riref{ending} vdd iref{ending} 1meg",
            f"ciref{ending} iref{ending} 0 1p"]


def run_deck(lines, name, folder):
    """Write and run one deck, refusing any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    try:
        return spice.run(path, folder, timeout=1800)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error


def printed_value(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise OffsetError(f"ngspice printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise OffsetError(f"unreadable {name} {found[0]!r}") from error
    if not math.isfinite(value):
        raise OffsetError(f"{name} is not a number")
    return value


def first_guesses(lines, name, folder, count):
    """Operating point of a one-copy deck by gmin stepping, as node guesses for count copies."""
    control = lines.index(".control")
    dump = f"{name}.txt"
    run_deck(lines[:control] + [STRAIGHT_TO_GMIN, ".control", "op", f"print all > {dump}", "quit", ".endc", ".end"],
             name, folder)
    path = Path(folder) / dump
    if not path.exists():
        raise OffsetError(f"ngspice wrote no {dump}")
    return replicated_guesses(path.read_text(), count, dump)


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------
# Termination to gain stage at zero differential through the host's coupling
# capacitors, one copy a seed, at one CTLE code of each mode. Only the rs bits
# (ctle5..3) move the DC operating point, and each mode's range has one rs
# setting, so the mode's first code stands for all of it.

FRONTEND_CODES = {"long": bench.MODE_CODES["long"][0], "short": bench.MODE_CODES["short"][0]}
CTLE_NODES = " ".join(f"ctle{bit}" for bit in range(5, -1, -1))


def frontend_copy(cells, number, shifts, tag, written, load=True):
    """One front end with its driver and reference; with load, both summers as well.

    The summers' tap inputs stand where the SR latches would hold them, at the rails through the flops' drive, and
    the tap code is 0.
    """
    ending = tail(number)
    frontend, written = mismatched(cells, "frontend", "xfe.", shifts, tag, written)
    lines = [f"* {tag}",
             f"vdp{ending} dp0{ending} 0 {lane.DRIVER_CM}", f"vdn{ending} dn0{ending} 0 {lane.DRIVER_CM}",
             f"rdp{ending} dp0{ending} dp{ending} 50", f"rdn{ending} dn0{ending} dn{ending} 50",
             f"cdp{ending} dp{ending} 0 200f", f"cdn{ending} dn{ending} 0 200f",
             f"ccp{ending} dp{ending} inp{ending} 100n", f"ccn{ending} dn{ending} inn{ending} 100n",
             *reference(ending),
             f"xfe{ending} inp{ending} inn{ending} iref{ending} {CTLE_NODES} gp{ending} gn{ending} ibe{ending} "
             f"ibo{ending} vdd 0 {frontend}"]
    if load:
        for name, outputs in (("xsume", ("sep", "sen")), ("xsumo", ("sop", "son"))):
            summer, written = mismatched(cells, "dfe_summer", f"xdfe.{name}.", shifts, tag, written)
            bias = "ibe" if name == "xsume" else "ibo"
            lines += [f"rtp_{name}{ending} tp_{name}{ending} vdd {lane.CODE_DRIVE:g}",
                      f"rtn_{name}{ending} tn_{name}{ending} 0 {lane.CODE_DRIVE:g}",
                      f"x{name}{ending} gp{ending} gn{ending} tp_{name}{ending} tn_{name}{ending} "
                      f"{code_ports('tap', ending)} zero{ending} {outputs[0]}{ending} {outputs[1]}{ending} "
                      f"{bias}{ending} vdd 0 {summer}"]
        lines += code_resistors("tap", 0, ending) + [f"rzero{ending} zero{ending} 0 {lane.CODE_DRIVE:g}"]
    return lines, written


def frontend_deck(title, header, copies, subcircuits, count, code, vdd):
    """Copies at one CTLE code; prints off_cN and cm_cN in volts."""
    lines = [f"* {title}", f".include \"{header}\"", f".include \"{subcircuits}\"", "", "vdd vdd 0 {vdd}"]
    lines += [f"vc_ctle{bit} ctle{bit} 0 {level * vdd:.4f}" for bit, level in zip(range(5, -1, -1), bits_of(code))]
    lines += ["", *copies, "", lane.OPTIONS, ".control", "op"]
    for number in range(count):
        ending = tail(number)
        lines += [f"let off{ending} = v(gp{ending}) - v(gn{ending})",
                  f"let cm{ending} = (v(gp{ending}) + v(gn{ending})) / 2", f"print off{ending} cm{ending}"]
    return lines + ["quit", ".endc", ".end"]


def instance_name(path, ending):
    """ngspice's name of a device of a front-end copy, from its path in the lane (xfe.xctle2.N4)."""
    for prefix, instance in (("xfe.", "xfe"), ("xdfe.xsume.", "xxsume"), ("xdfe.xsumo.", "xxsumo")):
        if path.startswith(prefix) and len(path) > len(prefix):
            return f"n.{instance}{ending}.{path[len(prefix):]}".lower()
    raise OffsetError(f"{path} is in no front-end copy")


def altered_runs(name, title, cells, cases, header, folder, vdd, load):
    """Offset and common mode at the summer input of one nominal front-end copy, and with each case's draws.

    cases is a list of {device path: delvtrand}, and a device that a case leaves out is at zero. Each mode runs
    as one deck, with an operating point for the nominal copy and one after each case's delvtrand values are
    altered. Returns, by mode, the nominal (offset, common mode) in volts and a list of the same for the cases.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [path for path, _ in devices(cells, "lane") if path.startswith(("xfe.", "xdfe.xsume.", "xdfe.xsumo."))]
    copy, written = frontend_copy(cells, 0, {path: 0.0 for path in paths}, "nominal", {}, load=load)
    subcircuits = folder / f"{name}_nominal.spice"
    subcircuits.write_text("\n\n".join(written.values()) + "\n")
    steps, present = [], {}
    for number, case in enumerate(cases):
        for path in sorted(set(present) | set(case)):
            value = case.get(path, 0.0)
            if value != present.get(path, 0.0):
                steps.append(f"alter {instance_name(path, tail(0))} delvtrand = {value:.6e}")
        present = {path: value for path, value in case.items() if value != 0.0}
        steps += ["op", f"let off_k{number} = v(gp_c0) - v(gn_c0)", f"let cm_k{number} = (v(gp_c0) + v(gn_c0)) / 2",
                  f"print off_k{number} cm_k{number}"]
    found = {}
    for mode, code in FRONTEND_CODES.items():
        lines = frontend_deck(f"offset: {title}, code {code}", header, copy, subcircuits, 1, code, vdd)
        guesses = first_guesses(lines, f"{name}_{mode}_guess", folder, 1)
        control = lines.index(".control")
        # At the deck's reltol these operating points stopped 0.4% short of what copies solved side by side in
        # one deck give, so they are converged further.
        lines = lines[:control] + guesses + [".options reltol=1e-6"] + lines[control:-3] + steps + lines[-3:]
        log = run_deck(lines, f"{name}_{mode}", folder)
        found[mode] = ((printed_value(log, "off_c0"), printed_value(log, "cm_c0")),
                       [(printed_value(log, f"off_k{number}"), printed_value(log, f"cm_k{number}"))
                        for number in range(len(cases))])
    return found


def frontend_run(cells, seeds, shifts, header, folder, vdd):
    """Offset at the summer input by mode and seed, and the common mode there by seed, in volts."""
    cases = [{path: value for path, value in shifts[seed].items()
              if path.startswith(("xfe.", "xdfe.xsume.", "xdfe.xsumo."))} for seed in seeds]
    found = altered_runs("frontend", "front end at zero differential, one seed at a time", cells, cases, header,
                         folder, vdd, load=True)
    offsets = {mode: {seed: results[number][0] for number, seed in enumerate(seeds)}
               for mode, (_, results) in found.items()}
    modes = {seed: found["long"][1][number][1] for number, seed in enumerate(seeds)}
    return offsets, modes


def sensitivity_run(cells, header, folder, vdd):
    """Offset at the summer input for each front-end device alone at +1 sigma, by mode and device path.

    The summers are left out here because their inputs draw no DC current.
    """
    listed = [(path, count) for path, count in devices(cells, "lane") if path.startswith("xfe.")]
    cases = [{path: SIGMA_VT / math.sqrt(count)} for path, count in listed]
    found = altered_runs("sensitivity", "front end, one device at +1 sigma at a time", cells, cases, header, folder,
                         vdd, load=False)
    return {mode: {path: results[number][0] - nominal[0] for number, (path, _) in enumerate(listed)}
            for mode, (nominal, results) in found.items()}


# ----------------------------------------------------------------------------
# Slicers
# ----------------------------------------------------------------------------
# One copy a seed of the DFE, as spice/dfe.sp builds it, with its own clock
# buffer, the bias cell that feeds its summers, and the retiming flops and
# complement loads that its SR latches drive in the lane. The summers' input
# is a stepped source at the seed's own gain-stage common mode. Even data and
# error slicers fire on ck0 and the odd slicer on ck180, whose first rising
# edge comes half a period after ck0's, so no slicer decides in the operating
# point. Each seed has decks of its own: the summer gains with the untrimmed
# bisection, one deck a count of the trim search, and the trimmed bisection.

SLICERS = {"even": ("de", "deb"), "odd": ("do", "dob"), "error": ("derr", "derrb")}
TRIM_PREFIX = {"even": "ofe", "odd": "ofo", "error": "ofr"}
SUMMERS = {"even": ("sep", "sen"), "odd": ("sop", "son")}
SUMMER_OF = {"even": "even", "odd": "odd", "error": "even"}
GROUPS = {"ck0": ("even", "error"), "odd": ("odd",)}
CLOCK_START = 20e-12
CLOCK_EDGE = 15e-12
READ_AFTER = 0.7 * PERIOD

# Every step of the trim search counts one decision of each slicer. The logic
# starts counting 4 words after a code change, so the first decision after
# each run's operating point is left out of the count.
DECISIONS = 1
SKIPPED = 1

# bisection ranges and steps at the summer input, before and after trim
UNTRIMMED = ((-0.064, 0.064), 6)
TRIMMED = ((-0.008, 0.008), 5)
GAIN_STEP = 0.005

# staircase at the summer input for the decision memory, each level held for
# two decisions
MEMORY_LEVELS = (0.008, 0.004, 0.002, 0.001, 0.0, -0.001, -0.002, -0.004, -0.008,
                 -0.004, -0.002, -0.001, 0.0, 0.001, 0.002, 0.004, 0.008)
MEMORY_HOLD = 2

# Against 0.5 ps steps on seeds 2 and 10 at tt, 3 ps moved one final code of
# six by one, where 4 ps moved three (one by three) and 5 ps two (one by two).
MAX_STEP = 3e-12

# end of the run that decides every latch once, after both slicer clocks have fallen
GUESS_STOP = CLOCK_START + 1.6 * PERIOD


def clock_sources(start=CLOCK_START, once=False):
    """Bench clocks, both low until ck0 first rises. With once, each gives one pulse and then rests low.

    ck180 rises exactly where ck0's fall ends. Written to seven digits, the two corners lay 3e-17 s apart, and
    ngspice cut its step to about 1e-18 s after every such pair and took some twenty steps to grow it back.
    """
    high = PERIOD / 2 - CLOCK_EDGE
    period = 1.0 if once else PERIOD
    delay = start + CLOCK_EDGE + high
    return [f"vk0 k0 0 pulse(0 {{vdd}} {start!r} {CLOCK_EDGE!r} {CLOCK_EDGE!r} {high!r} {period!r})",
            f"vk1 k1 0 pulse(0 {{vdd}} {delay!r} {CLOCK_EDGE!r} {CLOCK_EDGE!r} {high!r} {period!r})"]


def latch_loads(cells, ending, shifts, tag, written):
    """The demultiplexer's elements that take the SR latch outputs, as mismatched copies with local nets."""
    demux = cells["demux"]
    lines, local = [], set()
    for line in demux["body"]:
        words = line.split()
        if words[0][0].lower() != "x" or not set(words[1:-1]) & set(LATCH_NETS):
            continue
        nodes = []
        for node in words[1:-1]:
            if node in ("vdd", "vss"):
                nodes.append("vdd" if node == "vdd" else "0")
            elif node in demux["ports"]:
                nodes.append(f"{node}{ending}")
            else:
                nodes.append(f"dmx_{node}{ending}")
                local.add(nodes[-1])
        name, written = mismatched(cells, instance_cell(words), f"xdmx.{words[0]}.", shifts, tag, written)
        lines.append(" ".join([f"{words[0]}{ending}"] + nodes + [name]))
    if len(lines) != len(LATCH_NETS):
        raise OffsetError(f"the demux holds {len(lines)} elements on the SR latch outputs, not {len(LATCH_NETS)}")
    return lines + [f"cw_{net} {net} 0 {{cwire*cscale}}" for net in sorted(local)], written


def slicer_copy(cells, number, seed, shifts, cm, codes, written):
    """One seed's DFE at the given trim codes, with its clock buffer, bias and latch loads."""
    ending = tail(number)
    tag = "nominal" if seed is None else f"s{seed}"
    dfe, written = mismatched(cells, "dfe", "xdfe.", shifts, tag, written)
    bias, written = mismatched(cells, "bias", "xfe.xbias.", shifts, tag, written)
    clocks, written = clock_copy(cells, ending, shifts, tag, written)
    ports, outputs = dfe_ports(ending)
    lines = [f"* {tag}", *clocks, *reference(ending),
             f"xbias{ending} iref{ending} ibc1{ending} ibc2{ending} ibx{ending} ibe{ending} ibo{ending} vdd 0 {bias}"]
    lines += stepped_input(f"c{number}", cm, GAIN_STAGE_LOAD, (0.0, 0.0, 0.0), (0.0, 0.0))
    lines += code_resistors("tap", 0, ending) + code_resistors("thr", MID_CODE, ending)
    for slicer, prefix in TRIM_PREFIX.items():
        lines += code_resistors(prefix, codes[slicer], ending)
    lines += [f"rzero{ending} zs zero{ending} {lane.CODE_DRIVE:g}",
              f"xdfe{ending} ip_c{number} in_c{number} cks0{ending} cks180{ending} ibe{ending} ibo{ending} {ports} "
              f"zero{ending} {outputs} vdd 0 {dfe}"]
    loads, written = latch_loads(cells, ending, shifts, tag, written)
    return lines + loads, written


class Slicers:
    """The slicer copies of some seeds, run in one folder."""

    def __init__(self, cells, seeds, shifts, modes, header, folder, vdd, shared=None):
        """shared holds the node guesses and the DAC table of an earlier instance with as many seeds; without it,
        they are made here from a nominal copy at the mean common mode of all seeds in modes."""
        self.cells, self.seeds, self.shifts, self.modes = cells, list(seeds), shifts, modes
        self.header, self.folder, self.vdd = header, Path(folder), vdd
        self.folder.mkdir(parents=True, exist_ok=True)
        self.names = [(slicer, seed) for seed in self.seeds for slicer in SLICERS]
        self.searched = 0
        if shared is None:
            zeros = {path: 0.0 for path in shifts[self.seeds[0]]}
            middle = {slicer: MID_CODE for slicer in SLICERS}
            copy, written = slicer_copy(cells, 0, None, zeros, float(np.mean(list(modes.values()))), middle, {})
            path = self.folder / "slicer_nominal.spice"
            path.write_text("\n\n".join(written.values()) + "\n")
            shared = ({zero: self.settled_guesses(path, copy, zero) for zero in (True, False)}, self.dac_table())
        self.settled, self.dacs = shared
        self.shared = shared

    def settled_guesses(self, path, copy, zero):
        """Node guesses with every SR latch decided, from the end of a one-copy run whose clocks give one pulse.

        The operating point with the clocks low leaves each SR latch balanced, and an operating point of the
        mismatched copies started from there fails its direct Newton attempt and falls back to gmin stepping, at
        about a hundred times the cost. Started from decided latches at the same zero level it converges in a
        few iterations.
        """
        name = f"slicer_guess_{'zero' if zero else 'open'}"
        lines = self.deck("offset: slicers, nominal guesses", path, copy, zero=zero, stop=GUESS_STOP, once=True,
                          control=["run", f"wrdata {name}.txt all"])
        control = lines.index(".control")
        run_deck(lines[:control] + [STRAIGHT_TO_GMIN] + lines[control:], name, self.folder)
        table = self.folder / f"{name}.txt"
        if not table.exists():
            raise OffsetError(f"ngspice wrote no {table.name}")
        with open(table) as handle:
            names = handle.readline().split()
        try:
            data = np.loadtxt(table, skiprows=1, ndmin=2)
        except ValueError as error:
            raise OffsetError(f"unreadable {table.name}: {error}") from error
        if data.shape[1] != len(names) or data[-1, 0] < 0.999 * GUESS_STOP:
            raise OffsetError(f"{table.name} is short or its header does not fit its columns")
        last = "\n".join(f"{node} = {value:.9e}" for node, value in zip(names[1:], data[-1, 1:]) if node != "time")
        return replicated(last, len(self.seeds), table.name)

    def dac_table(self):
        """Every node of a trim DAC at each code, by code and the DAC's own node or port name.

        An operating point started from guesses at mid-scale fell back to gmin stepping once the search had
        moved the trim codes, so each run's guesses take the DAC nodes of its own codes from this table.
        """
        zeros = {path: 0.0 for path in self.shifts[self.seeds[0]]}
        cell, written = mismatched(self.cells, "trim_dac", "xdfe.xdace.", zeros, "nominal", {})
        path = self.folder / "dac_nominal.spice"
        path.write_text("\n\n".join(written.values()) + "\n")
        ports = self.cells["trim_dac"]["ports"]
        lines = [f"* offset: trim DAC at every code", f".include \"{self.header}\"", f".include \"{path}\"",
                 "vdd vdd 0 {vdd}"]
        for code in range(TOP_CODE + 1):
            lines += code_resistors("code", code, f"_k{code}")
            nets = [f"{port}_k{code}" if port not in ("vdd", "vss") else ("vdd" if port == "vdd" else "0")
                    for port in ports]
            lines.append(f"xk{code} {' '.join(nets)} {cell}")
        # inverter guesses: without them the operating point of the 64 copies took 189 iterations, with them 5
        body = " ".join(self.cells["trim_dac"]["body"])
        for bit in range(6):
            if not re.search(rf"\bcodet{bit}\b", body) or not re.search(rf"\bcodeb{bit}\b", body):
                raise OffsetError(f"trim_dac has no nodes codet{bit} and codeb{bit} to guess")
        for code in range(TOP_CODE + 1):
            lines += [f".nodeset v(xk{code}.codet{bit})={level * self.vdd:.4f} v(xk{code}.codeb{bit})="
                      f"{(1 - level) * self.vdd:.4f}" for bit, level in zip(range(5, -1, -1), bits_of(code))]
        lines += [lane.OPTIONS, ".control", "op", "print all > dac_table.txt", "quit", ".endc", ".end"]
        run_deck(lines, "dac_table", self.folder)
        table = self.folder / "dac_table.txt"
        if not table.exists():
            raise OffsetError("ngspice wrote no dac_table.txt")
        found = {code: {} for code in range(TOP_CODE + 1)}
        for name, value in voltages(table.read_text(), table.name).items():
            inner = re.fullmatch(r"xk(\d+)\.(\S+)", name)
            port = re.fullmatch(r"(\S+)_k(\d+)", name)
            if inner:
                found[int(inner.group(1))][inner.group(2)] = value
            elif port and port.group(1) in ports:
                found[int(port.group(2))][f"port:{port.group(1)}"] = value
        if any(len(nodes) < 10 for nodes in found.values()):
            raise OffsetError("dac_table.txt misses the nodes of some codes")
        return found

    def guesses(self, codes, zero):
        """.nodeset lines for a run: the settled copies, with each trim DAC's nodes at its own code."""
        found = dict(self.settled[zero])
        dfe = self.cells["dfe"]
        ports = self.cells["trim_dac"]["ports"]
        for line in dfe["body"]:
            words = line.split()
            if words[0][0].lower() != "x" or instance_cell(words) != "trim_dac":
                continue
            slicer = next((name for name, prefix in TRIM_PREFIX.items() if words[1].startswith(prefix)), None)
            if slicer is None:
                continue
            connected = dict(zip(ports, words[1:-1]))
            for number, seed in enumerate(self.seeds):
                ending = tail(number)
                for node, value in self.dacs[codes[(slicer, seed)]].items():
                    if node.startswith("port:"):
                        net = connected[node[5:]]
                        if net in ("vdd", "vss"):
                            continue
                        name = f"{net}{ending}" if net in dfe["ports"] else f"xdfe{ending}.{net}"
                    else:
                        name = f"xdfe{ending}.{words[0]}.{node}"
                    found[name] = value
        return guess_lines(found, "slicer guesses")

    def netlist(self, codes, name):
        written, lines = {}, []
        for number, seed in enumerate(self.seeds):
            own = {slicer: codes[(slicer, seed)] for slicer in SLICERS}
            copy, written = slicer_copy(self.cells, number, seed, self.shifts[seed], self.modes[seed], own, written)
            lines += copy
        path = self.folder / f"{name}_cells.spice"
        path.write_text("\n\n".join(written.values()) + "\n")
        return path, lines

    def deck(self, title, subcircuits, copies, zero, stop, control=(), once=False):
        lines = [f"* {title}", f".include \"{self.header}\"", f".include \"{subcircuits}\"", "", "vdd vdd 0 {vdd}",
                 *clock_sources(once=once), f"vzs zs 0 {self.vdd if zero else 0:.4f}", "", *copies, "",
                 lane.OPTIONS]
        if stop is not None:
            lines.append(f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e}")
        return lines + [".control", "set wr_singlescale", "set wr_vecnames", *control, "quit", ".endc", ".end"]

    def run(self, name, title, codes, zero, stop=None, control=(), reach_stop=True):
        path, copies = self.netlist(codes, name)
        lines = self.deck(title, path, copies, zero, stop, control)
        split = lines.index(".control")
        log = run_deck(lines[:split] + self.guesses(codes, zero) + lines[split:], name, self.folder)
        if stop is not None and reach_stop:
            check_end(log, "tran_end", stop)
        return log

    # ------------------------------------------------------------------------
    # Summer gain
    # ------------------------------------------------------------------------

    def gain_control(self):
        """Control lines for each summer's DC gain from the summer input to its output, clocks low."""
        control = []
        for sign, label in ((1, "up"), (-1, "down")):
            for number in range(len(self.seeds)):
                control += [f"alter va{index}_c{number} dc = {sign * GAIN_STEP}" for index in range(3)]
            control.append("op")
            for number in range(len(self.seeds)):
                for summer, (plus, minus) in SUMMERS.items():
                    vector = f"{label}_{summer}_c{number}"
                    control += [f"let {vector} = v(xdfe_c{number}.{plus}) - v(xdfe_c{number}.{minus})",
                                f"print {vector}"]
        for number in range(len(self.seeds)):
            control += [f"alter va{index}_c{number} dc = 0" for index in range(3)]
        return control + ["setplot const"]

    def gains(self, log):
        """The gains that gain_control printed, by summer and seed."""
        found = {}
        for number, seed in enumerate(self.seeds):
            for summer in SUMMERS:
                rise = printed_value(log, f"up_{summer}_c{number}") - printed_value(log, f"down_{summer}_c{number}")
                found[(summer, seed)] = rise / (2 * GAIN_STEP)
        return found

    # ------------------------------------------------------------------------
    # Trim search
    # ------------------------------------------------------------------------

    def count(self, codes):
        """Ones among DECISIONS decisions of every slicer, zero asserted, from the run's own operating point.

        Every count is a run of its own because the trim DAC's output settles with a time constant of about
        0.47 ns, near three clock periods, so codes moved within one transient would take many cycles to settle.
        """
        name = f"search_{self.searched}"
        self.searched += 1
        edges = edge_times(CLOCK_START, SKIPPED + DECISIONS)[SKIPPED:]
        reads = {"even": edges + READ_AFTER, "error": edges + READ_AFTER, "odd": edges + PERIOD / 2 + READ_AFTER}
        stop = float(reads["odd"][-1]) + 5e-12
        order = [(number, slicer) for number in range(len(self.seeds)) for slicer in SLICERS]
        vectors = [f"v({SLICERS[slicer][0]}{tail(number)})-v({SLICERS[slicer][1]}{tail(number)})"
                   for number, slicer in order]
        self.run(name, f"offset: trim search, count {self.searched}", codes, zero=True, stop=stop,
                 control=["run", *end_print("tran_end"), f"wrdata {name}.txt {' '.join(vectors)}"])
        t, columns = read_table(self.folder / f"{name}.txt", len(vectors))
        found = {}
        for (number, slicer), column in zip(order, columns):
            ones = decisions(t, column, reads[slicer], self.vdd)
            found[(slicer, self.seeds[number])] = (int(ones.sum()), int(ones.size))
        return found

    # ------------------------------------------------------------------------
    # Balance points
    # ------------------------------------------------------------------------

    def balances(self, codes, limits, steps, name, before=()):
        """Balance points at the summer input by bisection, zero released, by slicer and seed.

        The input alternates each half period between the level for ck0's slicers and the level for the odd
        slicer. Each level is set 0.7 of a period after the decision before it, once that decision is read, and
        holds half a period before its own. The odd slicer is bisected on its own edges. The even data and error
        slicers share ck0's edges and their input, so ck0's level is the even slicer's next level until it is
        done and the error slicer's after that, and every decision taken at a slicer's own next level counts for
        it. The run stops at the first pause after every slicer is done.
        """
        edges = edge_times(CLOCK_START, 2 * steps)
        stops = sorted([(float(edge + READ_AFTER), "ck0", index) for index, edge in enumerate(edges)]
                       + [(float(edge + PERIOD / 2 + READ_AFTER), "odd", index)
                          for index, edge in enumerate(edges[:steps])])
        stop = stops[-1][0] + 5e-12
        middle = sum(limits) / 2
        numbers = range(len(self.seeds))
        labels = [f"{slicer}_c{number}" for number in numbers for slicer in SLICERS]
        last = "[length(time) - 1]"
        control = list(before) + [f"let lo_{label} = {limits[0]}" for label in labels]
        control += [f"let hi_{label} = {limits[1]}" for label in labels]
        control += [f"let mid_{label} = {middle}" for label in labels]
        control += [f"let steps_{label} = 0" for label in labels]
        control += [f"let ck0_level_c{number} = {middle}" for number in numbers]
        control += ["let going = 1", f"stop when time > {stops[0][0]:.6e}", "run"]
        for order, (_, phase, index) in enumerate(stops):
            control += ["if going > 0", *stopped(order)]
            for number in numbers:
                for slicer in GROUPS[phase]:
                    plus, minus = SLICERS[slicer]
                    label = f"{slicer}_c{number}"
                    taken = f"abs(mid_{label} - ck0_level_c{number}) < 1e-9" if phase == "ck0" else "1 > 0"
                    control += [f"let d_{label} = v({plus}_c{number}){last} - v({minus}_c{number}){last}",
                                f"if steps_{label} < {steps}", f"if {taken}",
                                f"echo \"bisect {label} $&steps_{label} $&mid_{label} $&d_{label}\"",
                                f"if d_{label} > 0", f"let hi_{label} = mid_{label}", "else",
                                f"let lo_{label} = mid_{label}", "end",
                                f"let mid_{label} = (lo_{label} + hi_{label}) / 2",
                                f"let steps_{label} = steps_{label} + 1", "end", "end"]
                if phase == "ck0":
                    even, error = f"even_c{number}", f"error_c{number}"
                    level = f"$&ck0_level_c{number}"
                    control += [f"let ck0_level_c{number} = mid_{error}", f"if steps_{even} < {steps}",
                                f"let ck0_level_c{number} = mid_{even}", "end",
                                f"if steps_{error} < {steps}", *move_input(f"c{number}", (level, level)), "end"]
                elif index + 1 < steps:
                    control += move_input(f"c{number}", (f"$&mid_odd_c{number}",) * 2)
            waiting = [f"steps_{label} < {steps}" for label in labels]
            control += ["let going = 0"] + [line for test in waiting for line in (f"if {test}", "let going = 1", "end")]
            control.append("delete all")
            if order + 1 < len(stops):
                control += ["if going > 0", f"stop when time > {stops[order + 1][0]:.6e}", "resume", "end"]
            control.append("end")
        control += end_print("tran_end")
        log = self.run(name, f"offset: balance points by bisection, {name}", codes, zero=False, stop=stop,
                       control=control, reach_stop=False)
        paused = len(re.findall(r"(?m)^stopped ", log))
        check_stops(log, [time for time, _, _ in stops[:paused]])
        return {(slicer, seed): balance(log, f"{slicer}_c{number}", limits, steps, self.vdd)
                for number, seed in enumerate(self.seeds) for slicer in SLICERS}, log

    # ------------------------------------------------------------------------
    # All of it
    # ------------------------------------------------------------------------

    # ------------------------------------------------------------------------
    # Decision memory
    # ------------------------------------------------------------------------

    def staircase(self, codes):
        """Decisions of every slicer while the summer input steps down through MEMORY_LEVELS and back up, each
        level held for MEMORY_HOLD clock cycles, by slicer and seed. Zero is released.
        """
        edges = edge_times(CLOCK_START, len(MEMORY_LEVELS) * MEMORY_HOLD)
        changes = [float(edges[index * MEMORY_HOLD - 1] + READ_AFTER) for index in range(1, len(MEMORY_LEVELS))]
        stop = float(edges[-1] + PERIOD / 2 + READ_AFTER) + 5e-12
        control = [f"alter va{index}_c{number} dc = {MEMORY_LEVELS[0]}" for number in range(len(self.seeds))
                   for index in range(3)]
        control += [f"stop when time > {changes[0]:.6e}", "run"]
        for order, level in enumerate(MEMORY_LEVELS[1:]):
            for number in range(len(self.seeds)):
                control += move_input(f"c{number}", (level, level))
            control.append("delete all")
            if order + 1 < len(changes):
                control.append(f"stop when time > {changes[order + 1]:.6e}")
            control.append("resume")
        order = [(number, slicer) for number in range(len(self.seeds)) for slicer in SLICERS]
        vectors = [f"v({SLICERS[slicer][0]}{tail(number)})-v({SLICERS[slicer][1]}{tail(number)})"
                   for number, slicer in order]
        control += [*end_print("tran_end"), f"wrdata staircase.txt {' '.join(vectors)}"]
        self.run("staircase", "offset: decision memory, input stepped down and up", codes, zero=False, stop=stop,
                 control=control)
        t, columns = read_table(self.folder / "staircase.txt", len(vectors))
        found = {}
        for (number, slicer), column in zip(order, columns):
            reads = edges + READ_AFTER + (PERIOD / 2 if slicer == "odd" else 0)
            found[(slicer, self.seeds[number])] = decisions(t, column, reads, self.vdd)
        return found

    def measure(self, memory=False):
        """Summer gains, balance points at mid-scale, the trim search and balance points at the final codes; with
        memory, the staircase at the final codes as well."""
        untrimmed, log = self.balances({name: MID_CODE for name in self.names}, *UNTRIMMED, "untrimmed",
                                       self.gain_control())
        gains = self.gains(log)
        search = trim_search(self.count, self.names)
        finals = {name: search[name]["final"] for name in self.names}
        trimmed, _ = self.balances(finals, *TRIMMED, "trimmed")
        found = {"gains": gains, "untrimmed": untrimmed, "search": search, "trimmed": trimmed}
        if memory:
            found["staircase"] = {name: band(MEMORY_LEVELS, decided, MEMORY_HOLD)
                                  for name, decided in self.staircase(finals).items()}
        return found


def end_print(label):
    return [f"let {label} = time[length(time) - 1]", f"print {label}"]


def read_table(path, count):
    """A wrdata table of one scale and count vectors, with its header line."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise OffsetError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise OffsetError(f"unreadable {path.name}: {error}") from error
    if data.shape[1] != count + 1 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise OffsetError(f"{path.name} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                          f"not {count + 1} columns of numbers")
    return data[:, 0], [data[:, index + 1] for index in range(count)]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def slicer_part(cells, seed, shifts, modes, header, folder, vdd, memory, shared):
    return Slicers(cells, [seed], shifts, modes, header, folder, vdd, shared).measure(memory)


def at_slicer(balances, gains):
    """Balance points referred to the slicer input, in mV, by slicer and seed."""
    return {(slicer, seed): 1e3 * referred(value, gains[(SUMMER_OF[slicer], seed)])
            for (slicer, seed), value in balances.items()}


def report(front, sensitivity, slicers):
    """The bench's figures, one a line, and the lines that name the worst cases."""
    lines = []
    untrimmed = at_slicer(slicers["untrimmed"], slicers["gains"])
    trimmed = at_slicer(slicers["trimmed"], slicers["gains"])
    for label, values in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        (slicer, seed), value = worst_of(values)
        lines.append(f"{label}_mv = {abs(value):.3f}")
        for name in SLICERS:
            _, own = worst_of({key: item for key, item in values.items() if key[0] == name})
            lines.append(f"{label}_{name}_mv = {abs(own):.3f}")
        lines.append(f"{label}_sigma_mv = {rms(values.values()):.3f}")
        lines.append(f"# worst {label}: {slicer} slicer, seed {seed}, {value:+.3f} mV")

    finals = {name: result["final"] for name, result in slicers["search"].items()}
    for name in SLICERS:
        codes = [code for (slicer, _), code in finals.items() if slicer == name]
        lines += [f"trim_code_{name}_min = {min(codes)}", f"trim_code_{name}_max = {max(codes)}"]
    lines.append(f"trim_code_spread = {max(finals.values()) - min(finals.values())}")
    failed = [(name, result) for name, result in slicers["search"].items() if not result["passed"]]
    lines.append(f"trim_check_failures = {len(failed)}")
    for (slicer, seed), result in failed:
        steps = " ".join(f"{code}:{ones}/{count}" for code, ones, count in result["steps"])
        lines.append(f"# trim check failed: {slicer} slicer, seed {seed}, final code {result['final']}, steps {steps}")
    gains = list(slicers["gains"].values())
    lines += [f"summer_gain_min = {min(gains):.4f}", f"summer_gain_max = {max(gains):.4f}"]

    every = {}
    for mode, values in front.items():
        lines.append(f"frontend_offset_sigma_{mode}_mv = {1e3 * rms(values.values()):.3f}")
        every.update({(mode, seed): 1e3 * value for seed, value in values.items()})
    (mode, seed), value = worst_of(every)
    lines += [f"frontend_offset_sigma_mv = {max(1e3 * rms(values.values()) for values in front.values()):.3f}",
              f"frontend_offset_worst_mv = {abs(value):.3f}",
              f"# worst front end: {mode} code {FRONTEND_CODES[mode]}, seed {seed}, {value:+.3f} mV"]
    for mode, values in sensitivity.items():
        linear = 1e3 * math.sqrt(sum(value ** 2 for value in values.values()))
        lines.append(f"frontend_linear_sigma_{mode}_mv = {linear:.3f}")
    ranked = sorted(sensitivity["long"].items(), key=lambda item: -abs(item[1]))
    for path, value in ranked[:SHOWN]:
        lines.append(f"# front end, long code, {path} at +1 sigma: {1e3 * value:+.3f} mV")
    if "staircase" in slicers:
        lines += memory_report(slicers["staircase"], slicers["gains"])
    return lines


def memory_report(bands, gains):
    """Hysteresis bounds at the slicer input, the largest least bound of each slicer, and the open cases."""
    lines, unseen = [], []
    for name in SLICERS:
        least = 0.0
        for (slicer, seed), (low, high) in sorted(bands.items(), key=lambda item: item[0][1]):
            if slicer != name:
                continue
            gain = gains[(SUMMER_OF[slicer], seed)]
            if low is None:
                unseen.append(f"{slicer} slicer, seed {seed}")
                continue
            least = max(least, 1e3 * low * gain)
            if low > 0 or high is None:
                most = "open" if high is None else f"{1e3 * high * gain:.2f} mV"
                lines.append(f"# memory: {slicer} slicer, seed {seed}, hysteresis from {1e3 * low * gain:.2f} mV "
                             f"to {most} at the slicer input")
        lines.append(f"memory_{name}_mv = {least:.3f}")
    lines.append(f"memory_unresolved = {len(unseen)}")
    lines += [f"# memory: {case} did not turn within the staircase" for case in unseen]
    return lines


def main():
    parser = argparse.ArgumentParser(description="slicer and front-end offset over fixed mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--memory", action="store_true",
                        help="also step the input down and up at the final codes, for each slicer's hysteresis")
    options = parser.parse_args()

    folder = Path(options.folder or ROOT / "build" / "offset" / options.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = bench.supply(options.corner)
    try:
        header = bench.header_file(folder, options.corner)
        cells = library([bench.cells_file(folder).read_text()] + [path.read_text() for path in UPPER])
        shifts = {seed: draws(cells, seed) for seed in SEEDS}

        # two ngspice runs at a time: front end beside its sensitivity, then one seed each
        with ThreadPoolExecutor(max_workers=2) as pool:
            front = pool.submit(frontend_run, cells, SEEDS, shifts, header, folder / "frontend", vdd)
            spread = pool.submit(sensitivity_run, cells, header, folder / "frontend", vdd)
            offsets, modes = front.result()
            sensitivity = spread.result()
            shared = Slicers(cells, SEEDS[:1], shifts, modes, header, folder / "slicers", vdd).shared
            parts = [pool.submit(slicer_part, cells, seed, shifts, modes, header, folder / "slicers" / f"s{seed}",
                                 vdd, options.memory, shared) for seed in SEEDS]
            found = [part.result() for part in parts]
        slicers = {key: {name: value for part in found for name, value in part[key].items()} for key in found[0]}
        lines = report(offsets, sensitivity, slicers)
    except (OffsetError, CharacteriseError, bench.CornerError, OSError) as problem:
        print(f"offset bench failed: {problem}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"seeds = {len(SEEDS)}")
    print(f"decisions_per_step = {DECISIONS}")
    print(f"decisions_skipped_per_step = {SKIPPED}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
