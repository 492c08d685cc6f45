#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# xcc_sweep.py    gain stage hysteresis sweep over corners
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import re
import shutil
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "xcc_sweep.sp"
NETLIST = ROOT / "build" / "xschem" / "xcc_amp.spice"
SUMMER = ROOT / "build" / "xschem" / "dfe_summer.spice"
RUNS = ROOT / "build" / "xcc" / "sweep"

CORNERS = ("tt", "ss", "ff")
RSCALES = (0.8, 1.2)
COMMON_MODES = (0.34, 0.38)
FULL_SWING = 0.150

# R1 limits. A latch jumps by hundreds of mV, while the 80 ns passes lag by
# about 1 mV. Vds1 is held at full swing at the slow corner.
HYSTERESIS_MAX = 0.002
VDS_MIN = 0.120
LOOP_GAIN_MAX = 0.5
COMPRESSION_MAX_DB = 1.0
BANDWIDTH_MIN = 9e9
EXTREME_MIN = 0.19

# The output CM window holds at the slow corner's supply and scales with the
# supply elsewhere, as the summers' own CM loop does.
OUTPUT_CM = (0.500, 0.530)
OUTPUT_CM_VDD = 0.665

# Summers on the stage's output, over the full swing
SUMMER_TAIL_MIN = 0.100
SUMMER_SATURATION_MIN = 0.0

# Mismatch is a threshold shift on every device of xcc_amp, delvtrand in
# BSIM-CMG, drawn with sigma 20 mV/sqrt(nfin) in netlist order.
SEEDS = (1, 2, 3, 4)
SIGMA_VT = 0.020


class SweepError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def _pass(inputs, outputs):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 2:
        raise SweepError("a pass needs equal input and output vectors of two points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SweepError("a pass holds a value that is not a number")
    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise SweepError("the input of a pass does not move one way")
    order = np.argsort(inputs)
    return inputs[order], outputs[order]


def hysteresis(up_in, up_out, down_in, down_out):
    """Largest output difference between two passes at equal input, over the input range both cover."""
    up_in, up_out = _pass(up_in, up_out)
    down_in, down_out = _pass(down_in, down_out)
    low, high = max(up_in[0], down_in[0]), min(up_in[-1], down_in[-1])
    if high <= low:
        raise SweepError("the two passes share no input range")
    grid = np.union1d(up_in, down_in)
    grid = grid[(grid >= low) & (grid <= high)]
    return float(np.max(np.abs(np.interp(grid, up_in, up_out) - np.interp(grid, down_in, down_out))))


def compression_db(inputs, outputs, swing=FULL_SWING, span=0.005):
    """Gain lost at an output of +-swing against the slope through zero, worst side, in dB."""
    inputs, outputs = _pass(inputs, outputs)
    if inputs[0] > -span or inputs[-1] < span:
        raise SweepError("the pass does not cross zero input")
    slope = (np.interp(span, inputs, outputs) - np.interp(-span, inputs, outputs)) / (2 * span)
    if slope <= 0:
        raise SweepError("the transfer does not rise through zero")

    # walk out from zero input to the first point past each swing
    zero = int(np.searchsorted(inputs, 0.0))
    worst = 0.0
    for level, walk in ((swing, range(zero, inputs.size)), (-swing, range(zero - 1, -1, -1))):
        previous = None
        for index in walk:
            if (outputs[index] - level) * np.sign(level) >= 0:
                break
            previous = index
        else:
            raise SweepError("the output never reaches the full swing")
        if previous is None:
            raise SweepError("the pass is too coarse near zero input")
        x0, x1, y0, y1 = inputs[previous], inputs[index], outputs[previous], outputs[index]
        needed = x0 + (level - y0) * (x1 - x0) / (y1 - y0)
        worst = max(worst, 20 * np.log10(slope * needed / level))
    return float(worst)


def corner_frequency(frequency, response):
    """-3 dB frequency against the first point, interpolated in log frequency and dB."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=float)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise SweepError("a response needs equal frequency and magnitude vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise SweepError("a response holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SweepError("the frequencies do not rise from above zero")
    if np.any(response <= 0):
        raise SweepError("a magnitude is not above zero")

    target = -10 * np.log10(2)
    level = 20 * np.log10(response / response[0])
    below = np.nonzero(level < target)[0]
    if below.size == 0:
        raise SweepError(f"no -3 dB point below {frequency[-1]:.3g} Hz")
    index = below[0]
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = level[index - 1], level[index]
    return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def extremes(inputs, vds_p, vds_n, reach=EXTREME_MIN):
    """Smaller Vds1 of the pair at the positive and at the negative input extreme of a sweep."""
    inputs, vds_p, vds_n = (np.asarray(values, dtype=float) for values in (inputs, vds_p, vds_n))
    if inputs.ndim != 1 or inputs.size < 3 or inputs.shape != vds_p.shape or inputs.shape != vds_n.shape:
        raise SweepError("a sweep needs equal input and Vds vectors of three points or more")
    if not all(np.all(np.isfinite(values)) for values in (inputs, vds_p, vds_n)):
        raise SweepError("a sweep holds a value that is not a number")
    if inputs.max() < reach or inputs.min() > -reach:
        raise SweepError(f"the sweep does not reach +-{1000 * reach:g} mV")
    high = inputs >= inputs.max() - 1e-6
    low = inputs <= inputs.min() + 1e-6
    return (float(min(vds_p[high].min(), vds_n[high].min())),
            float(min(vds_p[low].min(), vds_n[low].min())))


def output_cm_window(vdd):
    """The output CM window at a supply, in V."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise SweepError(f"no window at a supply of {vdd} V")
    return tuple(limit * vdd / OUTPUT_CM_VDD for limit in OUTPUT_CM)


def output_cm_margin(level, vdd):
    """Distance of an output CM inside its window at a supply, in V, negative outside."""
    low, high = output_cm_window(vdd)
    return float(min(level - low, high - level))


def supply_of(header):
    """The vdd parameter of a corner header."""
    found = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header)
    if len(found) != 1:
        raise SweepError("the corner header does not give vdd once")
    return float(found[0])


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def draws(lines, seed, sigma=SIGMA_VT):
    """Threshold offset of every device, in V, by instance name."""
    random = np.random.default_rng(seed)
    offsets = {}
    for _, words in _devices(lines):
        if any(word.lower().startswith("delvtrand=") for word in words):
            raise SweepError(f"{words[0]} already carries delvtrand")
        fins = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
        if len(fins) != 1 or not re.fullmatch(r"[1-9][0-9]*", fins[0]):
            raise SweepError(f"{words[0]} has no integer nfin")
        offsets[words[0]] = float(random.normal(0.0, sigma / np.sqrt(int(fins[0]))))
    if not offsets:
        raise SweepError("no device to draw for")
    return offsets


