# ----------------------------------------------------------------------------
# dfe_loop.py    first-tap feedback timing of the half-rate DFE
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner as bench  # noqa: E402
from benches import lane, measure, spice  # noqa: E402
from benches import characterise as blocks  # noqa: E402

ROOT = spice.ROOT
PERIOD = blocks.PERIOD
UNIT = PERIOD / 2
START = blocks.CLOCK_START

TARGET = 0.020
TOLERANCE = 0.004
FRACTION = 0.95
START_FRACTION = 0.10
TAP_CODE = 63
CTLE_CODE = 48

# DC transfer of the summers, differential at the bench source
SWEEP_SPAN = 0.3
SWEEP_STEP = 0.01

# Each copy of the bench has its own clocks and data source. An event is a
# slicer deciding a 20 mV input the other way from its last decision, with
# the other summer's input held for three bits after it (b b' b b b b b).
# Both patterns put each loop through both polarities at the skew that hurts
# it, and once more at the skew that helps it.
COPIES = {
    "early": (-4e-12, "1011111" "1011111" "1" "0100000"),
    "late":  (+4e-12, "1011111" "1" "0100000" "0100000"),
}
LOOPS = {0: "even_odd", 1: "odd_even"}

OPTIONS = blocks.OPTIONS
MAX_STEP = blocks.MAX_STEP
CODE_PORTS = " ".join(blocks.code_nodes(prefix) for prefix in ("tap", "thr", "ofe", "ofo", "ofr"))
PROBES = ("cks0", "cks180", "even", "odd", "de", "do")

# tap DAC mirror drains of both summers, read in the DC run at zero input
SUMMERS = {"even": "xsume", "odd": "xsumo"}
MIRRORS = tuple(f"src{bit}" for bit in range(5, -1, -1))


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def bits_of(pattern):
    if not pattern or set(pattern) - {"0", "1"}:
        raise LoopError(f"pattern {pattern!r} is not a string of bits")
    return np.array([int(bit) for bit in pattern], dtype=np.int8)


def events(bits):
    """Bits k decided on a settled 20 mV input against bit k - 2, whose tap step the other summer takes with its
    input held until its sample of bit k + 3."""
    bits = np.asarray(bits)
    found = []
    for k in range(3, len(bits) - 3):
        window = bits[k - 3:k + 4]
        if window[0] == window[3] and window[1] != window[3] and np.all(window[2:] == window[3]):
            found.append(k)
    return found


def held_points(levels, first_change, unit=UNIT, edge=blocks.DATA_EDGE):
    """PWL points holding levels[0] from time zero, each change centred at first_change + (n - 1)*unit."""
    points = [(0.0, float(levels[0]))]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            middle = first_change + (index - 1) * unit
            if middle - edge / 2 <= points[-1][0]:
                raise LoopError("data edges overlap")
            points += [(middle - edge / 2, float(levels[index - 1])), (middle + edge / 2, float(levels[index]))]
    return points


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def ctle_output(cells):
    """The second CTLE stage's output network: load resistor to vdd and resistor across the outputs."""
    text = Path(cells).read_text()
    body = re.search(r"(?ms)^\.subckt\s+ctle_stage\s.*?^\.ends", text)
    if not body:
        raise LoopError(f"no ctle_stage subcircuit in {cells}")
    across = re.search(r"(?m)^R\S*\s+outp\s+outn\s+\{\s*([0-9.]+[a-zA-Z]*)\s*\*\s*rscale\s*\}", body.group(0))
    if not across:
        raise LoopError("the ctle_stage netlist has no resistor across its outputs")
    return blocks.load_resistor(cells, "ctle_stage"), across.group(1)


def copy_subckt(cells):
    """Gain stage, DFE, slicer clock buffer and SR latch loads of one bench copy, fed from a source with the second
    CTLE stage's output network."""
    load, across = ctle_output(cells)
    outputs = ("de", "deb", "do", "dob", "derr", "derrb")
    return [
        f".subckt dfe_loop_copy gpx gnx ck0 ck180 {CODE_PORTS} zero {' '.join(outputs)} vdd",
        "iref vdd iref 20u",
        "riref vdd iref 1meg",
        "ciref iref 0 1p",
        "xbias iref ibc1 ibc2 ibx ibe ibo vdd 0 bias",
        f"rgp gpx gip {{{load}*rscale}}",
        f"rgn gnx gin {{{load}*rscale}}",
        f"rgx gip gin {{{across}*rscale}}",
        "xgain gip gin gp gn ibx vdd 0 xcc_amp",
        "xbuf ck0 ck180 cks0 cks180 ckr0 ckr180 vdd 0 clk_buf",
        blocks.dfe_ports("gp", "gn", ("cks0", "cks180"), outputs),
        *blocks.latch_loads(blocks.UPPER["demux"], outputs),
        ".ends dfe_loop_copy",
    ]


