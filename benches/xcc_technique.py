#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# xcc_technique.py    cross-coupled against fixed-gate cascode stage
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice, xcc_sweep

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "xcc_technique.sp"
RUNS = ROOT / "build" / "xcc" / "technique"

CORNERS = ("tt", "ss", "ff")
COMMON_MODE = 0.36
GAIN_MATCH = 0.002
MATCH_STEPS = 4
REST_MATCH = 1e-3

TechniqueError = xcc_sweep.SweepError


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def load_scale(scales, gains, target):
    """Next load scale of the fixed-gate copy toward the cross-coupled gain (secant, or proportional at first)."""
    if len(scales) != len(gains) or not scales:
        raise TechniqueError("load scales and gains do not pair up")
    if target <= 0 or min(gains) <= 0 or min(scales) <= 0:
        raise TechniqueError("a gain or load scale is not above zero")
    if len(scales) == 1 or gains[-1] == gains[-2]:
        return scales[-1] * target / gains[-1]
    slope = (gains[-1] - gains[-2]) / (scales[-1] - scales[-2])
    if slope <= 0:
        raise TechniqueError("the fixed-gate gain does not rise with its load")
    return scales[-1] + (target - gains[-1]) / slope


def gds_over_gm(gate, drain, current, target, vds):
    """gds/gm of a device at a drain current and Vds, from a gate sweep nested in a drain sweep."""
    gate, drain, current = (np.asarray(values, dtype=float) for values in (gate, drain, current))
    if gate.ndim != 1 or gate.shape != drain.shape or gate.shape != current.shape:
        raise TechniqueError("a device sweep needs equal gate, drain and current vectors")
    if not all(np.all(np.isfinite(values)) for values in (gate, drain, current)):
        raise TechniqueError("a device sweep holds a value that is not a number")
    levels = np.unique(np.round(drain, 9))
    if levels.size < 3 or gate.size % levels.size:
        raise TechniqueError("the device sweep is not a grid of three drain voltages or more")
    rows = gate.size // levels.size
    gate, drain, current = (values.reshape(levels.size, rows) for values in (gate, drain, current))
    if np.any(np.ptp(drain, axis=1) > 1e-9) or np.any(np.ptp(gate, axis=0) > 1e-9) or np.any(np.diff(gate[0]) <= 0):
        raise TechniqueError("the device sweep is not a grid of three drain voltages or more")
    if np.any(np.diff(current, axis=1) <= 0):
        raise TechniqueError("the device current does not rise with its gate")
    if not levels[1] <= vds <= levels[-2]:
        raise TechniqueError(f"Vds {vds} V is outside the inner drain steps of the sweep")

    ratios = []
    for row in range(1, levels.size - 1):
        if not current[row, 0] <= target <= current[row, -1]:
            raise TechniqueError(f"{1e3 * target:.3g} mA is outside the gate sweep at Vds {levels[row]:.3g} V")
        bias = np.interp(target, current[row], gate[0])
        gm = np.interp(bias, gate[0], np.gradient(current[row], gate[0]))
        gds = (np.interp(bias, gate[0], current[row + 1]) - np.interp(bias, gate[0], current[row - 1])) \
            / (levels[row + 1] - levels[row - 1])
        ratios.append(gds / gm)
    return float(np.interp(vds, levels[1:-1], ratios))


def loop_bound(gain, ratio, fraction=1.0):
    """Loop gain that holds a cross-coupled gain with a gate swing fraction and an input device gds/gm."""
    if gain <= 0 or ratio <= 0 or not 0 < fraction <= 1:
        raise TechniqueError("the gain, gds/gm and tap fraction must be above zero, the fraction at most 1")
    product = gain * fraction * ratio
    return product / (1 + product)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def _scaled(line, nets):
    words = line.split()
    if words[0][0].upper() != "R" or not {words[1], words[2]} <= nets:
        return line
    value = re.fullmatch(r"\{(.*)\}", words[3])
    inner = value.group(1) if value else words[3]
    return " ".join(words[:3] + [f"{{({inner})*kload}}"] + words[4:])


