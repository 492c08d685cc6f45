#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# xcc_sweep.py    gain stage hysteresis sweep over corners
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice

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
OUTPUT_CM = (0.500, 0.530)
BANDWIDTH_MIN = 9e9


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


def cells(netlist):
    """The probe and opened copies of xcc_amp, as SPICE text."""
    ports, lines = _cell(netlist)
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


def run(corner, rscale, vcm, netlist=NETLIST, summer=SUMMER, runs=RUNS):
    folder = Path(runs).resolve() / f"{corner}_r{rscale:g}_cm{vcm:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(spice.header(corner, {"rscale": rscale}) + f".param vcm={vcm}\n")
    (folder / "cells.inc").write_text(cells(netlist) + "\n" + Path(summer).read_text())
    shutil.copy(DECK, folder / DECK.name)
    spice.run(folder / DECK.name, folder)

    _, rest = _columns(folder / "rest.txt", 11)
    outp, outn, drain_p, drain_n, source_p, source_n, open_n, open_p, closed_n, closed_p, supply = (v[0] for v in rest)
    if max(abs(open_n - closed_n), abs(open_p - closed_p)) > 1e-3:
        raise SweepError(f"{folder.name}: the opened copy left the operating point")

    frequency, (loop, _, gain, plain) = _columns(folder / "ac.txt", 4)
    corners_hz = []
    for response in (gain, plain):
        below = np.nonzero(response < response[0] / np.sqrt(2))[0]
        if below.size == 0:
            raise SweepError(f"{folder.name}: no -3 dB point below {frequency[-1]:.3g} Hz")
        corners_hz.append(frequency[below[0]])
    low = gain[0]

    time, (vin, vout, vds_p, vds_n) = _columns(folder / "sweep.txt", 4)
    apex = int(np.argmax(vin))
    if not (0 < apex < time.size - 1) or vin[apex] < 0.19 or min(vin[0], vin[-1]) > -0.19:
        raise SweepError(f"{folder.name}: the sweep did not reach +-200 mV")
    up, down = slice(0, apex + 1), slice(apex, None)
    extremes = [0, apex, time.size - 1]
    within = np.abs(vout) <= FULL_SWING

    found = {
        "gain": float(low),
        "bandwidth_ghz": float(corners_hz[0] / 1e9),
        "plain_gain": float(plain[0]),
        "plain_bandwidth_ghz": float(corners_hz[1] / 1e9),
        "peaking_db": float(20 * np.log10(np.max(gain) / low)),
        "output_cm_mv": 1000 * (outp + outn) / 2,
        "supply_ma": -1000 * supply,
        "loop_gain": float(loop[0]),
        "hysteresis_mv": 1000 * hysteresis(vin[up], vout[up], vin[down], vout[down]),
        "vds_min_mv": 1000 * float(min(np.min(vds_p[extremes]), np.min(vds_n[extremes]))),
        "vds_swing_mv": 1000 * float(min(np.min(vds_p[within]), np.min(vds_n[within]))),
        "vds_rest_mv": 1000 * float(min(drain_p - source_p, drain_n - source_n)),
        "swing_mv": (1000 * float(vout[apex]), 1000 * float(vout[0])),
        "compression_db": compression_db(vin[up], vout[up]),
    }
    faults = []
    if found["hysteresis_mv"] > 1000 * HYSTERESIS_MAX:
        faults.append("hysteresis")
    if corner == "ss" and found["vds_swing_mv"] < 1000 * VDS_MIN:
        faults.append("Vds1 at full swing")
    if not 0 <= found["loop_gain"] <= LOOP_GAIN_MAX:
        faults.append("loop gain")
    if found["compression_db"] > COMPRESSION_MAX_DB:
        faults.append("compression")
    if not OUTPUT_CM[0] <= found["output_cm_mv"] / 1000 <= OUTPUT_CM[1]:
        faults.append("output CM")
    if found["bandwidth_ghz"] < BANDWIDTH_MIN / 1e9:
        faults.append("bandwidth")
    if faults:
        raise SweepError(f"{folder.name}: " + ", ".join(faults) + f" out of limits {found}")
    return found


def main():
    parser = argparse.ArgumentParser(description="xcc_amp hysteresis sweep over corners")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--runs", type=Path, default=RUNS)
    arguments = parser.parse_args()

    failed = 0
    print(f"{'run':<18}{'hyst mV':>9}{'Vds1 min':>10}{'at 150':>8}{'swing+':>8}{'swing-':>8}{'loop':>7}{'gain':>7}"
          f"{'f3dB GHz':>10}{'plain':>7}{'GHz':>7}{'peak dB':>9}{'comp dB':>9}{'CM mV':>8}{'mA':>7}")
    for corner in arguments.corners:
        for rscale in RSCALES:
            for vcm in COMMON_MODES:
                name = f"{corner} r{rscale:g} cm{vcm:g}"
                try:
                    found = run(corner, rscale, vcm, arguments.netlist, runs=arguments.runs)
                except (SweepError, spice.SpiceError) as error:
                    print(f"{name:<18}failed: {error}")
                    failed += 1
                    continue
                print(f"{name:<18}{found['hysteresis_mv']:9.2f}{found['vds_min_mv']:10.1f}{found['vds_swing_mv']:8.1f}"
                      f"{found['swing_mv'][0]:8.1f}{found['swing_mv'][1]:8.1f}{found['loop_gain']:7.3f}"
                      f"{found['gain']:7.2f}{found['bandwidth_ghz']:10.1f}{found['plain_gain']:7.2f}"
                      f"{found['plain_bandwidth_ghz']:7.1f}{found['peaking_db']:9.2f}"
                      f"{found['compression_db']:9.2f}{found['output_cm_mv']:8.1f}{found['supply_ma']:7.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