def with_mismatch(lines, offsets):
    """The cell's lines with each device's delvtrand appended."""
    devices = dict((index, words) for index, words in _devices(lines))
    if sorted(words[0] for words in devices.values()) != sorted(offsets):
        raise SweepError("the draws do not match the devices of the cell")
    return [" ".join(devices[index] + [f"delvtrand={offsets[devices[index][0]]:.6e}"]) if index in devices else line
            for index, line in enumerate(lines)]


# ----------------------------------------------------------------------------
# Cells from the netlist
# ----------------------------------------------------------------------------

def _cell(netlist):
    text = Path(netlist).read_text()
    found = re.search(r"(?ms)^\*{0,2}\.subckt\s+xcc_amp\s+(.*?)$(.*?)^\*{0,2}\.ends", text)
    if not found:
        raise SweepError(f"no xcc_amp subcircuit in {netlist}")
    ports = found.group(1).split()
    if ports != ["inp", "inn", "outp", "outn", "ibias", "vdd", "vss"]:
        raise SweepError(f"xcc_amp ports are {ports}")
    lines = [line for line in found.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return ports, lines


def _devices(lines):
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[0][0].upper() == "N":
            devices.append((index, words))
    return devices


def cells(netlist, seed=None):
    """The probe and opened copies of xcc_amp, as SPICE text, with a seed's mismatch if one is given."""
    ports, lines = _cell(netlist)
    if seed is not None:
        lines = with_mismatch(lines, draws(lines, seed))
    devices = _devices(lines)

    inputs = {words[2]: words for _, words in devices if words[2] in ("inp", "inn")}
    cascodes = {words[1]: (index, words) for index, words in devices if words[1] in ("outp", "outn")}
    if sorted(inputs) != ["inn", "inp"] or sorted(cascodes) != ["outn", "outp"]:
        raise SweepError("cannot find the input pair and the cascodes of xcc_amp")
    inner = {inputs[side][index] for side in ("inp", "inn") for index in (1, 3)}
    if len(inner) != 4 or inner & set(ports):
        raise SweepError("the input pair's drains and sources are not four internal nets")
    return_n, return_p = cascodes["outn"][1][2], cascodes["outp"][1][2]
    if return_n in ports or return_p in ports:
        raise SweepError("a cascode gate is not an internal net")

    # The pair is degenerated between split tails, so each device's Vds is
    # taken to its own source.
    probe = [".subckt xcc_amp_probe " + " ".join(ports) +
             f" {inputs['inp'][1]} {inputs['inn'][1]} {inputs['inp'][3]} {inputs['inn'][3]} {return_n} {return_p}"]
    probe += lines + [".ends"]

    opened = list(lines)
    for side, drive in (("outn", "drive_n"), ("outp", "drive_p")):
        index, words = cascodes[side]
        opened[index] = " ".join(words[:2] + [drive] + words[3:])
    opened = [".subckt xcc_amp_open " + " ".join(ports) + f" drive_n drive_p {return_n} {return_p}"]\
        + opened + [".ends"]
    return "\n".join(probe + [""] + opened) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _columns(path, count):
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SpiceError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise spice.SpiceError(f"{path} holds {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def measure(corner, rscale, vcm, netlist=NETLIST, summer=SUMMER, runs=RUNS, seed=None):
    name = f"{corner}_r{rscale:g}_cm{vcm:g}" + ("" if seed is None else f"_s{seed}")
    folder = Path(runs).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(corner, {"rscale": rscale})
    vdd = supply_of(header)
    (folder / "corner.inc").write_text(header + f".param vcm={vcm}\n")
    (folder / "cells.inc").write_text(cells(netlist, seed) + "\n" + Path(summer).read_text())
    shutil.copy(DECK, folder / DECK.name)
    spice.run(folder / DECK.name, folder)

    _, rest = _columns(folder / "rest.txt", 11)
    outp, outn, drain_p, drain_n, source_p, source_n, open_n, open_p, closed_n, closed_p, supply = (v[0] for v in rest)
    if max(abs(open_n - closed_n), abs(open_p - closed_p)) > 1e-3:
        raise SweepError(f"{folder.name}: the opened copy left the operating point")

    frequency, (loop, _, gain, plain) = _columns(folder / "ac.txt", 4)
    corners_hz = [corner_frequency(frequency, response) for response in (gain, plain)]
    low = gain[0]

    time, (vin, vout, vds_p, vds_n, *summers) = _columns(folder / "sweep.txt", 10)
    apex = int(np.argmax(vin))
    if not (0 < apex < time.size - 1) or vin[apex] < 0.19 or min(vin[0], vin[-1]) > -0.19:
        raise SweepError(f"{folder.name}: the sweep did not reach +-200 mV")
    up, down = slice(0, apex + 1), slice(apex, None)
    vds_high, vds_low = extremes(vin, vds_p, vds_n)
    within = np.abs(vout) <= FULL_SWING

    # Compression is read about the output at zero input, so that a seed's
    # offset does not count as lost gain.
    offset_up = float(np.interp(0.0, vin[up], vout[up]))
    if not np.any(within) or not all(np.all(np.isfinite(values[within])) for values in summers):
        raise SweepError(f"{folder.name}: no summer figures over the full swing")
    output_cm = (outp + outn) / 2

    found = {
        "gain": float(low),
        "bandwidth_ghz": float(corners_hz[0] / 1e9),
        "plain_gain": float(plain[0]),
        "plain_bandwidth_ghz": float(corners_hz[1] / 1e9),
        "peaking_db": float(20 * np.log10(np.max(gain) / low)),
        "output_cm_mv": 1000 * output_cm,
        "vdd": vdd,
        "output_cm_margin_mv": 1000 * output_cm_margin(output_cm, vdd),
        "summer_tail_mv": 1000 * float(min(np.min(values[within]) for values in summers[:2])),
        "summer_saturation_mv": 1000 * float(min(np.min(values[within]) for values in summers[2:])),
        "supply_ma": -1000 * supply,
        "loop_gain": float(loop[0]),
        "hysteresis_mv": 1000 * hysteresis(vin[up], vout[up], vin[down], vout[down]),
        "vds_high_mv": 1000 * vds_high,
        "vds_low_mv": 1000 * vds_low,
        "offset_mv": 1000 * (outp - outn),
        "vds_swing_mv": 1000 * float(min(np.min(vds_p[within]), np.min(vds_n[within]))),
        "vds_rest_mv": 1000 * float(min(drain_p - source_p, drain_n - source_n)),
        "swing_mv": (1000 * float(vout[apex]), 1000 * float(vout[0])),
        "compression_db": compression_db(vin[up], vout[up] - offset_up),
    }
    return found


def faults(corner, found):
    """The R1 limits that a sweep's figures miss."""
    missed = []
    if found["hysteresis_mv"] > 1000 * HYSTERESIS_MAX:
        missed.append("hysteresis")
    if corner == "ss" and found["vds_swing_mv"] < 1000 * VDS_MIN:
        missed.append("Vds1 at full swing")
    if not 0 <= found["loop_gain"] <= LOOP_GAIN_MAX:
        missed.append("loop gain")
    if found["compression_db"] > COMPRESSION_MAX_DB:
        missed.append("compression")
    if output_cm_margin(found["output_cm_mv"] / 1000, found["vdd"]) < 0:
        missed.append("output CM")
    if found["bandwidth_ghz"] < BANDWIDTH_MIN / 1e9:
        missed.append("bandwidth")
    if found["summer_tail_mv"] < 1000 * SUMMER_TAIL_MIN:
        missed.append("summer tail")
    if found["summer_saturation_mv"] < 1000 * SUMMER_SATURATION_MIN:
        missed.append("summer input pair")
    return missed


def run(corner, rscale, vcm, netlist=NETLIST, summer=SUMMER, runs=RUNS, seed=None):
    found = measure(corner, rscale, vcm, netlist, summer, runs, seed)
    missed = faults(corner, found)
    if missed:
        name = f"{corner}_r{rscale:g}_cm{vcm:g}" + ("" if seed is None else f"_s{seed}")
        raise SweepError(f"{name}: " + ", ".join(missed) + f" out of limits {found}")
    return found


def _row(name, found):
    return (f"{name:<22}{found['hysteresis_mv']:8.2f}{found['vds_high_mv']:8.1f}{found['vds_low_mv']:8.1f}"
            f"{found['vds_swing_mv']:8.1f}{found['swing_mv'][0]:8.1f}{found['swing_mv'][1]:8.1f}"
            f"{found['offset_mv']:8.2f}{found['loop_gain']:7.3f}{found['gain']:7.2f}{found['bandwidth_ghz']:7.1f}"
            f"{found['plain_gain']:7.2f}{found['plain_bandwidth_ghz']:7.1f}{found['peaking_db']:7.2f}"
            f"{found['compression_db']:7.2f}{found['output_cm_mv']:7.1f}{found['output_cm_margin_mv']:7.1f}"
            f"{found['summer_tail_mv']:7.1f}{found['summer_saturation_mv']:7.1f}{found['supply_ma']:7.3f}")


def _point(point):
    corner, rscale, vcm, seed, netlist, runs = point
    try:
        found = measure(corner, rscale, vcm, netlist, runs=runs, seed=seed)
    except (SweepError, spice.SpiceError) as error:
        return None, str(error)
    return found, None


def main():
    parser = argparse.ArgumentParser(description="xcc_amp hysteresis sweep over corners")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--seeds", nargs="*", type=int, default=list(SEEDS))
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs takes 1 or more")

    print(f"schematic, both dfe_summers as load; mismatch seeds {arguments.seeds or 'none'}, "
          f"delvtrand sigma {1000 * SIGMA_VT:g} mV/sqrt(nfin)")
    print(f"output CM window {1000 * OUTPUT_CM[0]:g} to {1000 * OUTPUT_CM[1]:g} mV at {OUTPUT_CM_VDD:g} V, "
          f"the same fraction of vdd elsewhere; inside is the margin to the nearer edge, tail and sat the "
          f"summers' least tail Vds and input pair Vds over vdssat within {1000 * FULL_SWING:g} mV of output")
    print(f"{'run':<22}{'hyst':>8}{'Vds1 at input':>16}{'Vds1':>8}{'swing':>16}{'offset':>8}{'loop':>7}"
          f"{'gain':>7}{'GHz':>7}{'plain':>7}{'GHz':>7}{'peak':>7}{'comp':>7}{'CM':>7}{'inside':>7}"
          f"{'tail':>7}{'sat':>7}{'':>7}")
    print(f"{'':<22}{'mV':>8}{'+200':>8}{'-200':>8}{'at 150':>8}{'+':>8}{'-':>8}{'mV':>8}{'':>7}"
          f"{'':>7}{'':>7}{'':>7}{'':>7}{'dB':>7}{'dB':>7}{'mV':>7}{'mV':>7}{'mV':>7}{'mV':>7}{'mA':>7}")
    points = [(corner, rscale, vcm, seed, arguments.netlist, arguments.runs)
              for seed in [None] + list(arguments.seeds) for corner in arguments.corners
              for rscale in RSCALES for vcm in COMMON_MODES]
    failed = []
    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        for point, (found, error) in zip(points, pool.map(_point, points)):
            corner, rscale, vcm, seed = point[:4]
            name = f"{corner} r{rscale:g} cm{vcm:g}" + ("" if seed is None else f" s{seed}")
            if error:
                print(f"{name:<22}failed: {error}", flush=True)
                failed.append(name)
                continue
            missed = faults(corner, found)
            print(_row(name, found) + ("  misses " + ", ".join(missed) if missed else ""), flush=True)
            if missed:
                failed.append(name)
    print(f"{len(failed)} failed" + (": " + ", ".join(failed) if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
