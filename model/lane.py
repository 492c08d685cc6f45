# ----------------------------------------------------------------------------
# lane.py    transistor lane bench: PRBS through pads and channel
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice  # noqa: E402

ROOT = spice.ROOT
RATE = 12e9
UNIT = 1 / RATE
IDLE_UI = 20
TOTAL_UI = 700
EDGE = 20e-12
CLOCK_EDGE = 15e-12
SWING = 0.4
DRIVER_CM = 0.35
SETTLE_UI = 30
PULSE_UI = 36
LEAD_UI = 16

# This window puts the run of 15 ones mid-run, and the pads of both channels
# average under 1 mV over the first 127 UI (from the ladders' pulse responses),
# so a charged coupling capacitor stands out.
PATTERN_START = 32302

UPPER = ["spice/frontend.sp", "spice/dfe.sp", "spice/lane.sp", "spice/clocking.sp", "spice/demux.sp"]
LANES = [f"lane{index}" for index in range(7, -1, -1)]
ERRS = [f"err{index}" for index in range(3, -1, -1)]
LANE_PROBES = {"inp": "inp", "inn": "inn", "ck0": "ck0", "cks0": "xl.cks0", "cks180": "xl.cks180",
               "sep": "xl.xdfe.sep", "sen": "xl.xdfe.sen", "sop": "xl.xdfe.sop", "son": "xl.xdfe.son",
               "de": "xl.de", "do": "xl.do", "ck750": "ck750", "ck1g5": "ck1g5"} | {name: name for name in LANES + ERRS}
PHASE_PROBES = {"inp": "inp", "inn": "inn", "ck0": "ck0", "cks0": "cks0", "sep": "xdfe.sep", "sen": "xdfe.sen"}
CODE_PORTS = " ".join(f"{prefix}{bit}" for prefix in ("tap", "thr", "ofe", "ofo", "ofr") for bit in range(5, -1, -1))
CTLE_PORTS = " ".join(f"ctle{bit}" for bit in range(5, -1, -1))

# Each run steps at 5 ps at most, and ngspice's truncation-error control
# takes finer steps on every edge. Against 0.5 ps steps this moved the summer
# output at the slicer clock edges by 2 mV and the edges by 0.4 ps, at a
# fifth of the CPU; 0.5 ps steps put the lane far past its CPU budget.
# The retiming latches hold their state as charge on inverter gates, so the
# operating point has nodes that only off devices reach. A 100 Mohm shunt on
# every node (7 nA at most, a 100 ns time constant on 1 fF against 0.67 ns of
# holding) lets gmin stepping converge at every corner; 1 Gohm failed at ss.
# At ff the long channel's run stopped at 7.5 ns with a time step too small
# after ten Newton iterations; fifty let it pass at the same tolerances.
OPTIONS = ".options reltol=2e-3 vntol=1e-5 rshunt=1e8 itl4=50"
MAX_STEP = 5e-12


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


