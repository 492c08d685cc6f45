# ----------------------------------------------------------------------------
# lane.py    transistor lane bench: PRBS through pads and channel
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner as bench  # noqa: E402
from benches import measure, spice  # noqa: E402
from benches.stimulus import DRIVER_CM, EDGE, OPTIONS, RATE, SWING, UNIT, pwl, pwl_text, table_text  # noqa: E402,F401

ROOT = spice.ROOT
IDLE_UI = 20
TOTAL_UI = 590
CLOCK_EDGE = 15e-12
SETTLE_UI = 30

# From DECISIVE_START_UI into the pattern and for DECISIVE_UI, the threshold
# DAC sits DECISIVE_DROP codes under its trained code (123 mV lower at the
# error slicer at tt), so that every err sample there is decided well clear
# of the ones' level and equals the even data bit. For the next DECISIVE_UI
# it sits at ABOVE_CODE, its top, which lies 36 to 96 mV above the highest
# summer sample of a one in the model at every corner and channel, so that
# every err sample there is zero and differs from the data bit wherever that
# bit is a one. Err lanes that carried the even data slicer would pass the
# first section and fail the second. The threshold feeds the error slicer
# alone. Both sections lie mid-run because the window's last 120 bits hold
# the PRBS's runs of 15 down to 8, over which err samples moved by 2 or 4
# bits still agree 65 to 85% of the time. Samples within DAC_SETTLE of any
# step count in no check. The threshold DAC settles with a time constant of
# 0.40 ns at tt and 0.53 ns at ss, which leaves 0.2% and 0.9% of a step.
DECISIVE_START_UI = 210
DECISIVE_UI = 120
DECISIVE_DROP = 16
ABOVE_CODE = 63
DAC_SETTLE = 2.5e-9
MIDSCALE = 32

# Both sections must agree with the model on every sample. That holds only
# while the model decides each sample by more than the model and the
# transistors differ. Their summer eye heights differ by up to 15 mV at
# any corner, and at the trained code their err samples differ only where
# the model decides by under 3 mV (tt, short channel). A section decided
# by less than ERR_MARGIN therefore fails as not decisive.
ERR_MARGIN = 20e-3

# Capture window at the lane outputs. The gearbox's DFFHQx4 and DFFLQx4 need
# at most 40.2 ps of setup and 64.5 ps of hold at D (the kit's LVT
# sequential Liberty, SS, every data and clock slew), behind a port buffer
# of 19 to 32 ps at SS. The window was set by the RVT x1 flops (55.7 and
# 76.1 ps) and is kept. The flow times the ports through the buffer and the
# clock tree.
SETUP = 60e-12
HOLD = 80e-12

# This window puts the run of 15 ones mid-run. Every such window of PRBS15
# holds 3 or more ones over zeros in its first 127 bits, so the pads' mean
# there is not zero (about 12 mV on the long channel) and the coupling
# capacitors' charge is read as the pads' offset from the bits sent.
PATTERN_START = 32302

UPPER = ["spice/frontend.sp", "spice/dfe.sp", "spice/lane.sp", "spice/clocking.sp", "spice/demux.sp"]
LANES = [f"lane{index}" for index in range(7, -1, -1)]
ERRS = [f"err{index}" for index in range(3, -1, -1)]
OUTPUTS = LANES + ERRS
LANE_PROBES = ({"inp": "inp", "inn": "inn", "ck0": "ck0", "cks0": "xl.cks0", "cks180": "xl.cks180",
                "sep": "xl.xdfe.sep", "sen": "xl.xdfe.sen", "sop": "xl.xdfe.sop", "son": "xl.xdfe.son",
                "de": "xl.de", "do": "xl.do", "ck750": "ck750", "ck1g5": "ck1g5"}
               | {f"out_{name}": name for name in OUTPUTS})
# Block supplies of spice/lane.sp, each read through its zero-volt source
BLOCK_SUPPLIES = {"frontend": "v.xl.vsupply_fe", "dfe": "v.xl.vsupply_dfe",
                  "clocking": "v.xl.vsupply_clk", "demux": "v.xl.vsupply_dmx"}
# Supplies of the DFE's own DACs, inside the dfe supply, so part of its energy
DAC_SUPPLIES = {"even": "v.xl.xdfe.vsupply_dace", "odd": "v.xl.xdfe.vsupply_daco",
                "err": "v.xl.xdfe.vsupply_dacr", "thr": "v.xl.xdfe.vsupply_dact"}