def cells(netlist):
    """xcc_amp_probe and xcc_amp_open from the sweep, and xcc_amp_equal, the open copy with its load scaled."""
    text = xcc_sweep.cells(netlist)
    opened = text[text.index(".subckt xcc_amp_open"):]
    header, *lines = opened.strip().splitlines()
    ports = header.split()[2:]
    supply, gates = ports[5], ports[-2:]
    nets = {supply, ports[2], ports[3], *gates}

    scaled = [_scaled(line, nets) for line in lines]
    if sum(a != b for a, b in zip(lines, scaled)) != 4:
        raise TechniqueError("the load of xcc_amp is not four resistors between the supply, taps and outputs")
    equal = [header.replace("xcc_amp_open", "xcc_amp_equal")] + scaled

    device = _input_words(netlist)
    alone = [".subckt xcc_input d g s b", " ".join([device[0], "d", "g", "s", "b"] + device[5:]), ".ends"]
    return text + "\n" + "\n".join(equal) + "\n\n" + "\n".join(alone) + "\n"


def _input_words(netlist):
    _, lines = xcc_sweep._cell(netlist)
    found = [words for _, words in xcc_sweep._devices(lines) if words[2] == "inp"]
    if len(found) != 1:
        raise TechniqueError("cannot find one input device on inp")
    return found[0]


def input_device(netlist):
    """Name of the input device on inp."""
    return _input_words(netlist)[0].lower()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

REST = ("outp_c", "outn_c", "outp_f", "outn_f", "outp_e", "outn_e", "gate_n", "gate_p", "return_n", "return_p",
        "supply_c", "supply_f", "supply_e", "drain", "source", "gm", "gds", "ids")
RESPONSES = ("cross", "fixed", "equal", "loop", "tap")