def pwl(levels, start, unit=UNIT, edge=EDGE):
    """Points of an NRZ of levels from start on, each edge centred on its bit boundary."""
    points = [(0.0, 0.0), (start - edge / 2, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        if level != previous:
            boundary = start + index * unit
            if boundary - edge / 2 > points[-1][0]:
                points.append((boundary - edge / 2, previous))
            points.append((boundary + edge / 2, level))
            previous = level
    return points


def pwl_text(name, node, points, scale, offset):
    words = " ".join(f"{time:.6e} {offset + scale * value:.6f}" for time, value in points)
    return f"{name} {node} 0 pwl({words})"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_sources(codes):
    lines = []
    for prefix, key in (("ctle", "ctle"), ("tap", "tap"), ("thr", "thr"), ("ofe", "ofs_even"), ("ofo", "ofs_odd"),
                        ("ofr", "ofs_err")):
        value = int(codes[key])
        if not 0 <= value < 64:
            raise LaneError(f"code {key} = {value} is not six bits")
        for bit in range(6):
            level = "{vdd}" if value >> bit & 1 else "0"
            lines.append(f"vc_{prefix}{bit} {prefix}{bit} 0 {level}")
    lines.append("vc_zero zero 0 0")
    return lines


def deck(channel, codes, levels, clock_delay, stop, folder, header, cells, kind="lane"):
    half = 1 / 6e9 / 2
    probes = LANE_PROBES if kind == "lane" else PHASE_PROBES
    lines = [f"* lane_{channel} {kind} bench", f".include \"{header}\"", f".include \"{cells}\""]
    lines += [f".include \"{ROOT / path}\"" for path in UPPER + [f"spice/channel_{channel}.sp"]]
    lines += [
        "",
        "* supply, reference with 1 Mohm and 1 pF on its line, reset",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        "riref vdd iref 1meg",
        "ciref iref 0 1p",
        "vrst rstb 0 pwl(0 0 200p 0 215p {vdd})",
        *code_sources(codes),
        "",
        "* driver: 800 mVppd into 100 ohm, 20 ps edges, 200 fF pads",
        pwl_text("vdp", "dp0", pwl(levels, IDLE_UI * UNIT), SWING, DRIVER_CM),
        pwl_text("vdn", "dn0", pwl(levels, IDLE_UI * UNIT), -SWING, DRIVER_CM),
        "rdp dp0 dp 50",
        "rdn dn0 dn 50",
        "cdp dp 0 200f",
        "cdn dn 0 200f",
        f"xch dp dn cp cn channel_{channel}",
        "ccp cp inp 100n",
        "ccn cn inn 100n",
        "",
        "* bench clocks through 50 ohm, 15 ps edges, complementary from the start",
        f"vk0 k0 0 pulse(0 {{vdd}} {clock_delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half - CLOCK_EDGE:.6e} {2 * half:.6e})",
        f"vk1 k1 0 pulse({{vdd}} 0 {clock_delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {half - CLOCK_EDGE:.6e} {2 * half:.6e})",
        "rk0 k0 ck0 50",
        "rk1 k1 ck180 50",
        "",
    ]
    if kind == "lane":
        lines.append(f"xl inp inn ck0 ck180 iref rstb {CTLE_PORTS} {CODE_PORTS} zero {' '.join(LANES + ERRS)} ck1g5 ck750 vdd 0 lane")
    else:
        lines += [f"xfe inp inn iref {CTLE_PORTS} gp gn ibe ibo vdd 0 frontend",
                  "xbuf ck0 ck180 cks0 cks180 ckr0 ckr180 vdd 0 clk_buf",
                  f"xdfe gp gn cks0 cks180 ibe ibo {CODE_PORTS} zero de deb do dob derr derrb vdd 0 dfe"]
    vectors = " ".join(f"v({name})" for name in probes.values()) + " i(vdd)"
    lines += [
        "",
        OPTIONS,
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.0e}",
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
    return path, list(probes)


def simulate(channel, codes, levels, clock_delay, stop, folder, header, cells, kind="lane"):
    path, names = deck(channel, codes, levels, clock_delay, stop, folder, header, cells, kind)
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
    if data.shape[1] != len(names) + 2:
        raise LaneError(f"{path} holds {data.shape[1]} columns, not {len(names) + 2}")
    if not np.all(np.isfinite(data)):
        raise LaneError(f"{path} holds values that are not numbers")
    if data[-1, 0] < 0.999 * stop:
        raise LaneError(f"the run stopped at {data[-1, 0]:.4g} s of {stop:.4g} s")
    waves = {name: data[:, index + 1] for index, name in enumerate(names)}
    waves["supply"] = -data[:, -1]
    return data[:, 0], waves


# ----------------------------------------------------------------------------
# Sampling phase
# ----------------------------------------------------------------------------

def sampling_phase(channel, codes, folder, header, cells, vdd):
    """Clock delay that puts the slicer clock edge midway across an isolated one at the summer output.

    The midpoint of the pulse's half-height crossings stays at the centre of the bit where the gain stage limits,
    where the peak of a flattened pulse does not.
    """
    levels = -np.ones(PULSE_UI)
    levels[LEAD_UI] = 1
    quiet = dict(codes, tap=0)
    start = IDLE_UI * UNIT
    stop = start + len(levels) * UNIT
    t, waves = simulate(channel, quiet, levels, 0.0, stop, folder, header, cells, kind="phase")
    summer = waves["sep"] - waves["sen"]
    launch = start + LEAD_UI * UNIT
    window = (t > launch) & (t < stop)
    baseline = float(np.median(summer[window]))
    top = int(np.argmax(np.where(window, summer, -np.inf)))
    half = (baseline + summer[top]) / 2
    before = np.flatnonzero((summer[:top] < half) & window[:top])
    after = np.flatnonzero((summer[top:] < half) & window[top:])
    if not before.size or not after.size:
        raise LaneError("the isolated one never rose above half its height at the summer output")
    peak = float(t[before[-1]] + t[top + after[0]]) / 2
    bench_edges = measure.crossings(t, waves["ck0"], vdd / 2)
    slicer_edges = measure.crossings(t, waves["cks0"], vdd / 2)
    buffer = float(np.median([slicer_edges[slicer_edges > edge][0] - edge for edge in bench_edges[2:-2]]))
    return (peak - launch - buffer - CLOCK_EDGE / 2) % UNIT + UNIT, peak - launch, buffer


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def lane_samples(t, waves, vdd, after):
    """Lane levels at both edges of the word clock, which fall in the middle of the lane data."""
    rising = measure.crossings(t, waves["ck750"], vdd / 2, rising=True)
    falling = measure.crossings(t, waves["ck750"], vdd / 2, rising=False)
    edges = np.sort(np.concatenate((rising, falling)))
    edges = edges[(edges > after) & (edges < t[-1] - 10e-12)]
    kinds = np.isin(edges, falling)
    levels = {lane: (measure.sample(t, waves[lane], edges) > vdd / 2).astype(np.int8) for lane in LANES + ERRS}
    return edges, kinds, levels


def figures(t, waves, bits, vdd, start, pad_delay_guess=None):
    figure = {}
    pad = waves["inp"] - waves["inn"]
    pad_delay = measure.delay(t, pad, bits[:300], start, UNIT)
    figure["pad_delay_ps"] = pad_delay * 1e12
    opening_window = (t >= pad_delay) & (t < pad_delay + 127 * UNIT)
    figure["pad_mean_mv"] = 1e3 * float(np.mean(pad[opening_window]))

    # lanes against the sent bits
    first = start + pad_delay + SETTLE_UI * UNIT
    edges, kinds, levels = lane_samples(t, waves, vdd, first)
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

    # summer eyes at the slicer clock edges
    eyes = []
    for clock, plus, minus, decided in (("cks0", "sep", "sen", "de"), ("cks180", "sop", "son", "do")):
        clock_edges = measure.crossings(t, waves[clock], vdd / 2)
        clock_edges = clock_edges[(clock_edges > first) & (clock_edges < t[-1] - 2 * UNIT)]
        after = (measure.sample(t, waves[decided], clock_edges + 0.9 * UNIT) > vdd / 2).astype(np.int8)
        guess = int(round((clock_edges[0] - start - pad_delay) / UNIT))
        offset, _, _ = measure.align(after, bits, 2, range(guess - 30, guess + 4))
        index = offset + 2 * np.arange(clock_edges.size)
        keep = index < len(bits)
        eyes.append(measure.eye(t, waves[plus] - waves[minus], clock_edges[keep], bits[index[keep]], UNIT))
    height, width = measure.worst_eye(eyes)
    figure["summer_eye_mv"] = height * 1e3
    figure["summer_eye_width_ps"] = width * 1e12

    # supply energy over the data part of the run
    figure["energy_pj"] = 1e12 * measure.energy_per_bit(t, waves["supply"], vdd, first, t[-1], RATE)
    return figure, eyes


def clock_to_output(t, waves, vdd, first):
    """Even data slicer: slicer clock edge to its SR latch output crossing half supply, where the decision changes."""
    edges = measure.crossings(t, waves["cks0"], vdd / 2)
    edges = edges[(edges > first) & (edges < t[-1] - UNIT)]
    before = measure.sample(t, waves["de"], edges - 0.1 * UNIT) > vdd / 2
    after = measure.sample(t, waves["de"], edges + 0.9 * UNIT) > vdd / 2
    rising = measure.crossings(t, waves["de"], vdd / 2, rising=True)
    falling = measure.crossings(t, waves["de"], vdd / 2, rising=False)
    delays = []
    for edge, old, new in zip(edges, before, after):
        if old != new:
            crossings = rising if new else falling
            delays.append(crossings[crossings > edge][0] - edge)
    return delays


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
# Main
# ----------------------------------------------------------------------------

def cells_file(folder):
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    netlists = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not netlists:
        raise LaneError("no cell netlists in build/xschem: run make netlists")
    path = folder / "cells.spice"
    path.write_text("\n".join(plain_subcircuit(netlist.read_text()) for netlist in netlists))
    return path


def plain_subcircuit(text):
    """A cell netlist as an includable subcircuit: xschem may comment out its top .subckt and ends with .end."""
    lines = []
    for line in text.splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        elif line.startswith("*+") and lines and lines[-1].startswith((".subckt", "+")):
            line = "+" + line[2:]
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def header_file(folder, corner):
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    path = folder / "header.spice"
    path.write_text(spice.header(corner))
    return path


def main():
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("--channel", choices=("short", "long"), required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cells", help="netlist of the cells (default: $SIGNOFF_NETLIST or build/xschem)")
    parser.add_argument("--plot", help="write the summer eyes to this PNG")
    options = parser.parse_args()

    folder = Path(options.folder or ROOT / "build" / "lane" / f"{options.channel}-{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with open(ROOT / "model" / "codes.toml", "rb") as handle:
        codes = tomllib.load(handle)[options.channel]
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[options.corner]["vdd"])
    header = header_file(folder, options.corner)
    cells = Path(options.cells).resolve() if options.cells else cells_file(folder)

    try:
        delay, peak, buffer = sampling_phase(options.channel, codes, folder / "phase", header, cells, vdd)
        print(f"pulse_peak_ps = {peak * 1e12:.2f}")
        print(f"clock_buffer_ps = {buffer * 1e12:.2f}")
        print(f"clock_delay_ps = {delay * 1e12:.2f}")

        start_pattern, bits = pattern()
        levels = 2.0 * bits - 1.0
        start = IDLE_UI * UNIT
        stop = TOTAL_UI * UNIT
        t, waves = simulate(options.channel, codes, levels, delay, stop, folder, header, cells)
        result, _ = figures(t, waves, bits, vdd, start)
        delays = clock_to_output(t, waves, vdd, start + result["pad_delay_ps"] * 1e-12 + SETTLE_UI * UNIT)
    except (LaneError, measure.MeasureError) as problem:
        print(f"lane bench failed: {problem}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime
    if abs(result["pad_mean_mv"]) > 5:
        print(f"lane bench failed: the pads' mean differential over the first 127 UI is {result['pad_mean_mv']:.2f} mV, "
              "so the coupling capacitors are not centred", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if delays:
        print(f"slicer_clock_to_output_ps = {1e12 * max(delays):.3f}")
        print(f"slicer_clock_to_output_median_ps = {1e12 * float(np.median(delays)):.3f}")
    print(f"simulated_ui = {TOTAL_UI}")
    print(f"prbs15_start = {start_pattern}")
    print(f"cpu_s = {cpu:.1f}")
    if options.plot:
        plot(t, waves, bits, vdd, start, options.plot,
             f"make lane: {options.channel} channel, {options.corner}, schematic, {result['bits']} bits compared")
    return 0


if __name__ == "__main__":
    sys.exit(main())