CODE_PORTS = " ".join(f"{prefix}{bit}" for prefix in ("tap", "thr", "ofe", "ofo", "ofr") for bit in range(5, -1, -1))
CTLE_PORTS = " ".join(f"ctle{bit}" for bit in range(5, -1, -1))

# The truncation-error control would take longer steps almost everywhere, so
# the run steps at its limit and the limit sets its cost. A StrongARM's
# cross-coupled pair regenerates with a time constant of 2.4 ps at ff (3.0 ps
# at tt, 4.1 ps at ss), and a trapezoidal step of twice that leaves the
# latch's Newton matrix singular, so a 5 ps limit stopped the ff run on
# slicer clock edges. Each process keeps its limit at or under 0.83 of twice
# its time constant, the ratio that ff runs at, and a corner of any other
# name takes the ff limit.
MAX_STEP = {"ff": 4e-12, "tt": 5e-12, "ss": 5e-12}

# Codes, zero and reset come from the logic's flip-flops, so each drives its
# gates through about the on-resistance of the kit flop's output devices
# (1.9 to 2.7 kohm at tt). From an ideal source those gates draw only
# displacement current, which ngspice holds to abstol, so a step cut short at
# a slicer edge could not converge again.
CODE_DRIVE = 2.2e3


class LaneError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def pattern(count=TOTAL_UI - IDLE_UI, start=PATTERN_START):
    """The PRBS15 window sent, which must hold a run of 15 away from both ends."""
    bits = measure.prbs15(start + count)[start:]
    if measure.longest_run(bits[100:count - 100]) < 15:
        raise LaneError("the PRBS15 window holds no run of 15 away from its ends")
    return start, bits


def clock_points(delay, period, edge, stop, inverted=False):
    """Corners of a clock of 50% duty from low, first rising at delay, to one period past stop."""
    low, high = (1.0, 0.0) if inverted else (0.0, 1.0)
    points = [(0.0, low), (delay, low)]
    start = delay
    while start < stop + period:
        points += [(start + edge, high), (start + period / 2, high), (start + period / 2 + edge, low),
                   (start + period, low)]
        start += period
    return points


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def six_bits(name, value):
    try:
        whole = int(value) == value and not isinstance(value, bool)
    except (TypeError, ValueError):
        whole = False
    if not whole or not 0 <= value < 64:
        raise LaneError(f"code {name} = {value!r} is not six bits")
    return int(value)


def code_sources(codes, threshold_steps=()):
    """Each code bit through CODE_DRIVE to its rail. Each of threshold_steps, (time, code) in time order, moves
    the threshold code at that time, every changing bit switching with the driver's edge."""
    times = [time for time, _ in threshold_steps]
    if times != sorted(times) or len(set(times)) != len(times):
        raise LaneError("the threshold steps are not in time order")
    steps = [(time, six_bits("thr of a step", code)) for time, code in threshold_steps]
    lines = []
    for prefix, key in (("ctle", "ctle"), ("tap", "tap"), ("thr", "thr"), ("ofe", "ofs_even"), ("ofo", "ofs_odd"),
                        ("ofr", "ofs_err")):
        value = six_bits(key, codes[key])
        for bit in range(6):
            level = value >> bit & 1
            rail = "vdd" if level else "0"
            if key == "thr" and any(code >> bit & 1 != level for _, code in steps):
                points, previous = [(0.0, level)], level
                for time, code in steps:
                    points += [(time, previous), (time + EDGE, code >> bit & 1)]
                    previous = code >> bit & 1
                rail = f"{prefix}{bit}_drive"
                lines.append(table_text(f"bc_{prefix}{bit}", rail, points, factor="{vdd}"))
            lines.append(f"rc_{prefix}{bit} {prefix}{bit} {rail} {CODE_DRIVE:g}")
    lines.append(f"rc_zero zero 0 {CODE_DRIVE:g}")
    return lines


def decisive_steps(trained):
    """Times and codes of the threshold's steps into the decisive section, on to the section above the ones, and
    back to the trained code."""
    start = (IDLE_UI + DECISIVE_START_UI) * UNIT
    return [(start, decisive_code(trained)), (start + DECISIVE_UI * UNIT, ABOVE_CODE),
            (start + 2 * DECISIVE_UI * UNIT, six_bits("thr", trained))]


