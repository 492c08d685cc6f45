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

from benches import corner as bench  # noqa: E402
from benches import lane, spice  # noqa: E402
from benches.characterise import (MID_CODE, PERIOD, STRAIGHT_TO_GMIN, CharacteriseError,  # noqa: E402
                                         bisection, bits_of, check_stops, decided, edge_times,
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
TRIM_COUNTS = TRIM_STEPS + 2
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
        text = re.sub(r"\n\+", " ", spice.plain_subcircuit(text))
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
# code gives more ones. The six steps end on code F, and the result check
# counts F - 1 and then F + 2 before F is loaded.

def above_half(ones, decisions):
    """True where more than half of a step's decisions are ones."""
    if isinstance(ones, bool) or isinstance(decisions, bool):
        raise OffsetError("a count of decisions is a number, not a truth value")
    if int(ones) != ones or int(decisions) != decisions or decisions < 1 or not 0 <= ones <= decisions:
        raise OffsetError(f"{ones} ones in {decisions} decisions is no count")
    return 2 * int(ones) > int(decisions)


def code_below(final):
    """Lower code of the check's bracket, held at 0 as the logic holds it."""
    return final - 1 if final > 0 else 0


def code_above(final):
    """Upper code of the check's bracket, held at the top code as the logic holds it."""
    return TOP_CODE if final >= TOP_CODE - 1 else final + 2


def search_step(code, bit, ones, decisions):
    """The code kept after a step at bit, the code to count next, and whether the step read above."""
    if not 0 <= code <= TOP_CODE or not 0 <= bit < TRIM_STEPS or not code >> bit & 1:
        raise OffsetError(f"code {code} does not try bit {bit}")
    above = above_half(ones, decisions)
    kept = code & ~(1 << bit) if above else code
    if bit > 0:
        return kept, kept | 1 << (bit - 1), above
    return kept, code_below(kept), above


def trim_check(final, below, upper, decisions):
    """The logic's result check of one slicer, from the ones counted at F - 1 (below) and F + 2 (upper).

    The logic's half, slack and spread are N/2, N/8 and N/4 of its N = 512 decisions. They are kept as exact
    fractions of the bench's own count and compared in whole numbers, so no bound is rounded.
    """
    above_half(below, decisions)
    above_half(upper, decisions)
    return bool(8 * below <= 5 * decisions and 8 * upper >= 3 * decisions and 4 * (upper - below) >= decisions
                and 1 <= final <= TOP_CODE - 2)


def trim_search(count, names):
    """The six steps and the check for every slicer at once. count(codes) gives (ones, decisions) by name.

    Returns, by name, the final code, the codes and counts of every step and of the check, and whether the check
    passed.
    """
    codes = {name: MID_CODE for name in names}
    steps = {name: [] for name in names}
    finals = {}
    for bit in range(TRIM_STEPS - 1, -1, -1):
        counts = count(dict(codes))
        for name in names:
            ones, decisions = counts[name]
            kept, following, _ = search_step(codes[name], bit, ones, decisions)
            steps[name].append((codes[name], ones, decisions))
            if bit == 0:
                finals[name] = kept
            codes[name] = following

    # result check, F - 1 then F + 2
    below = count(dict(codes))
    upper = count({name: code_above(finals[name]) for name in names})
    result = {}
    for name in names:
        ones_below, decisions = below[name]
        ones_upper, other = upper[name]
        if other != decisions:
            raise OffsetError(f"{name}: the check's two counts hold different numbers of decisions")
        steps[name] += [(codes[name], ones_below, decisions), (code_above(finals[name]), ones_upper, decisions)]
        result[name] = {"final": finals[name], "steps": steps[name],
                        "passed": trim_check(finals[name], ones_below, ones_upper, decisions)}
    return result


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def balance(log, name, limits, steps, vdd):
    """The balance point of one bisection that a deck echoed, as the middle of its last interval.

    A one (q high) means the input lay above the balance point. A balance at an end of the range is refused.
    """
    try:
        low, high, _ = bisection(log, name, limits[0], limits[1], steps, decided(vdd))
        return inside(name, low, high, limits)
    except CharacteriseError as error:
        raise OffsetError(str(error)) from error


def reach(limits, steps):
    """The largest balance magnitude that a bisection over limits measures rather than refuses."""
    width = (limits[1] - limits[0]) / 2 ** steps
    return min(-limits[0], limits[1]) - 2 * width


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
# point. Each seed is one transient: the untrimmed bisection, the trim
# search and the trimmed bisection, and with --memory the hysteresis
# bisections and the staircase, with the trim codes and zero moved by the
# control block at pauses.

SLICERS = {"even": ("de", "deb"), "odd": ("do", "dob"), "error": ("derr", "derrb")}
TRIM_PREFIX = {"even": "ofe", "odd": "ofo", "error": "ofr"}
TRIM_OUTPUTS = {"even": ("tep", "ten"), "odd": ("top", "ton"), "error": ("trp", "trn")}
SUMMERS = {"even": ("sep", "sen"), "odd": ("sop", "son")}
SUMMER_OF = {"even": "even", "odd": "odd", "error": "even"}
PHASES = ("ck0", "odd")
GROUPS = {"ck0": ("even", "error"), "odd": ("odd",)}
CLOCK_START = 20e-12
CLOCK_EDGE = 15e-12
READ_AFTER = 0.7 * PERIOD

# Code bits and zero move as 15 ps ramps through the flops' drive.
CODE_EDGE = 15e-12

# A trim DAC settles into its slicer with a time constant of 2.3 clock
# periods at tt and 3.0 at ss (the dummy slicer's trim pair is held off, so
# the odd DAC carries one slicer as the others do). SETTLE[k] decisions are
# skipped ahead of count k + 1, more after the large moves of the first
# steps (16, 8, 4, 2 and 1 codes, then 2 to F - 1 and 3 to F + 2). The
# search's are set for a time constant of 3.2 periods, so that at ss at most
# a third of a code is left, about as far as the other slicers' decisions
# move a balance. The two counts of the result check settle to about a tenth
# of a code, because one decision a count reads the bracket, and with six and
# seven skips one error slicer of 48 at ss read F - 1 the wrong way. Each DAC
# moves just after its own slicer's counted decision is read, so that
# decision comes SETTLE[k] + 0.3 periods after the move. Codes do not move
# before the first count, where only zero settles. The final move, from
# F + 2 back to F, settles for FINAL_SETTLE periods to 0.12 of a code ahead
# of the trimmed bisection.
SETTLE = (13, 10, 8, 6, 4, 9, 11)
COUNTED = 1
ZERO_SETTLE = 1
FINAL_SETTLE = 9

# bisection ranges and steps at the summer input, before and after trim
UNTRIMMED = ((-0.064, 0.064), 6)
TRIMMED = ((-0.020, 0.020), 6)
GAIN_STEP = 0.005

# With --memory, hysteresis is measured on the error slicers alone, in 20
# periods. The odd slicers would add 10 and the even slicers 20 more. Each
# trial follows RUN_LENGTH decisions of its own slicer at +RUN_LEVEL (ones)
# or -RUN_LEVEL (zeros), and the odd slicer's latest decision is at the same
# level. The range lies about the trimmed balance, from which an error
# slicer's balance after a run lay up to 1.9 mV away at ss.
HYSTERESIS_SLICERS = ("error",)
RUN_LEVEL = 0.008
RUN_LENGTH = 1
HYSTERESIS_SPAN = 0.004
HYSTERESIS_STEPS = 5

# staircase at the summer input for the decision memory, each level held for
# two decisions
MEMORY_LEVELS = (0.008, 0.004, 0.002, 0.001, 0.0, -0.001, -0.002, -0.004, -0.008,
                 -0.004, -0.002, -0.001, 0.0, 0.001, 0.002, 0.004, 0.008)
MEMORY_HOLD = 2

# Against 1 ps steps on seeds 2, 8, 10 and 13 at tt, 5 ps moved one final
# code of twelve by one, as 4 ps did, where 6 ps moved seven (one by three).
# A run that stops with a time step too small is run again with the next
# shorter limit: seed 6 at ff stopped at 5 ps and ran through at 4 ps.
MAX_STEP = 5e-12
SHORTER_STEPS = (4e-12, 3e-12)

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


def driven_bits(group, nets, levels, ending):
    """Bits that the control block moves, each a ramped source through CODE_DRIVE.

    Every bit's source runs from v(co) to v(cn) as a ramp centred at v(ct) picoseconds, which is shared by the
    group. A move alters co to the present level, cn to the new one and ct to half an edge from now.
    """
    ramp = f"cr_{group}{ending}"
    lines = [f"vct_{group}{ending} ct_{group}{ending} 0 dc -1000",
             f"b{ramp} {ramp} 0 v = min(max((time*1e12 - v(ct_{group}{ending}))/{CODE_EDGE * 1e12:g} + 0.5, 0), 1)"]
    for net, level in zip(nets, levels):
        old, new, drive = f"co_{net}{ending}", f"cn_{net}{ending}", f"cd_{net}{ending}"
        lines += [f"v{old} {old} 0 dc {level}", f"v{new} {new} 0 dc {level}",
                  f"b{drive} {drive} 0 v = {{vdd}}*(v({old}) + (v({new}) - v({old}))*v({ramp}))",
                  f"rc_{net}{ending} {net}{ending} {drive} {lane.CODE_DRIVE:g}"]
    return lines


def trim_nets(slicer):
    return [f"{TRIM_PREFIX[slicer]}{bit}" for bit in range(5, -1, -1)]


def slicer_copy(cells, number, seed, shifts, cm, written):
    """One seed's DFE at trim codes 32 and zero released, with its clock buffer, bias and latch loads."""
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
        lines += driven_bits(prefix, trim_nets(slicer), bits_of(MID_CODE), ending)
    lines += driven_bits("zero", ["zero"], [0], ending)
    lines += [f"xdfe{ending} ip_c{number} in_c{number} cks0{ending} cks180{ending} ibe{ending} ibo{ending} {ports} "
              f"zero{ending} {outputs} vdd 0 {dfe}"]
    loads, written = latch_loads(cells, ending, shifts, tag, written)
    return lines + loads, written


# ----------------------------------------------------------------------------
# Plan of a run
# ----------------------------------------------------------------------------
# Row r holds ck0's rising edge r and ck180's half a period later. Each phase
# is read 0.7 of a period after its edge, and that pause sets the input for
# the same phase's edge of the next row. A role says what an edge is for:
#   ("trial", kind, *slicers) a bisection step at the first slicer's middle
#   ("count", count, index)  a counted decision of the trim search
#   ("level", volts)         a decision that is not used
#   ("run", volts)           a decision before a hysteresis trial, checked
#   ("stair", volts)         a decision of the staircase
#   ("hold",)                a decision that is not used, input left as it is
# Events at a pause: ("zero", state), ("step", count) for the slicers read
# there, ("centre",) to set the hysteresis ranges.

def rows_of(ck0, odd, count=1):
    return [{"ck0": ck0, "odd": odd} for _ in range(count)]


def memory_rows(ck0_trials, odd_trials, length, level, kind):
    """Rows for the trials of one kind, in which each trial follows length decisions of its own slicer at level
    and the other phase's latest decision before it was also at level.

    ck0_trials lists the ck0 slicers in the order of their trials, and the odd slicer takes odd_trials trials
    beside them.
    """
    pending, odd_pending = list(ck0_trials), odd_trials
    ck0_run = odd_run = 0
    odd_before = False
    rows = []
    while pending or odd_pending:
        if pending and ck0_run >= length and odd_before:
            ck0, ck0_run = ("trial", kind, pending.pop(0)), 0
        else:
            ck0, ck0_run = ("run", level), ck0_run + 1
        if odd_pending and odd_run >= length and ck0[0] == "run":
            role, odd_pending, odd_run, odd_before = ("trial", kind, "odd"), odd_pending - 1, 0, False
        else:
            role, odd_run, odd_before = ("run", level), odd_run + 1, True
        rows += rows_of(ck0, role)
    return rows


def plan(measured=HYSTERESIS_SLICERS, memory=False):
    """Rows and events of one run: untrimmed bisection, trim search and trimmed bisection, and with memory the
    hysteresis of the measured slicers and the staircase of MEMORY_LEVELS."""
    rows, events = [], {}

    def event(row, phase, item):
        events.setdefault((row, phase), []).append(item)

    # untrimmed bisection: even, then error on ck0 beside odd, both ck0
    # slicers taking the first step together at the middle of their range
    steps = UNTRIMMED[1]
    rows += rows_of(("trial", "untrimmed", "even", "error"), ("trial", "untrimmed", "odd"))
    rows += rows_of(("trial", "untrimmed", "even"), ("trial", "untrimmed", "odd"), steps - 1)
    rows += rows_of(("trial", "untrimmed", "error"), ("hold",), steps - 1)
    event(len(rows) - 1, 0, ("zero", 1))
    rows += rows_of(("level", 0.0), ("level", 0.0), ZERO_SETTLE)

    # trim search and result check, the DACs read a period ahead of each count
    for count in range(TRIM_COUNTS):
        if count:
            rows += rows_of(("level", 0.0), ("level", 0.0), SETTLE[count - 1])
        for phase in (0, 1):
            event(len(rows) - 1, phase, ("dac", count))
        rows += [{"ck0": ("count", count, index), "odd": ("count", count, index)} for index in range(COUNTED)]
        for phase in (0, 1):
            event(len(rows) - 1, phase, ("step", count))
    event(len(rows) - 1, 1, ("zero", 0))
    rows += rows_of(("level", 0.0), ("level", 0.0), FINAL_SETTLE)

    # trimmed bisection, in the same order
    steps = TRIMMED[1]
    rows += rows_of(("trial", "trimmed", "even", "error"), ("trial", "trimmed", "odd"))
    rows += rows_of(("trial", "trimmed", "even"), ("trial", "trimmed", "odd"), steps - 1)
    rows += rows_of(("trial", "trimmed", "error"), ("hold",), steps - 1)
    if not memory:
        return rows, events

    # hysteresis, every step after ones and then every step after zeros
    event(len(rows) - 1, 1, ("centre",))
    for sign, kind in ((1, "ones"), (-1, "zeros")):
        ck0 = [slicer for slicer in measured if slicer in GROUPS["ck0"]]
        odd = HYSTERESIS_STEPS if "odd" in measured else 0
        rows += memory_rows(ck0 * HYSTERESIS_STEPS, odd, RUN_LENGTH, sign * RUN_LEVEL, kind)

    # staircase
    for level in MEMORY_LEVELS:
        rows += rows_of(("stair", level), ("stair", level), MEMORY_HOLD)
    return rows, events


def read_time(row, phase):
    return float(edge_times(CLOCK_START, row + 1)[row] + phase * PERIOD / 2 + READ_AFTER)


def next_level(role, label):
    """The input that a role asks for at its edge, or None to leave it."""
    if role[0] == "trial":
        return f"$&mid_{label}"
    if role[0] in ("level", "run", "stair"):
        return f"{role[1]:.6f}"
    return None


def bisection_lines(label, plus, minus, ending):
    last = "[length(time) - 1]"
    return [f"let d_{label} = v({plus}{ending}){last} - v({minus}{ending}){last}",
            f"echo \"bisect {label} $&steps_{label} $&mid_{label} $&d_{label}\"",
            f"if d_{label} > 0", f"let hi_{label} = mid_{label}", "else", f"let lo_{label} = mid_{label}", "end",
            f"let mid_{label} = (lo_{label} + hi_{label}) / 2", f"let steps_{label} = steps_{label} + 1"]


def code_lines(slicer, ending):
    """Control lines that move one trim DAC's bits to code_<slicer><ending>."""
    prefix, label = TRIM_PREFIX[slicer], f"{slicer}{ending}"
    lines = [f"let tc_{prefix}{ending} = time[length(time) - 1] * 1e12 + {CODE_EDGE * 0.5e12:g}"]
    for bit, net in zip(range(5, -1, -1), trim_nets(slicer)):
        name = f"{net}{ending}"
        lines += [f"let nb_{name} = floor(code_{label} / {2 ** bit}) - 2 * floor(code_{label} / {2 ** (bit + 1)})",
                  f"alter vco_{name} dc = $&ob_{name}", f"alter vcn_{name} dc = $&nb_{name}",
                  f"let ob_{name} = nb_{name}"]
    return lines + [f"alter vct_{prefix}{ending} dc = $&tc_{prefix}{ending}"]


def step_lines(slicer, count, ending):
    """The search's decision after a count and the next code to count: the two codes of the check after the sixth
    step, and after the check the final code, which the slicer keeps from then on."""
    label = f"{slicer}{ending}"
    if count == TRIM_COUNTS - 1:
        return [f"let code_{label} = final_{label}", f"echo \"final {label} $&final_{label}\"",
                *code_lines(slicer, ending)]
    if count == TRIM_STEPS:
        lines = [f"let code_{label} = final_{label} + 2", f"if final_{label} > {TOP_CODE - 2}",
                 f"let code_{label} = {TOP_CODE}", "end"]
        return lines + [f"let ones_{label} = 0", *code_lines(slicer, ending)]
    bit = TRIM_STEPS - 1 - count
    lines = [f"if 2 * ones_{label} > {COUNTED}", f"let code_{label} = code_{label} - {2 ** bit}", "end"]
    if bit > 0:
        lines.append(f"let code_{label} = code_{label} + {2 ** (bit - 1)}")
    else:
        lines += [f"let final_{label} = code_{label}", f"if code_{label} > 0", f"let code_{label} = code_{label} - 1",
                  "end"]
    return lines + [f"let ones_{label} = 0", *code_lines(slicer, ending)]


def zero_lines(state, ending):
    return [f"let tc_zero{ending} = time[length(time) - 1] * 1e12 + {CODE_EDGE * 0.5e12:g}",
            f"alter vco_zero{ending} dc = {1 - state}", f"alter vcn_zero{ending} dc = {state}",
            f"alter vct_zero{ending} dc = $&tc_zero{ending}"]


def dac_lines(slicer, count, index, ending):
    """Control lines that echo a trim DAC's differential output: index 0 a period ahead of a count's first
    decision, 1 at it."""
    label, (high, low) = f"{slicer}{ending}", TRIM_OUTPUTS[slicer]
    last = "[length(time) - 1]"
    return [f"let dac_{label} = v(xdfe{ending}.{high}){last} - v(xdfe{ending}.{low}){last}",
            f"echo \"dac {label} {count} {index} $&dac_{label}\""]


def read_lines(role, phase, ending):
    """Control lines that read the slicers of a phase for a role."""
    last = "[length(time) - 1]"
    lines = []
    for slicer in GROUPS[phase]:
        plus, minus = SLICERS[slicer]
        label = f"{slicer}{ending}"
        decision = f"let d_{label} = v({plus}{ending}){last} - v({minus}{ending}){last}"
        if role[0] == "trial" and slicer in role[2:]:
            lines += bisection_lines(f"{role[1]}_{label}", plus, minus, ending)
        elif role[0] == "count":
            count, index = role[1], role[2]
            lines += [decision, f"echo \"count {label} {count} {index} $&code_{label} $&d_{label}\"",
                      f"if d_{label} > 0", f"let ones_{label} = ones_{label} + 1", "end"]
            if index == 0:
                lines += dac_lines(slicer, count, 1, ending)
        elif role[0] in ("run", "stair"):
            lines += [decision, f"echo \"{role[0]} {label} {role[1]:.6f} $&d_{label}\""]
    return lines


def program(rows, events, copies, before=()):
    """Control lines of one run and the times of its pauses."""
    for role in rows[0].values():
        if role not in (("level", 0.0), ("hold",)) and role[:2] != ("trial", "untrimmed"):
            raise OffsetError(f"a run starts at zero input, so its first row cannot be {role}")
    endings = [tail(number) for number in range(copies)]
    control = list(before)
    for ending in endings:
        for kind, (limits, _) in (("untrimmed", UNTRIMMED), ("trimmed", TRIMMED)):
            for slicer in SLICERS:
                label = f"{kind}_{slicer}{ending}"
                control += [f"let lo_{label} = {limits[0]}", f"let hi_{label} = {limits[1]}",
                            f"let mid_{label} = {(limits[0] + limits[1]) / 2}", f"let steps_{label} = 0"]
        for slicer in SLICERS:
            control += [f"let code_{slicer}{ending} = {MID_CODE}", f"let ones_{slicer}{ending} = 0",
                        f"let final_{slicer}{ending} = {MID_CODE}"]
            control += [f"let ob_{net}{ending} = {level}" for net, level in zip(trim_nets(slicer), bits_of(MID_CODE))]

    blocks = []
    present = {ending: f"{0:.6f}" for ending in endings}
    for row in range(len(rows)):
        for phase, name in enumerate(PHASES):
            lines = []
            for number, ending in enumerate(endings):
                lines += read_lines(rows[row][name], name, ending)
                for item in events.get((row, phase), []):
                    if item[0] == "step":
                        for slicer in GROUPS[name]:
                            lines += step_lines(slicer, item[1], ending)
                    elif item[0] == "dac":
                        for slicer in GROUPS[name]:
                            lines += dac_lines(slicer, item[1], 0, ending)
                    elif item[0] == "zero":
                        lines += zero_lines(item[1], ending)
                    elif item[0] == "centre":
                        for slicer in SLICERS:
                            for kind in ("ones", "zeros"):
                                label, centre = f"{kind}_{slicer}{ending}", f"mid_trimmed_{slicer}{ending}"
                                lines += [f"let lo_{label} = {centre} - {HYSTERESIS_SPAN}",
                                          f"let hi_{label} = {centre} + {HYSTERESIS_SPAN}",
                                          f"let mid_{label} = {centre}", f"let steps_{label} = 0"]
                    else:
                        raise OffsetError(f"unknown event {item}")
                if row + 1 < len(rows):
                    role = rows[row + 1][name]
                    slicer = role[2] if role[0] == "trial" else None
                    level = next_level(role, f"{role[1]}_{slicer}{ending}" if slicer else "")
                    if level is not None and level != present[ending]:
                        lines += move_input(f"c{number}", (level, level))
                        present[ending] = None if level.startswith("$&") else level
            if lines:
                blocks.append((read_time(row, phase), lines))

    # An aborted transient returns to the control block as if paused, and a
    # resume would run it on from there, so a pause short of its time ends
    # the run.
    for order, (time, lines) in enumerate(blocks):
        if order == 0:
            control += [f"stop when time > {time:.6e}", "run"]
        control += [*stopped(order), f"if now < {time:.6e}", "quit", "end", *lines, "delete all"]
        if order + 1 < len(blocks):
            control += [f"stop when time > {blocks[order + 1][0]:.6e}", "resume"]
    return control + end_print("tran_end") + ["rusage traniter tranpoints"], [time for time, _ in blocks]


# ----------------------------------------------------------------------------
# Echoed readings
# ----------------------------------------------------------------------------

def echoed(log, word, label, count):
    """The fields after 'word label' of every line that a run echoed for one label, as numbers."""
    found = re.findall(rf"(?m)^{word} {re.escape(label)} (.*\S)\s*$", log)
    values = []
    for line in found:
        try:
            numbers = [float(field) for field in line.split()]
        except ValueError as error:
            raise OffsetError(f"{label}: unreadable {word} line {line!r}") from error
        if len(numbers) != count or not all(math.isfinite(number) for number in numbers):
            raise OffsetError(f"{label}: {word} line {line!r} does not hold {count} numbers")
        values.append(numbers)
    return values


def latch_state(label, value, vdd):
    """1 where the SR latch's q is high, refused where it is undecided."""
    if abs(value) < 0.2 * vdd:
        raise OffsetError(f"{label}: an SR latch was undecided at a reading ({value:.3g} V)")
    return int(value > 0)


def whole(label, value):
    if value != int(value):
        raise OffsetError(f"{label}: {value} is not a whole number")
    return int(value)


def counted(log, label, vdd, counts=TRIM_COUNTS, decisions=COUNTED):
    """(code, ones, decisions) of every count of the trim search that a run echoed for one slicer."""
    found = echoed(log, "count", label, 4)
    if len(found) != counts * decisions:
        raise OffsetError(f"{label}: the run echoed {len(found)} counted decisions, not {counts * decisions}")
    result = []
    for count in range(counts):
        group = found[count * decisions:(count + 1) * decisions]
        codes = {whole(label, code) for _, _, code, _ in group}
        order = [(whole(label, number), whole(label, index)) for number, index, _, _ in group]
        if order != [(count, index) for index in range(decisions)] or len(codes) != 1:
            raise OffsetError(f"{label}: count {count} was echoed out of order or at more than one code")
        ones = sum(latch_state(label, value, vdd) for _, _, _, value in group)
        result.append((codes.pop(), ones, decisions))
    return result


def replayed(counts):
    """A count function for trim_search that hands out the counts that a run echoed, by name, and refuses a code
    that the run did not count."""
    pending = {name: list(values) for name, values in counts.items()}

    def count(codes):
        found = {}
        for name, code in codes.items():
            if not pending.get(name):
                raise OffsetError(f"{name}: the run counted fewer steps than the search takes")
            echoed_code, ones, decisions = pending[name].pop(0)
            if echoed_code != code:
                raise OffsetError(f"{name}: the run counted code {echoed_code} where the search counts {code}")
            found[name] = (ones, decisions)
        return found
    return count


def searched(counts, finals):
    """The trim search replayed on the echoed counts, by name, with the final code that the run kept checked."""
    result = trim_search(replayed(counts), list(counts))
    for name, found in result.items():
        if len(found["steps"]) != len(counts[name]):
            raise OffsetError(f"{name}: the run counted more steps than the search takes")
        if finals[name] != found["final"]:
            raise OffsetError(f"{name}: the run kept code {finals[name]} where the search ends at {found['final']}")
    return result


def final_code(log, label):
    found = echoed(log, "final", label, 1)
    if len(found) != 1:
        raise OffsetError(f"{label}: the run echoed {len(found)} final codes, not one")
    return whole(label, found[0][0])


def checked_runs(log, label, expected, vdd):
    """Every decision before a hysteresis trial must follow its level."""
    found = echoed(log, "run", label, 2)
    if len(found) != expected:
        raise OffsetError(f"{label}: the run echoed {len(found)} decisions before trials, not {expected}")
    for level, value in found:
        if latch_state(label, value, vdd) != int(level > 0):
            raise OffsetError(f"{label}: a decision at {1e3 * level:+.1f} mV went the other way")
    return len(found)


def hysteresis(after_ones, after_zeros):
    """How far the balance after a run of zeros lies above the balance after a run of ones.

    A slicer that tends to repeat its last decision needs less input to read a one after ones, so its hysteresis
    is positive.
    """
    if not (math.isfinite(after_ones) and math.isfinite(after_zeros)):
        raise OffsetError("a balance after a run is not a number")
    return after_zeros - after_ones


def run_shift(trimmed, after_ones, after_zeros):
    """How far the middle of the two balances after runs lies above the trimmed balance, whose bisection takes
    each trial after the trial before it."""
    if not all(math.isfinite(value) for value in (trimmed, after_ones, after_zeros)):
        raise OffsetError("a balance is not a number")
    return (after_ones + after_zeros) / 2 - trimmed


def unsettled(codes, before, at, least_move=4):
    """The largest share of a code move that a DAC still made in the period before a count's first decision, over
    moves of least_move codes or more.

    codes, before and at hold one entry a count: the code counted and the DAC's output a period ahead of the first
    decision and at it. The move of a count is judged against the output at the count before it. For a DAC that
    settles with one time constant of tau periods, the share is exp(0.3 / tau) - exp(-0.7 / tau) times what is
    left at the decision's edge, 0.40 for the 2.3 periods at tt and 0.31 for the 3.0 at ss.
    """
    if not len(codes) == len(before) == len(at) >= 2:
        raise OffsetError("settling needs a code and two outputs for two counts or more")
    if not all(math.isfinite(value) for value in (*before, *at)):
        raise OffsetError("a DAC output is not a number")
    worst = None
    for index in range(1, len(codes)):
        if abs(codes[index] - codes[index - 1]) < least_move:
            continue
        move = at[index] - at[index - 1]
        if move == 0:
            raise OffsetError(f"the DAC did not move from code {codes[index - 1]} to {codes[index]}")
        share = (at[index] - before[index]) / move
        worst = share if worst is None or abs(share) > abs(worst) else worst
    if worst is None:
        raise OffsetError(f"no code moved by {least_move} or more")
    return worst


def settling(log, label, codes):
    """unsettled() of one slicer's DAC from the outputs that a run echoed."""
    found = echoed(log, "dac", label, 3)
    if len(found) != 2 * len(codes):
        raise OffsetError(f"{label}: the run echoed {len(found)} DAC outputs, not {2 * len(codes)}")
    order = [(whole(label, count), whole(label, index)) for count, index, _ in found]
    if order != [(count, index) for count in range(len(codes)) for index in (0, 1)]:
        raise OffsetError(f"{label}: DAC outputs echoed out of order")
    before = [value for _, index, value in found if index == 0]
    at = [value for _, index, value in found if index == 1]
    return unsettled(codes, before, at)


def stair_decisions(log, label, vdd):
    return [latch_state(label, value, vdd) for _, value in echoed(log, "stair", label, 2)]


class Slicers:
    """The slicer copies of some seeds, run in one folder."""

    def __init__(self, cells, seeds, shifts, modes, header, folder, vdd, shared=None):
        """shared holds the node guesses of an earlier instance with as many seeds; without it, they are made here
        from a nominal copy at the mean common mode of all seeds in modes."""
        self.cells, self.seeds, self.shifts, self.modes = cells, list(seeds), shifts, modes
        self.header, self.folder, self.vdd = header, Path(folder), vdd
        self.folder.mkdir(parents=True, exist_ok=True)
        self.names = [(slicer, seed) for seed in self.seeds for slicer in SLICERS]
        if shared is None:
            zeros = {path: 0.0 for path in shifts[self.seeds[0]]}
            copy, written = slicer_copy(cells, 0, None, zeros, float(np.mean(list(modes.values()))), {})
            path = self.folder / "slicer_nominal.spice"
            path.write_text("\n\n".join(written.values()) + "\n")
            shared = self.settled_guesses(path, copy)
        self.shared = shared

    def settled_guesses(self, path, copy):
        """Node guesses with every SR latch decided, from the end of a one-copy run whose clocks give one pulse.

        The operating point with the clocks low leaves each SR latch balanced, and an operating point of the
        mismatched copies started from there fails its direct Newton attempt and falls back to gmin stepping, at
        about a hundred times the cost. Started from decided latches it converges in a few iterations.
        """
        name = "slicer_guess"
        lines = self.deck("offset: slicers, nominal guesses", path, copy, stop=GUESS_STOP, once=True,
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

    def netlist(self, name):
        written, lines = {}, []
        for number, seed in enumerate(self.seeds):
            copy, written = slicer_copy(self.cells, number, seed, self.shifts[seed], self.modes[seed], written)
            lines += copy
        path = self.folder / f"{name}_cells.spice"
        path.write_text("\n\n".join(written.values()) + "\n")
        return path, lines

    def deck(self, title, subcircuits, copies, stop, control=(), once=False, saved=None, step=MAX_STEP):
        lines = [f"* {title}", f".include \"{self.header}\"", f".include \"{subcircuits}\"", "", "vdd vdd 0 {vdd}",
                 *clock_sources(once=once), "", *copies, "", lane.OPTIONS,
                 f".tran 1p {stop:.6e} 0 {step:.1e}"]
        if saved is not None:
            lines += [".save " + " ".join(f"v({node})" for node in saved[start:start + 8])
                      for start in range(0, len(saved), 8)]
        return lines + [".control", "set wr_singlescale", "set wr_vecnames", *control, "quit", ".endc", ".end"]

    def saved(self):
        """Nodes that the control block reads; saving no others takes a tenth off the run's CPU."""
        nodes = []
        for number in range(len(self.seeds)):
            ending = tail(number)
            nodes += [f"{net}{ending}" for net in LATCH_NETS] + [f"a2_c{number}"]
            nodes += [f"xdfe{ending}.{node}" for pair in (*TRIM_OUTPUTS.values(), *SUMMERS.values()) for node in pair]
        return nodes

    def run(self, name, title, stop, control):
        """The run's log and the step limit that it ran with."""
        path, copies = self.netlist(name)
        for step in (MAX_STEP, *SHORTER_STEPS):
            lines = self.deck(title, path, copies, stop, control, saved=self.saved(), step=step)
            split = lines.index(".control")
            try:
                return run_deck(lines[:split] + guess_lines(self.shared, "slicer guesses") + lines[split:], name,
                                self.folder), step
            except OffsetError as error:
                if "timestep too small" not in str(error).lower() or step == SHORTER_STEPS[-1]:
                    raise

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
    # The run
    # ------------------------------------------------------------------------

    def measure(self, memory=False):
        """Summer gains, balance points at mid-scale, the trim search and balance points at the final codes; with
        memory, the hysteresis and the staircase at the final codes as well."""
        rows, events = plan(memory=memory)
        control, stops = program(rows, events, len(self.seeds), self.gain_control())
        log, step = self.run("run", "offset: trim search and balance points in one transient", stops[-1] + 5e-12,
                             control)
        try:
            check_stops(log, stops)
        except CharacteriseError as error:
            raise OffsetError(str(error)) from error
        gains = self.gains(log)

        untrimmed, trimmed, counts, finals, memories, settle, bands = {}, {}, {}, {}, {}, {}, {}
        trials = sum(1 for row in rows for role in row.values() if role[0] == "run")
        if memory and trials == 0:
            raise OffsetError("the plan holds no hysteresis trial")
        for number, seed in enumerate(self.seeds):
            ending = tail(number)
            for slicer in SLICERS:
                name, label = (slicer, seed), f"{slicer}{ending}"
                untrimmed[name] = balance(log, f"untrimmed_{label}", *UNTRIMMED, self.vdd)
                trimmed[name] = balance(log, f"trimmed_{label}", *TRIMMED, self.vdd)
                counts[name] = counted(log, label, self.vdd)
                finals[name] = final_code(log, label)
                settle[name] = settling(log, label, [code for code, _, _ in counts[name]])
                if not memory:
                    continue
                limits = (trimmed[name] - HYSTERESIS_SPAN, trimmed[name] + HYSTERESIS_SPAN)
                if slicer in HYSTERESIS_SLICERS:
                    memories[name] = (balance(log, f"ones_{label}", limits, HYSTERESIS_STEPS, self.vdd),
                                      balance(log, f"zeros_{label}", limits, HYSTERESIS_STEPS, self.vdd))
                bands[name] = band(MEMORY_LEVELS, stair_decisions(log, label, self.vdd), MEMORY_HOLD)
            for phase in PHASES:
                expected = sum(1 for row in rows if row[phase][0] == "run")
                for slicer in GROUPS[phase]:
                    checked_runs(log, f"{slicer}{ending}", expected, self.vdd)
        found = {"gains": gains, "untrimmed": untrimmed, "search": searched(counts, finals), "trimmed": trimmed,
                 "settle": settle, "step": {seed: step for seed in self.seeds}}
        if memory:
            found |= {"memory": memories, "staircase": bands}
        return found


def end_print(label):
    return [f"let {label} = time[length(time) - 1]", f"print {label}"]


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
    lines.append(f"trimmed_reach_mv = {1e3 * reach(*TRIMMED) * min(slicers['gains'].values()):.3f}")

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
    (slicer, seed), share = worst_of(slicers["settle"])
    lines += [f"trim_unsettled_pct = {100 * abs(share):.2f}",
              f"# least settled: {slicer} slicer, seed {seed}, {100 * share:+.2f}% of a code move made in the period "
              f"before the first counted decision"]
    shorter = sorted(seed for seed, step in slicers["step"].items() if step < MAX_STEP)
    lines.append(f"seeds_at_shorter_step = {len(shorter)}")
    lines += [f"# seed {seed} ran with steps of at most {1e12 * slicers['step'][seed]:g} ps after a time step too "
              f"small at {1e12 * MAX_STEP:g} ps" for seed in shorter]
    gains = list(slicers["gains"].values())
    lines += [f"summer_gain_min = {min(gains):.4f}", f"summer_gain_max = {max(gains):.4f}"]
    if "memory" in slicers:
        lines += hysteresis_report(slicers["memory"], slicers["trimmed"], slicers["gains"])

    every = {}
    for mode, values in front.items():
        lines.append(f"frontend_offset_sigma_{mode}_mv = {1e3 * rms(values.values()):.3f}")
        every.update({(mode, seed): 1e3 * value for seed, value in values.items()})
    (mode, seed), value = worst_of(every)
    lines += [f"frontend_offset_sigma_mv = {max(1e3 * rms(values.values()) for values in front.values()):.3f}",
              f"frontend_offset_worst_mv = {abs(value):.3f}",
              f"# worst front end: {mode} code {FRONTEND_CODES[mode]}, seed {seed}, {value:+.3f} mV"]
    if sensitivity is not None:
        for mode, values in sensitivity.items():
            linear = 1e3 * math.sqrt(sum(value ** 2 for value in values.values()))
            lines.append(f"frontend_linear_sigma_{mode}_mv = {linear:.3f}")
        ranked = sorted(sensitivity["long"].items(), key=lambda item: -abs(item[1]))
        for path, value in ranked[:SHOWN]:
            lines.append(f"# front end, long code, {path} at +1 sigma: {1e3 * value:+.3f} mV")
    if "staircase" in slicers:
        lines += staircase_report(slicers["staircase"], slicers["gains"])
    return lines


def hysteresis_report(memories, trimmed, gains):
    """The worst hysteresis of each slicer kind at the slicer input and the seed that it belongs to, and the worst
    shift of the balances after runs from the trimmed balance."""
    lines = []
    gain = {name: gains[(SUMMER_OF[name[0]], name[1])] for name in memories}
    values = {name: 1e3 * referred(hysteresis(*pair), gain[name]) for name, pair in memories.items()}
    shifts = {name: 1e3 * referred(run_shift(trimmed[name], *pair), gain[name]) for name, pair in memories.items()}
    for kind in SLICERS:
        own = {name: value for name, value in values.items() if name[0] == kind}
        if not own:
            lines.append(f"# memory: the {kind} slicers were not measured")
            continue
        (slicer, seed), value = worst_of(own)
        ones, zeros = memories[(slicer, seed)]
        lines += [f"memory_{kind}_mv = {abs(value):.3f}",
                  f"# worst memory: {kind} slicer, seed {seed}, {value:+.3f} mV (balance {1e3 * ones:+.3f} mV after "
                  f"ones and {1e3 * zeros:+.3f} mV after zeros at the summer input)"]
        (slicer, seed), value = worst_of({name: value for name, value in shifts.items() if name[0] == kind})
        lines += [f"run_shift_{kind}_mv = {abs(value):.3f}",
                  f"# worst shift after runs: {kind} slicer, seed {seed}, {value:+.3f} mV from its trimmed balance"]
    return lines


def staircase_report(bands, gains):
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
                lines.append(f"# staircase: {slicer} slicer, seed {seed}, hysteresis from {1e3 * low * gain:.2f} mV "
                             f"to {most} at the slicer input")
        lines.append(f"staircase_{name}_mv = {least:.3f}")
    lines.append(f"staircase_unresolved = {len(unseen)}")
    lines += [f"# staircase: {case} did not turn within the staircase" for case in unseen]
    return lines


def main():
    parser = argparse.ArgumentParser(description="slicer and front-end offset over fixed mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--memory", action="store_true",
                        help="also measure the error slicers' hysteresis at the final codes and step the input down "
                             "and up there, for each slicer's hysteresis")
    parser.add_argument("--sensitivity", action="store_true",
                        help="also run each front-end device alone at +1 sigma, for its share of the offset")
    options = parser.parse_args()

    folder = Path(options.folder or ROOT / "build" / "offset" / options.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply(options.corner)
    try:
        header = spice.header_file(folder, options.corner)
        cells = library([spice.cells_file(folder).read_text()] + [path.read_text() for path in UPPER])
        shifts = {seed: draws(cells, seed) for seed in SEEDS}

        # two ngspice runs at a time: front end beside its sensitivity, then one seed each
        with ThreadPoolExecutor(max_workers=2) as pool:
            front = pool.submit(frontend_run, cells, SEEDS, shifts, header, folder / "frontend", vdd)
            spread = None
            if options.sensitivity:
                spread = pool.submit(sensitivity_run, cells, header, folder / "frontend", vdd)
            offsets, modes = front.result()
            sensitivity = None if spread is None else spread.result()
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
    print(f"decisions_per_step = {COUNTED}")
    print(f"decisions_skipped = {ZERO_SETTLE + sum(SETTLE)}")
    print(f"# decisions skipped ahead of each count: {ZERO_SETTLE} {' '.join(str(count) for count in SETTLE)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