def copy_line(name, clocks, outputs):
    nodes = [f"gpx_{name}", f"gnx_{name}", *clocks, CODE_PORTS, "zero", *outputs, "vdd"]
    return f"x{name} {' '.join(nodes)} dfe_loop_copy"


def common_mode_deck(header, cells):
    """The front end at rest, for the second CTLE stage's output common mode. The loads carry the same current at
    every code."""
    lines = blocks.preamble("dfe_loop: CTLE output common mode", header, cells, ("frontend",))
    lines += blocks.code_sources("ctle", CTLE_CODE)
    lines += [
        f"xfe inp inn iref {blocks.code_nodes('ctle')} gp gn ibe ibo vdd 0 frontend",
        "rbe ibe 0 1meg",
        "rbo ibo 0 1meg",
        blocks.STRAIGHT_TO_GMIN,
        ".control",
        "op",
        "let gain_in = (v(xfe.c2p) + v(xfe.c2n)) / 2",
        "print gain_in",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def transfer_deck(header, cells, cm, tap):
    """Both summers against the bench source, clocks at rest, the even latch held at one and the odd at zero.

    The odd summer then shows the transfer with its tap from a one, and the even summer with its tap from a zero.
    The latch outputs are held by sources because a latch left to the operating point settles at its balance.
    """
    lines = blocks.preamble("dfe_loop: summer transfer with the latches held", header, cells, ("dfe",),
                            reference=False)
    lines += copy_subckt(cells)
    lines += blocks.lane_codes(tap)
    lines += [
        "vs s 0 0",
        f"bip gpx_dc 0 v = {cm:.6f} + 0.5*v(s)",
        f"bin gnx_dc 0 v = {cm:.6f} - 0.5*v(s)",
        *blocks.quiet_clocks(),
        copy_line("dc", ("ck0", "ck180"), ("de", "deb", "do", "dob", "derr", "derrb")),
        "vde de 0 {vdd}",
        "vdeb deb 0 0",
        "vdo do 0 0",
        "vdob dob 0 {vdd}",
        blocks.STRAIGHT_TO_GMIN,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vs {-SWEEP_SPAN} {SWEEP_SPAN + SWEEP_STEP / 2} {SWEEP_STEP}",
        *blocks.control_end("dc_end", "v(s)"),
        "wrdata transfer.txt v(xdc.xdfe.sep)-v(xdc.xdfe.sen) v(xdc.xdfe.sop)-v(xdc.xdfe.son) "
        + " ".join(f"v(xdc.xdfe.{cell}.{node})" for cell in SUMMERS.values() for node in MIRRORS),
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def loop_deck(header, cells, vdd, cm, levels, tap, deck="loop"):
    """Two copies, each with its own pattern and with ck180 moved by its skew. The SR latches start on each
    pattern's first bit, held by .ic through the operating point."""
    lines = blocks.preamble("dfe_loop: both first-tap loops, ck180 early and late", header, cells, ("dfe",),
                            reference=False)
    lines += copy_subckt(cells)
    lines += blocks.lane_codes(tap)
    starts, probes, length = [], [], None
    first_change = START + blocks.CLOCK_EDGE / 2 + UNIT / 2
    for name, (skew, pattern) in COPIES.items():
        bits = bits_of(pattern)
        if length is not None and len(bits) != length:
            raise LoopError("the copies' patterns differ in length")
        length = len(bits)
        points = held_points([levels[bit] for bit in bits], first_change)
        outputs = [f"{port}_{name}" for port in ("de", "deb", "do", "dob", "derr", "derrb")]
        ck0 = blocks.bench_clocks(START, f"_{name}")
        ck180 = blocks.bench_clocks(START + skew, f"_{name}")
        lines += [
            "",
            f"* ck180 moved {skew * 1e12:+g} ps",
            ck0[0], ck180[1], ck0[2], ck180[3],
            lane.pwl_text(f"vgp_{name}", f"gpx_{name}", points, 0.5, cm),
            lane.pwl_text(f"vgn_{name}", f"gnx_{name}", points, -0.5, cm),
            copy_line(name, (f"ck0_{name}", f"ck180_{name}"), outputs),
        ]
        for true, complement in zip(outputs[::2], outputs[1::2]):
            starts += [f"v({true})={vdd * bits[0]:.4f}", f"v({complement})={vdd * (1 - bits[0]):.4f}"]
        probes += [f"v(x{name}.cks0)", f"v(x{name}.cks180)", f"v(x{name}.xdfe.sep)-v(x{name}.xdfe.sen)",
                   f"v(x{name}.xdfe.sop)-v(x{name}.xdfe.son)", f"v({outputs[0]})", f"v({outputs[2]})"]
    stop = START + length * UNIT + 40e-12
    lines += [
        "",
        ".ic " + " ".join(starts),
        OPTIONS,
        blocks.STRAIGHT_TO_GMIN,
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *blocks.control_end("tran_end", "time"),
        f"wrdata {deck}.txt " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    return lines, stop


def probe_names():
    return [f"{probe}_{name}" for name in COPIES for probe in PROBES]


def drain_names():
    return [f"{summer}_{node}" for summer in SUMMERS for node in MIRRORS]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def drive_levels(source, partner_one, partner_zero, target=TARGET):
    """Bench source levels at which a settled summer reads +target with its tap from a one, and -target with its
    tap from a zero. The tap must subtract the previous decision, so the one level lies above zero and the zero
    level below it."""
    source = np.asarray(source, dtype=float)
    levels = {}
    for bit, curve, goal in ((1, partner_one, target), (0, partner_zero, -target)):
        curve = np.asarray(curve, dtype=float)
        if source.ndim != 1 or curve.shape != source.shape or source.size < 3:
            raise LoopError("a transfer needs equal source and summer vectors of three points or more")
        if not (np.all(np.isfinite(source)) and np.all(np.isfinite(curve))):
            raise LoopError("a transfer holds values that are not numbers")
        if np.any(np.diff(source) <= 0) or np.any(np.diff(curve) <= 0):
            raise LoopError("a summer's transfer does not rise with its input")
        if not curve[0] < goal < curve[-1]:
            raise LoopError(f"the summer never reads {goal * 1e3:+.0f} mV over the swept input")
        levels[bit] = float(np.interp(goal, curve, source))
    if not levels[1] > 0 > levels[0]:
        raise LoopError(f"the tap adds to the previous decision (levels {levels[1]:.4g} and {levels[0]:.4g} V)")
    return levels


def mirror_drains(source, columns, at=0.0):
    """Lowest tap DAC mirror drain of each summer at one source level of the DC run.

    The even summer takes its tap from the odd latch held at zero and the odd summer from the even latch held
    at one, so the two summers hold the tap steered either way.
    """
    source = np.asarray(source, dtype=float)
    if source.ndim != 1 or source.size < 2 or np.any(np.diff(source) <= 0) or not source[0] <= at <= source[-1]:
        raise LoopError("the DC run's source does not rise through the level the drains are read at")
    found = {}
    for summer in SUMMERS:
        values = []
        for node in MIRRORS:
            wave = np.asarray(columns.get(f"{summer}_{node}", []), dtype=float)
            if wave.shape != source.shape or not np.all(np.isfinite(wave)):
                raise LoopError(f"the DC run holds no usable drain voltage {summer}_{node}")
            values.append(float(np.interp(at, source, wave)))
        found[summer] = min(values)
    return found


def corrected_levels(levels, source, partner_one, partner_zero, seen, target=TARGET):
    """Drive levels moved so that the summer reads +target and -target at its sampling edges.

    The transfer is taken with the clocks at rest, and at the edges the summer falls a few millivolts short of it
    after the swing that precedes each decided bit. seen holds the mean sample of the decided ones and zeros of
    a first run, and each level moves by its shortfall over the transfer's slope at that level.
    """
    source = np.asarray(source, dtype=float)
    moved = {}
    for bit, curve, goal in ((1, partner_one, target), (0, partner_zero, -target)):
        curve = np.asarray(curve, dtype=float)
        if bit not in seen or not math.isfinite(seen[bit]) or np.sign(seen[bit]) != np.sign(goal):
            raise LoopError(f"no decided {'one' if bit else 'zero'} of its own sign to correct the drive from")
        slope = float(np.interp(levels[bit], source, np.gradient(curve, source)))
        if not slope > 0:
            raise LoopError("the summer's transfer does not rise at the drive level")
        moved[bit] = float(levels[bit] + (goal - seen[bit]) / slope)
    if not moved[1] > 0 > moved[0]:
        raise LoopError(f"the corrected levels {moved[1]:.4g} and {moved[0]:.4g} V do not straddle zero")
    return moved


def decided_samples(t, waves, vdd, name, bits):
    """Summer samples at the sampling edges of the decided bits of one copy, by polarity."""
    edges = bit_edges(measure.crossings(t, waves[f"cks0_{name}"], vdd / 2, rising=True),
                      measure.crossings(t, waves[f"cks180_{name}"], vdd / 2, rising=True), len(bits))
    summers = (waves[f"even_{name}"], waves[f"odd_{name}"])
    found = {0: [], 1: []}
    for k in events(bits):
        found[int(bits[k])].append(float(measure.sample(t, summers[k % 2], [edges[k]])[0]))
    return found


def bit_edges(even, odd, count):
    """Sampling edge of each bit: even bits on the even slicer clock, odd bits on the odd one."""
    even, odd = np.asarray(even, dtype=float), np.asarray(odd, dtype=float)
    if even.size < (count + 1) // 2 or odd.size < count // 2:
        raise LoopError(f"the slicer clocks rose {even.size} and {odd.size} times, too few for {count} bits")
    edges = np.empty(count)
    edges[0::2] = even[:(count + 1) // 2]
    edges[1::2] = odd[:count // 2]
    spacing = np.diff(edges)
    if np.any(spacing < 0.7 * UNIT) or np.any(spacing > 1.3 * UNIT):
        raise LoopError("the slicer clock edges do not alternate a bit apart")
    return edges


def crossing_after(t, v, level, after, rising, within=UNIT):
    """First crossing of level in the given direction after a time, refused beyond the window."""
    found = measure.crossings(t, v, level, rising=rising)
    found = found[(found > after) & (found <= after + within)]
    if found.size == 0:
        raise LoopError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} within "
                        f"{within * 1e12:.0f} ps after {after * 1e12:.1f} ps")
    return float(found[0])


def step_timing(t, v, decided, sampled, settled, fraction=FRACTION, start_fraction=START_FRACTION, least=1e-3):
    """Start and settling of a step that begins at the deciding edge, judged against its value at the settled
    instant.

    The step starts where it first covers start_fraction of itself. It has settled where the last excursion
    outside the band of 1 - fraction of the step that begins before the sampling edge ends, so a kick from the
    sampling slicer after its edge is left out, and a summer still moving at the edge gives a time after it.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise LoopError("a waveform needs equal, finite time and value vectors")
    if np.any(np.diff(t) <= 0):
        raise LoopError("waveform time does not increase")
    if not t[0] <= decided < sampled < settled <= t[-1]:
        raise LoopError("the deciding edge, the sampling edge and the settled instant must follow each other "
                        "inside the run")
    initial, final = np.interp([decided, settled], t, v)
    step = final - initial
    if not abs(step) >= least:
        raise LoopError(f"the summer steps by only {abs(step) * 1e3:.3g} mV")
    inside = (t > decided) & (t < settled)
    times = np.concatenate(([decided], t[inside], [settled]))
    values = np.concatenate(([initial], v[inside], [final]))
    direction = np.sign(step)

    gone = direction * (values - initial) >= start_fraction * abs(step)
    first = int(np.argmax(gone))
    start = crossing_time(times, values, first, initial + start_fraction * step)

    band = (1 - fraction) * abs(step)
    outside = np.abs(values - final) > band
    before = np.flatnonzero(outside & (times < sampled))
    back = np.flatnonzero(~outside[before[-1] + 1:])
    if back.size == 0:
        raise LoopError("the summer never settles before the settled instant")
    index = before[-1] + 1 + int(back[0])
    edge = final + np.sign(values[index - 1] - final) * band
    settle = crossing_time(times, values, index, edge)
    return {"start": start, "settle": settle, "step": float(step),
            "residual": float(np.interp(sampled, t, v) - final)}


def crossing_time(times, values, index, level):
    """Time at which the segment ending at index crosses level, by linear interpolation."""
    if index == 0:
        return float(times[0])
    low, high = values[index - 1], values[index]
    if high == low:
        return float(times[index])
    share = min(max((level - low) / (high - low), 0.0), 1.0)
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def worst(cases, key, largest=False):
    """The case with the smallest value of key, or the largest."""
    if not cases:
        raise LoopError(f"no case to take the worst {key} from")
    values = [case.get(key) for case in cases]
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise LoopError(f"a case has no finite {key}")
    pick = max if largest else min
    return pick(cases, key=lambda case: case[key])


def copy_figures(t, waves, vdd, name, bits):
    """Decisions, summer samples and tap-step timing of one bench copy."""
    edges = bit_edges(measure.crossings(t, waves[f"cks0_{name}"], vdd / 2, rising=True),
                      measure.crossings(t, waves[f"cks180_{name}"], vdd / 2, rising=True), len(bits))
    summers = (waves[f"even_{name}"], waves[f"odd_{name}"])
    latches = (waves[f"de_{name}"], waves[f"do_{name}"])
    reads = edges + 0.9 * UNIT
    if reads[-1] > t[-1]:
        raise LoopError("the run ends before the last decision can be read")
    decided = np.array([measure.sample(t, latches[k % 2], [reads[k]])[0] > vdd / 2 for k in range(len(bits))])
    if not np.array_equal(decided.astype(np.int8), bits):
        wrong = np.flatnonzero(decided.astype(np.int8) != bits)
        raise LoopError(f"copy {name}: the slicers decided bits {wrong.tolist()} against the pattern")
    samples = np.array([measure.sample(t, summers[k % 2], [edges[k]])[0] for k in range(len(bits))])

    cases = []
    for k in events(bits):
        deciding, receiving = k % 2, (k + 1) % 2
        seen = float(samples[k])
        if abs(abs(seen) - TARGET) > TOLERANCE or np.sign(seen) != 2 * bits[k] - 1:
            raise LoopError(f"copy {name}: bit {k} was decided on {seen * 1e3:+.1f} mV, "
                            f"not {TARGET * 1e3:.0f} mV of its own sign")
        output = crossing_after(t, latches[deciding], vdd / 2, edges[k], rising=bool(bits[k]))
        timing = step_timing(t, summers[receiving], edges[k], edges[k + 1], edges[k + 3])
        cases.append({
            "copy": name, "bit": k, "loop": LOOPS[deciding], "polarity": int(bits[k]), "input": seen,
            "clock_to_output": output - edges[k], "loop_time": timing["settle"] - edges[k],
            "margin": edges[k + 1] - timing["settle"], "tap_settle": timing["settle"] - timing["start"],
            "latch_to_settle": timing["settle"] - output, "step": timing["step"], "residual": timing["residual"],
        })
    return cases, measure.opening(samples[1:], bits[1:]), samples


def figures(cases, eyes):
    """Worst of every case, and of each loop, for printing."""
    found = {
        "timing_margin_ps": worst(cases, "margin")["margin"] * 1e12,
        "eye_mv": min(eyes.values()) * 1e3,
        "loop_time_ps": worst(cases, "loop_time", largest=True)["loop_time"] * 1e12,
        "clock_to_output_ps": worst(cases, "clock_to_output", largest=True)["clock_to_output"] * 1e12,
        "tap_settle_ps": worst(cases, "tap_settle", largest=True)["tap_settle"] * 1e12,
        "latch_to_settle_ps": worst(cases, "latch_to_settle", largest=True)["latch_to_settle"] * 1e12,
    }
    for loop in LOOPS.values():
        mine = [case for case in cases if case["loop"] == loop]
        found[f"timing_margin_{loop}_ps"] = worst(mine, "margin")["margin"] * 1e12
        found[f"loop_time_{loop}_ps"] = worst(mine, "loop_time", largest=True)["loop_time"] * 1e12
    for name, eye in eyes.items():
        found[f"eye_{name}_mv"] = eye * 1e3
    found["decision_input_mv"] = min(abs(case["input"]) for case in cases) * 1e3
    found["tap_step_mv"] = min(abs(case["step"]) for case in cases) * 1e3
    found["residual_mv"] = max(abs(case["residual"]) for case in cases) * 1e3
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(folder, header, cells, vdd, tap=TAP_CODE):
    folder = Path(folder)
    log, _ = blocks.simulate(common_mode_deck(header, cells), "common_mode", folder, {})
    cm = blocks.printed(log, "gain_in")

    blocks.simulate(transfer_deck(header, cells, cm, tap), "transfer", folder, {"dc_end": SWEEP_SPAN})
    source, columns = blocks.table(folder / "transfer.txt", ["even", "odd"] + drain_names())
    levels = drive_levels(source, columns["odd"], columns["even"])
    drains = mirror_drains(source, columns)

    # first run at the transfer's levels, then once more at levels that meet the target at the edges
    lines, stop = loop_deck(header, cells, vdd, cm, levels, tap, "loop_first")
    blocks.simulate(lines, "loop_first", folder, {"tran_end": stop})
    t, waves = blocks.table(folder / "loop_first.txt", probe_names())
    seen = {0: [], 1: []}
    for name, (_, pattern) in COPIES.items():
        for bit, values in decided_samples(t, waves, vdd, name, bits_of(pattern)).items():
            seen[bit] += values
    means = {bit: float(np.mean(values)) if values else float("nan") for bit, values in seen.items()}
    levels = corrected_levels(levels, source, columns["odd"], columns["even"], means)

    lines, stop = loop_deck(header, cells, vdd, cm, levels, tap)
    blocks.simulate(lines, "loop", folder, {"tran_end": stop})
    t, waves = blocks.table(folder / "loop.txt", probe_names())
    cases, eyes = [], {}
    for name, (_, pattern) in COPIES.items():
        found, eyes[name], _ = copy_figures(t, waves, vdd, name, bits_of(pattern))
        cases += found
    return {"common_mode": cm, "levels": levels, "drains": drains, "cases": cases, "figures": figures(cases, eyes)}


def report(result, tap):
    lines = [f"tap_code = {tap}", f"gain_input_cm_v = {result['common_mode']:.4f}",
             f"drive_one_mv = {result['levels'][1] * 1e3:.2f}", f"drive_zero_mv = {result['levels'][0] * 1e3:.2f}",
             f"mirror_drain_min_mv = {min(result['drains'].values()) * 1e3:.1f}",
             "mirror_drain_mv = " + " ".join(f"{summer}:{value * 1e3:.1f}" for summer, value in result["drains"].items())]
    lines += [f"{name} = {value:.2f}" for name, value in result["figures"].items()]
    lines.append("events: copy, bit, loop, polarity, input mV, clock to output, loop time, margin, tap settle ps")
    for case in result["cases"]:
        lines.append(f"  {case['copy']:5s} {case['bit']:3d} {case['loop']:8s} {case['polarity']} "
                     f"{case['input'] * 1e3:+6.1f} {case['clock_to_output'] * 1e12:6.1f} "
                     f"{case['loop_time'] * 1e12:6.1f} {case['margin'] * 1e12:6.1f} {case['tap_settle'] * 1e12:6.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="first-tap feedback timing of the half-rate DFE")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--tap", type=int, default=TAP_CODE, help="tap DAC code (default: full scale)")
    parser.add_argument("--cwire", type=float, help="wire load of every local net, where no $SIGNOFF_HEADER is given")
    options = parser.parse_args()

    folder = Path(options.folder or ROOT / "build" / "dfe_loop" / options.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        blocks.bits_of(options.tap)
        if options.cwire is not None:
            if os.environ.get("SIGNOFF_HEADER"):
                raise LoopError("--cwire is for runs without $SIGNOFF_HEADER")
            header = folder / "header.spice"
            header.write_text(spice.header(options.corner, {"cwire": options.cwire}))
        else:
            header = spice.header_file(folder, options.corner)
        cells = spice.cells_file(folder)
        result = run(folder, header, cells, spice.supply(options.corner), options.tap)
    except (LoopError, blocks.CharacteriseError, bench.CornerError, measure.MeasureError) as problem:
        print(f"dfe_loop failed: {problem}", file=sys.stderr)
        return 1
    print(report(result, options.tap))
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