def _once(corner, kload, netlist, summer, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(spice.header(corner) + f".param vcm={COMMON_MODE}\n.param kload={kload:.6f}\n")
    (folder / "cells.inc").write_text(cells(netlist) + "\n" + Path(summer).read_text())
    deck = DECK.read_text().replace("@n.xc.n4[", f"@n.xc.{input_device(netlist)}[")
    (folder / DECK.name).write_text(deck)
    spice.run(folder / DECK.name, folder)

    _, rest = spice.read_wrdata(folder / "rest.txt", REST)
    rest = {name: float(values[0]) for name, values in rest.items()}
    frequency, response = spice.read_wrdata(folder / "ac.txt", RESPONSES)
    gate, device = spice.read_wrdata(folder / "device.txt", ("current", "drain"))
    rest["gds_gm_min"] = gds_over_gm(gate, device["drain"], device["current"], rest["ids"], xcc_sweep.VDS_MIN)
    return rest, frequency, response


def run(corner, netlist=xcc_sweep.NETLIST, summer=xcc_sweep.SUMMER, runs=RUNS):
    folder = Path(runs).resolve() / corner
    scales, gains = [1.0], []
    for _ in range(MATCH_STEPS):
        rest, frequency, response = _once(corner, scales[-1], netlist, summer, folder)
        gains.append(float(response["equal"][0]))
        if abs(gains[-1] / response["cross"][0] - 1) <= GAIN_MATCH:
            break
        scales.append(load_scale(scales, gains, float(response["cross"][0])))
    else:
        raise TechniqueError(f"{corner}: the equal-gain copy missed the cross-coupled gain by more than "
                             f"{100 * GAIN_MATCH:g}% after {MATCH_STEPS} runs")

    # The fixed copy and the loop copy must sit where the drawn stage sits.
    for side in ("p", "n"):
        if abs(rest[f"out{side}_f"] - rest[f"out{side}_c"]) > REST_MATCH:
            raise TechniqueError(f"{corner}: the fixed-gate copy left the operating point")
    if max(abs(rest["return_n"] - rest["gate_n"]), abs(rest["return_p"] - rest["gate_p"])) > REST_MATCH:
        raise TechniqueError(f"{corner}: the opened copy left the operating point")

    fraction = float(response["tap"][0] / response["cross"][0])
    found = {"load_scale": scales[-1], "loop_gain": float(response["loop"][0]), "tap_fraction": fraction,
             "input_gm_ms": 1000 * rest["gm"], "input_gds_ms": 1000 * rest["gds"],
             "vds_rest_mv": 1000 * (rest["drain"] - rest["source"]),
             "loop_model": float(response["fixed"][0]) * fraction * rest["gds"] / rest["gm"],
             "gds_gm_min": rest["gds_gm_min"],
             "loop_bound": loop_bound(float(response["cross"][0]), rest["gds_gm_min"])}
    for name, supply in (("cross", "supply_c"), ("fixed", "supply_f"), ("equal", "supply_e")):
        found[name] = {"gain": float(response[name][0]),
                       "bandwidth_ghz": xcc_sweep.corner_frequency(frequency, response[name]) / 1e9,
                       "supply_ma": -1000 * rest[supply]}
    return found


def differences(found):
    """Cross-coupled figures against the fixed-gate copies, in per cent."""
    cross, fixed, equal = found["cross"], found["fixed"], found["equal"]
    return {"gain": 100 * (cross["gain"] / fixed["gain"] - 1),
            "bandwidth": 100 * (cross["bandwidth_ghz"] / fixed["bandwidth_ghz"] - 1),
            "supply": 100 * (cross["supply_ma"] / fixed["supply_ma"] - 1),
            "bandwidth_equal": 100 * (cross["bandwidth_ghz"] / equal["bandwidth_ghz"] - 1)}


def main():
    parser = argparse.ArgumentParser(description="xcc_amp cross-coupled against fixed-gate cascodes")
    parser.add_argument("--netlist", type=Path, default=xcc_sweep.NETLIST)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--runs", type=Path, default=RUNS)
    arguments = parser.parse_args()

    results, failed = {}, 0
    for corner in arguments.corners:
        try:
            results[corner] = run(corner, arguments.netlist, runs=arguments.runs)
        except (TechniqueError, spice.SpiceError) as error:
            print(f"{corner}: failed: {error}")
            failed += 1

    print(f"schematic, input CM {COMMON_MODE} V, both dfe_summers as load, rscale and cscale of the corner")
    print(f"{'':<7}{'cross-coupled':^22}{'fixed gates':^22}{'difference %':^21}{'fixed, equal gain':^31}")
    print(f"{'corner':<7}" + f"{'gain':>7}{'GHz':>7}{'mA':>8}" * 2 + f"{'gain':>7}{'GHz':>7}{'mA':>7}"
          f"{'kload':>8}{'GHz':>7}{'mA':>9}{'GHz %':>7}")
    for corner, found in results.items():
        change = differences(found)
        row = f"{corner:<7}"
        for name in ("cross", "fixed"):
            row += f"{found[name]['gain']:7.3f}{found[name]['bandwidth_ghz']:7.2f}{found[name]['supply_ma']:8.3f}"
        row += f"{change['gain']:7.1f}{change['bandwidth']:7.1f}{change['supply']:7.1f}"
        row += f"{found['load_scale']:8.3f}{found['equal']['bandwidth_ghz']:7.2f}{found['equal']['supply_ma']:9.3f}"
        row += f"{change['bandwidth_equal']:7.1f}"
        print(row)

    print()
    print(f"{'corner':<7}{'loop':>7}{'model':>7}{'tap':>7}{'Vds1 mV':>9}{'gds/gm':>8}"
          f"{'gds/gm at ' + format(1000 * xcc_sweep.VDS_MIN, 'g') + ' mV':>20}{'loop bound':>12}")
    for corner, found in results.items():
        print(f"{corner:<7}{found['loop_gain']:7.3f}{found['loop_model']:7.3f}{found['tap_fraction']:7.3f}"
              f"{found['vds_rest_mv']:9.1f}{found['input_gds_ms'] / found['input_gm_ms']:8.4f}"
              f"{found['gds_gm_min']:20.4f}{found['loop_bound']:12.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