def decisive_code(trained):
    """The threshold code of the decisive section, never under mid-scale, where it would cut into the zeros."""
    return max(six_bits("thr", trained) - DECISIVE_DROP, MIDSCALE)


def flop_loads():
    """Each lane and err output drives one port buffer, and the buffer both of the gearbox's flops."""
    lines = ["* port buffers and gearbox flops, on their own supply so that the lane's energy leaves them out"]
    lines += [f"xg_{name} ck750 {name} vlogic 0 {bench.PORT_LOAD}" for name in OUTPUTS]
    return lines


def step_limit(corner):
    return MAX_STEP.get(corner, min(MAX_STEP.values()))


def deck(channel, codes, levels, clock_delay, stop, folder, header, cells, flops, threshold_steps=(),
         max_step=step_limit(None)):
    half = 1 / 6e9 / 2
    lines = [f"* lane_{channel} bench", f".include \"{header}\"", f".include \"{cells}\"", f".include \"{flops}\""]
    lines += [f".include \"{ROOT / path}\"" for path in UPPER + [f"spice/channel_{channel}.sp"]]
    lines += [
        "",
        "* supplies, reference with 1 Mohm and 1 pF on its line, reset",
        "vdd vdd 0 {vdd}",
        "vlg vlogic 0 {vdd}",
        "iref vdd iref 20u",
        "riref vdd iref 1meg",
        "ciref iref 0 1p",
        "vrst rst0 0 pwl(0 0 200p 0 215p {vdd})",
        f"rrst rst0 rstb {CODE_DRIVE:g}",
        *code_sources(codes, threshold_steps),
        "",
        "* driver: 800 mVppd into 100 ohm, 20 ps edges, 200 fF pads",
        table_text("bdp", "dp0", pwl(levels, IDLE_UI * UNIT), SWING, DRIVER_CM),
        table_text("bdn", "dn0", pwl(levels, IDLE_UI * UNIT), -SWING, DRIVER_CM),
        "rdp dp0 dp 50",
        "rdn dn0 dn 50",
        "cdp dp 0 200f",
        "cdn dn 0 200f",
        f"xch dp dn cp cn channel_{channel}",
        "ccp cp inp 100n",
        "ccn cn inn 100n",
        "",
        "* bench clocks through 50 ohm, 15 ps edges, complementary from the start",
        table_text("bk0", "k0", clock_points(clock_delay, 2 * half, CLOCK_EDGE, stop), factor="{vdd}"),
        table_text("bk1", "k1", clock_points(clock_delay, 2 * half, CLOCK_EDGE, stop, inverted=True), factor="{vdd}"),
        "rk0 k0 ck0 50",
        "rk1 k1 ck180 50",
        "",
        f"xl inp inn ck0 ck180 iref rstb {CTLE_PORTS} {CODE_PORTS} zero {' '.join(OUTPUTS)} ck1g5 ck750 vdd 0 lane",
        "",
        *flop_loads(),
    ]
    vectors = " ".join([f"v({name})" for name in LANE_PROBES.values()]
                       + [f"i({source})" for source in (*BLOCK_SUPPLIES.values(), *DAC_SUPPLIES.values())]
                       + ["i(vdd)"])
    lines += [
        "",
        OPTIONS,
        f".tran 1p {stop:.6e} 0 {max_step:.0e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let run_end = time[length(time) - 1]",
        "print run_end",
        f"linearize {vectors}",
        f"wrdata {folder / 'lane.txt'} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"lane_{channel}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, list(LANE_PROBES)


def simulate(channel, codes, levels, clock_delay, stop, folder, header, cells, flops, threshold_steps=(),
             max_step=step_limit(None)):
    path, names = deck(channel, codes, levels, clock_delay, stop, folder, header, cells, flops, threshold_steps,
                       max_step)
    try:
        log = spice.run(path, folder, timeout=3000)
    except spice.SpiceError as error:
        raise LaneError(str(error)) from error
    check_end(log, stop)
    return read(folder / "lane.txt", stop, names)


def check_end(log, stop):
    """The transient's own last time point. linearize pads a run that stopped early out to its stop time."""
    found = re.findall(r"(?m)^run_end\s*=\s*(\S+)", log)
    if not found:
        raise LaneError("ngspice printed no run_end, so the length of the run is unknown")
    try:
        end = float(found[-1])
    except ValueError as error:
        raise LaneError(f"unreadable run_end {found[-1]!r}") from error
    if end < 0.999 * stop:
        raise LaneError(f"the transient stopped at {end:.4g} s of {stop:.4g} s")


def read(path, stop, names):
    """The linearised waveforms, refused when short, unreadable or not a number."""
    if not path.exists() or path.stat().st_size == 0:
        raise LaneError(f"ngspice wrote no waveforms ({path})")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LaneError(f"unreadable waveforms in {path}: {error}") from error
    columns = len(names) + len(BLOCK_SUPPLIES) + len(DAC_SUPPLIES) + 2
    if data.shape[1] != columns:
        raise LaneError(f"{path} holds {data.shape[1]} columns, not {columns}")
    if not np.all(np.isfinite(data)):
        raise LaneError(f"{path} holds values that are not numbers")
    if data[-1, 0] < 0.999 * stop:
        raise LaneError(f"the run stopped at {data[-1, 0]:.4g} s of {stop:.4g} s")
    waves = {name: data[:, index + 1] for index, name in enumerate(names)}
    for index, block in enumerate((*BLOCK_SUPPLIES, *(f"dac_{name}" for name in DAC_SUPPLIES))):
        waves[f"supply_{block}"] = data[:, len(names) + 1 + index]
    waves["supply"] = -data[:, -1]
    return data[:, 0], waves


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def lane_samples(t, waves, vdd, after):
    """What the gearbox's flops capture at each edge of the word clock, in time order, and the capture margins.

    The falling-edge flop takes the first half-word and the rising-edge flop the second. A lane output that
    crosses half the supply within SETUP before or HOLD after an edge gives level 2, which matches no bit. Returns
    edges, kinds (true at falling edges), levels by output, and the least time from a crossing to the next edge
    and from an edge to the next crossing.
    """
    rising = measure.crossings(t, waves["ck750"], vdd / 2, rising=True)
    falling = measure.crossings(t, waves["ck750"], vdd / 2, rising=False)
    edges = np.sort(np.concatenate((rising, falling)))
    if rising.size < 2:
        raise LaneError("the word clock has fewer than two rising edges")
    edges = edges[(edges > after) & (edges + HOLD < t[-1])]
    if edges.size == 0:
        raise LaneError("no word-clock edge lies inside the compared part of the run")
    kinds = np.isin(edges, falling)
    levels, setup, hold = {}, np.inf, np.inf
    for name in OUTPUTS:
        wave = waves[f"out_{name}"]
        crossings = np.sort(np.concatenate((measure.crossings(t, wave, vdd / 2, rising=True),
                                            measure.crossings(t, wave, vdd / 2, rising=False))))
        level = (measure.sample(t, wave, edges) > vdd / 2).astype(np.int8)
        before = np.searchsorted(crossings, edges)
        last = np.where(before > 0, crossings[np.maximum(before - 1, 0)], -np.inf)
        following = np.where(before < crossings.size, crossings[np.minimum(before, crossings.size - 1)], np.inf)
        level[(edges - last < SETUP) | (following - edges < HOLD)] = 2
        levels[name] = level
        setup = min(setup, float(np.min(edges - last)))
        hold = min(hold, float(np.min(following - edges)))
    return edges, kinds, levels, (setup, hold)


def figures_of(t, waves, bits, vdd, start):
    figure = {}
    pad = waves["inp"] - waves["inn"]
    pad_delay = measure.delay(t, pad, bits[:300], start, UNIT)
    figure["pad_delay_ps"] = pad_delay * 1e12
    opening_window = (t >= start + pad_delay) & (t < start + pad_delay + 127 * UNIT)
    figure["pad_mean_mv"] = 1e3 * float(np.mean(pad[opening_window]))
    arrived = min(len(bits), int((t[-1] - start - pad_delay) / UNIT))
    figure["pad_offset_mv"] = 1e3 * measure.pad_offset(t, pad, bits[:arrived], start, UNIT, pad_delay)

    # what the gearbox's flops captured, against the sent bits
    first = start + pad_delay + SETTLE_UI * UNIT
    edges, kinds, levels, (setup, hold) = lane_samples(t, waves, vdd, first)
    figure["capture_setup_ps"] = setup * 1e12
    figure["capture_hold_ps"] = hold * 1e12
    base = int(np.floor((edges[0] - start - pad_delay) / UNIT))
    data = {lane: levels[lane] for lane in LANES}
    offsets, errors, count = measure.compare_lanes(data, bits, 8, range(base - 80, base + 8))
    figure["errors"] = errors
    figure["bits"] = count
    figure["latency_ui"] = measure.word_latency(edges, kinds, offsets, start, UNIT, pad_delay, len(bits))
    first_falling = int(np.flatnonzero(kinds)[0])
    word_start = min(offset + 8 * first_falling for offset in offsets.values())
    for lane in LANES:
        figure[f"word_bit_{lane}"] = offsets[lane] + 8 * first_falling - word_start
    figure["offsets"] = offsets
    figure["levels"] = levels

    # slicer decisions at their clock edges, for the summer eyes
    for phase, clock, decided in (("even", "cks0", "de"), ("odd", "cks180", "do")):
        clock_edges = measure.crossings(t, waves[clock], vdd / 2)
        clock_edges = clock_edges[clock_edges < t[-1] - UNIT]
        figure[f"edges_{phase}"] = clock_edges
        figure[f"decided_{phase}"] = (measure.sample(t, waves[decided], clock_edges + 0.9 * UNIT) > vdd / 2).astype(np.int8)

    # supply energy over the data part of the run
    figure["energy_pj"] = 1e12 * measure.energy_per_bit(t, waves["supply"], vdd, first, t[-1], RATE)
    for block in BLOCK_SUPPLIES:
        figure[f"energy_{block}_pj"] = 1e12 * measure.energy_per_bit(t, waves[f"supply_{block}"], vdd, first, t[-1],
                                                                     RATE)
    for name in DAC_SUPPLIES:
        figure[f"dac_{name}_ua"] = 1e6 * mean_current(t, waves[f"supply_dac_{name}"], first, t[-1], f"{name} DAC")
    return figure, None


def mean_current(t, current, start, stop, source):
    """Mean current that a supply delivers over the window, refused where it flows back into the supply."""
    try:
        mean = measure.energy_per_bit(t, current, 1.0, start, stop, 1.0)
    except measure.MeasureError as error:
        raise LaneError(f"{source}: {error}") from error
    if not mean > 0:
        raise LaneError(f"the {source} draws {1e6 * mean:.3g} uA from its supply, so its source is reversed")
    return mean


def plot(t, waves, bits, vdd, start, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, clock, plus, minus, name in ((axes[0], "cks0", "sep", "sen", "even"),
                                          (axes[1], "cks180", "sop", "son", "odd")):
        edges = measure.crossings(t, waves[clock], vdd / 2)
        edges = edges[(edges > start + SETTLE_UI * UNIT) & (edges < t[-1] - UNIT)]
        span = np.arange(-UNIT, UNIT, 0.5e-12)
        for edge in edges:
            axis.plot(span * 1e12, 1e3 * np.interp(edge + span, t, waves[plus] - waves[minus]), color="C0", lw=0.3, alpha=0.4)
        axis.axvline(0, color="k", lw=0.5)
        axis.set_xlabel("time from slicer clock edge (ps)")
        axis.set_title(f"{name} summer")
    axes[0].set_ylabel("differential (mV)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Model replay
# ----------------------------------------------------------------------------

def summer_eyes(t, plus_minus, edges, decisions, bits, origin, first, stop):
    """Eyes of the even and odd summer waveforms at their own slicer clock edges, bits found from the decisions.

    origin is the time at which the first bit reaches the pads; the summer lags it by a few UI.
    """
    eyes = []
    for wave, clock_edges, decided in zip(plus_minus, edges, decisions):
        keep = (clock_edges > first) & (clock_edges < stop - 2 * UNIT)
        clock_edges, decided = np.asarray(clock_edges)[keep], np.asarray(decided)[keep]
        guess = int(round((clock_edges[0] - origin) / UNIT))
        offset, _, _ = measure.align(decided, bits, 2, range(guess - 40, guess + 8))
        index = offset + 2 * np.arange(clock_edges.size)
        inside = (index >= 0) & (index < len(bits))
        eyes.append(measure.eye(t, wave, clock_edges[inside], bits[index[inside]], UNIT))
    return measure.worst_eye(eyes)


def err_positions(levels, offsets):
    """Bit carried by each err lane sample at its stated position: err j holds half-word bit 2j, so at half-word k
    it holds bit offsets['lane0'] + 8k + 2j."""
    from model.bitmodel import ERR_BIT
    if "lane0" not in offsets:
        raise LaneError("no bit offset of lane0 to place the err lanes by")
    positions = {}
    for index, name in enumerate(ERRS[::-1]):
        if name not in levels:
            raise LaneError(f"no samples of {name}")
        samples = np.asarray(levels[name])
        if samples.ndim != 1 or not np.all(np.isin(samples, (0, 1, 2))):
            raise LaneError(f"the samples of {name} are not levels 0, 1 or 2")
        positions[name] = int(offsets["lane0"]) + ERR_BIT[index] + 8 * np.arange(samples.size)
    return positions


def error_agreement(levels, offsets, model_errors, shifts=(-4, -2, 0, 2, 4), windows=((-np.inf, np.inf),)):
    """Transistor err lanes against the model's error samples on the same bits, at the stated bit positions.

    Only samples whose stated bit lies in one of windows, each (first, end), count. The same comparison with the
    model's bits moved by whole even bits shows whether another position fits better. Returns percent agreeing and
    samples compared by shift.
    """
    if any(value not in (0, 1) for value in model_errors.values()):
        raise LaneError("the model's error samples are not all 0 or 1")
    positions = err_positions(levels, offsets)
    scores = {}
    for shift in shifts:
        same = total = 0
        for name, stated in positions.items():
            inside = np.zeros(stated.size, dtype=bool)
            for first, end in windows:
                inside |= (stated >= first) & (stated < end)
            bit = stated + shift
            known = inside & np.array([position in model_errors for position in bit], dtype=bool)
            if not np.any(known):
                continue
            expected = np.array([model_errors[position] for position in bit[known]])
            same += int(np.count_nonzero(np.asarray(levels[name])[known] == expected))
            total += int(np.count_nonzero(known))
        if total == 0:
            raise LaneError("no err sample lies on a bit that the model decided")
        scores[shift] = (100.0 * same / total, total)
    return scores


def replay_error_samples(replay, bits, origin, first, stop):
    """The model's error samples by bit index, placed by aligning its even decisions with the bits sent, and the
    time of each one's slicer clock edge."""
    edges = np.asarray(replay["edges_even"])
    keep = (edges > first) & (edges < stop - 2 * UNIT)
    decided = np.asarray(replay["decisions_even"])[keep]
    errors = np.asarray(replay["decisions_err"])[keep]
    guess = int(round((edges[keep][0] - origin) / UNIT))
    offset, _, _ = measure.align(decided, bits, 2, range(guess - 40, guess + 8))
    positions = offset + 2 * np.arange(errors.size)
    return ({int(bit): int(value) for bit, value in zip(positions, errors)},
            {int(bit): float(time) for bit, time in zip(positions, edges[keep])})


def error_margins(replay, blocks, balance, times):
    """The model's summer sample at each error decision less the error slicer's threshold (V), by bit: its sign
    is the decision, its size how clearly it was made."""
    from model.bitmodel.response import window_mean
    positions = sorted(times)
    edges = np.array([times[bit] for bit in positions])
    samples = window_mean(replay["t"], replay["even"], edges + blocks.sampling_delay, blocks.aperture)
    return {bit: float(value) for bit, value in zip(positions, samples - balance)}


def section_bits(times, after):
    """The first bit whose error slicer edge comes at or after this time."""
    later = [bit for bit, time in times.items() if time >= after]
    if not later:
        raise LaneError(f"no error slicer edge of the run comes after {after:.4g} s")
    return min(later)


def err_checks(rx, replay, sent, start, codes, delay, stop, bits, origin, first, err_levels, offsets, steps):
    """The err lanes against the model: on the trained threshold outside the two sections, and inside each on its
    own threshold, which the model applies to the same bits. steps are the threshold's steps as decisive_steps
    gives them. Returns the scores on the trained threshold and, for the sections decisive and above, each one's
    code, scores, least margin (V) of the model's error samples, count of those that the model decided as ones
    and count whose data bit is a one."""
    if len(steps) != 3:
        raise LaneError(f"{len(steps)} threshold steps, not the 3 of the two sections")
    (down, low), (switch, high), (back, _) = steps
    low, high = six_bits("thr of the decisive section", low), six_bits("thr above the ones", high)
    errors, times = replay_error_samples(replay, bits, origin, first, stop)
    scores = error_agreement(err_levels, offsets, errors,
                             windows=((-np.inf, section_bits(times, down)),
                                      (section_bits(times, back + DAC_SETTLE), np.inf)))
    stated = [int(bit) for positions in err_positions(err_levels, offsets).values() for bit in positions]

    sections = {}
    for name, code, begin, end in (("decisive", low, down, switch), ("above", high, switch, back)):
        stepped = dict(codes, thr=code)
        section_replay = rx.replay(sent, start, stepped, delay, stop)
        if not np.array_equal(section_replay["decisions_even"], replay["decisions_even"]):
            raise LaneError("the threshold code moved the model's data decisions")
        section_errors, section_times = replay_error_samples(section_replay, bits, origin, first, stop)
        after, before = section_bits(section_times, begin + DAC_SETTLE), section_bits(section_times, end)
        section_scores = error_agreement(err_levels, offsets, section_errors, windows=((after, before),))

        balance = rx.blocks.error_balance(stepped["thr"], stepped["ofs_err"])
        margins = error_margins(section_replay, rx.blocks, balance, section_times)
        inside = [bit for bit in stated if after <= bit < before and bit in margins]
        if not inside:
            raise LaneError(f"no err sample of the {name} section lies on a bit that the model decided")
        if any((margins[bit] > 0) != bool(section_errors[bit]) for bit in inside):
            raise LaneError(f"the model's {name} error samples disagree with its own summer samples")
        sections[name] = {"code": stepped["thr"], "scores": section_scores,
                          "margin": min(abs(margins[bit]) for bit in inside),
                          "model_ones": sum(section_errors[bit] for bit in inside),
                          "data_ones": sum(int(bits[bit]) for bit in inside)}
    return scores, sections


def err_faults(sections):
    """What keeps the err lanes from passing: each section must agree with the model on every sample at the stated
    position, by a margin of the model's of at least ERR_MARGIN. In the decisive section every moved position
    must agree less. Above the ones the model must decide every sample as a zero, and some of them must lie on
    ones, where the even data slicer would differ."""
    faults = []
    for name in ("decisive", "above"):
        if name not in sections:
            faults.append(f"no {name} section was compared")
            continue
        section = sections[name]
        percent, count = section["scores"][0]
        if percent < 100.0:
            faults.append(f"the err lanes agree with the model on {percent:.1f}% of {count} samples of the {name} "
                          f"section (code {section['code']}), not on all of them")
        if section["margin"] < ERR_MARGIN:
            faults.append(f"the model decides the {name} section (code {section['code']}) by "
                          f"{section['margin'] * 1e3:.1f} mV, under the {ERR_MARGIN * 1e3:g} mV that the check needs")
    if "decisive" in sections:
        scores = sections["decisive"]["scores"]
        moved = [shift for shift in scores if shift and scores[shift][0] >= scores[0][0]]
        if moved:
            faults.append(f"in the decisive section err samples moved by {moved} bits agree as well as at the stated "
                          "position")
    if "above" in sections:
        above = sections["above"]
        if above["model_ones"]:
            faults.append(f"threshold code {above['code']} lies under the ones' peak: the model decides "
                          f"{above['model_ones']} err samples of that section as ones")
        if not above["data_ones"]:
            faults.append("no err sample of the section above the ones lies on a one")
    return faults


def best_shift(scores):
    """The shift that agrees best, the stated position on a tie."""
    return max(scores, key=lambda shift: (scores[shift][0], shift == 0))


def agreement(model, transistor):
    return measure.relative_error_pct(model, transistor)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="transistor lane bench on trained codes")
    parser.add_argument("--channel", choices=("short", "long"), required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the summer eyes to this PNG")
    options = parser.parse_args()

    from model.bitmodel import LANE_BIT, BlockError, Blocks, ModelError, Receiver

    folder = Path(options.folder or ROOT / "build" / "lane" / f"{options.channel}-{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply(options.corner)
    try:
        header = spice.header_file(folder, options.corner)
        cells = spice.cells_file(folder)
        flops = bench.flop_inputs(folder)

        # block runs, model and training at this corner
        figures, _, trained = bench.own_runs(options.channel, folder, header, cells, options.corner, vdd)
        rx = Receiver(Blocks.from_dict(figures), rate=RATE)
        codes = trained["codes"]
        delay = rx.sampling_phase(codes["ctle"])
        cpu_before_lane = cpu_seconds()

        # transistor lane on the trained codes
        start_pattern, bits = pattern()
        levels = 2.0 * bits - 1.0
        start = IDLE_UI * UNIT
        stop = TOTAL_UI * UNIT
        steps = decisive_steps(codes["thr"])
        t, waves = simulate(options.channel, codes, levels, delay, stop, folder, header, cells, flops, steps,
                            step_limit(options.corner))
        result, _ = figures_of(t, waves, bits, vdd, start)
        origin = start + result["pad_delay_ps"] * 1e-12
        first = origin + SETTLE_UI * UNIT
        cpu_lane = cpu_seconds() - cpu_before_lane

        # the same run replayed in the model, noise and jitter off
        replay = rx.replay(levels, start, codes, delay, stop)
        transistor = summer_eyes(t, (waves["sep"] - waves["sen"], waves["sop"] - waves["son"]),
                                 (result.pop("edges_even"), result.pop("edges_odd")),
                                 (result.pop("decided_even"), result.pop("decided_odd")), bits, origin, first, stop)
        model = summer_eyes(replay["t"], (replay["even"], replay["odd"]),
                            (replay["edges_even"], replay["edges_odd"]),
                            (replay["decisions_even"], replay["decisions_odd"]), bits, origin, first, stop)
        scores, sections = err_checks(rx, replay, levels, start, codes, delay, stop, bits, origin, first,
                                      {name: result["levels"][name] for name in ERRS}, result["offsets"], steps)
        result.pop("levels")
    except (LaneError, measure.MeasureError, bench.CornerError, BlockError, ModelError) as problem:
        if isinstance(problem, bench.TrainingFlagged):
            print("\n".join(problem.figures()))
        print(f"lane bench failed: {problem}", file=sys.stderr)
        return 1

    if abs(result["pad_offset_mv"]) > 5:
        print(f"lane bench failed: the pads' differential offset from the bits sent is {result['pad_offset_mv']:.2f} mV, "
              "so the coupling capacitors are not centred", file=sys.stderr)
        return 1
    order = [result[f"word_bit_{lane}"] for lane in LANES[::-1]]
    if order != list(LANE_BIT):
        print(f"lane bench failed: lanes 0 to 7 carry word bits {order}, not {list(LANE_BIT)}", file=sys.stderr)
        return 1

    result.pop("offsets")
    result["summer_eye_mv"] = transistor[0] * 1e3
    result["summer_eye_width_ps"] = transistor[1] * 1e12
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for name, value in codes.items():
        print(f"code_{name} = {value}")
    print(f"train_us = {trained['train_us']:.4f}")
    print(f"clock_delay_ps = {delay * 1e12:.2f}")

    # model against transistors, one eye function on both summer waveforms
    print(f"model_eye_mv = {model[0] * 1e3:.4f}")
    print(f"model_eye_width_ps = {model[1] * 1e12:.4f}")
    print(f"height_error_pct = {agreement(model[0], transistor[0]):.4f}")
    print(f"width_error_pct = {agreement(model[1], transistor[1]):.4f}")
    print(f"err_agreement_pct = {scores[0][0]:.3f}")
    print(f"err_compared = {scores[0][1]}")
    print(f"err_best_shift_bits = {best_shift(scores)}")
    for name in ("decisive", "above"):
        section = sections[name]
        print(f"err_{name}_code = {section['code']}")
        print(f"err_{name}_agreement_pct = {section['scores'][0][0]:.3f}")
        print(f"err_{name}_compared = {section['scores'][0][1]}")
        print(f"err_{name}_best_shift_bits = {best_shift(section['scores'])}")
        print(f"err_{name}_margin_mv = {section['margin'] * 1e3:.2f}")
        print(f"err_{name}_model_ones = {section['model_ones']}")
        print(f"err_{name}_data_ones = {section['data_ones']}")
    # above the ones every sample is a zero, so only the decisive section can place them
    for shift in (-4, -2, 2, 4):
        print(f"err_decisive_shift_{'m' if shift < 0 else 'p'}{abs(shift)}_pct = "
              f"{sections['decisive']['scores'][shift][0]:.3f}")

    print(f"simulated_ui = {TOTAL_UI}")
    print(f"step_limit_ps = {step_limit(options.corner) * 1e12:g}")
    print(f"prbs15_start = {start_pattern}")
    print(f"cpu_lane_s = {cpu_lane:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if options.plot:
        plot(t, waves, bits, vdd, start, options.plot,
             f"make lane: {options.channel} channel, {options.corner}, schematic, {result['bits']} bits compared")

    faults = err_faults(sections)
    for fault in faults:
        print(f"lane bench failed: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
