#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    short benches and lane runs at crossed corners
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner as bench  # noqa: E402
from benches import spice, xcc_sweep  # noqa: E402

ROOT = spice.ROOT
RUNS = ROOT / "build" / "crossings"
NETLISTS = ROOT / "build" / "xschem"
CWIRE = 0.15e-15


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    rscale: float
    cscale: float


CROSSINGS = {entry.name: entry for entry in (
    Crossing("ss_cold",          "ss",   0, 0.665, 1.2, 1.1),
    Crossing("ff_hot_low",       "ff", 105, 0.665, 0.8, 0.9),
    Crossing("ss_passives_low",  "ss", 105, 0.665, 0.8, 0.9),
    Crossing("ss_review",        "ss", 105, 0.665, 0.8, 1.1),
    Crossing("ff_passives_high", "ff",   0, 0.735, 1.2, 1.1),
)}

# long channel at every crossing, short where the passives sit against the process
LANE_CHANNELS = {"ss_cold": ("long", "short"), "ff_passives_high": ("long", "short")}

# the specification's rows and the xcc_amp window that the short benches are read against
RETURN_LOSS_MIN_DB = 8.0
AGREEMENT_MAX_PCT = 20.0
PEAKING_LOW_MAX_DB = 2.0
PEAKING_HIGH_MIN_DB = 12.0
STARTUP_WINDOW_MV = 10.0
SUMMER_EYE_MIN_MV = 40.0
BITS_MIN = 500

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class CrossingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Header and cells
# ----------------------------------------------------------------------------

def header(crossing):
    """Models, temperature and parameters of a crossing, in the order spice.header writes a locked corner."""
    if crossing.process not in ("tt", "ss", "ff"):
        raise CrossingError(f"no model file for process {crossing.process!r}")
    return "\n".join([
        f".include {spice.PDK_ROOT}/asap7/models/ngspice/7nm_{crossing.process.upper()}.pm",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd}",
        f".param rscale={crossing.rscale}",
        f".param cscale={crossing.cscale}",
        f".param cwire={CWIRE}",
    ]) + "\n"


def cells(netlists, folder):
    """Every cell netlist of a folder gathered into one includable file."""
    found = sorted(Path(netlists).glob("*.spice"))
    if not found:
        raise CrossingError(f"no cell netlists in {netlists}: run make netlists")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text("\n".join(spice.plain_subcircuit(netlist.read_text()) for netlist in found))
    return path


def prepare(crossing, netlists, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(crossing))
    return path, cells(netlists, folder)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def figures(text, names=None):
    """Lines name = number of a run's output, the last of each name. Every name asked for must be there and be a
    finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1)
        asked = names is None or name in names
        try:
            value = float(match.group(2))
        except ValueError:
            if asked:
                raise CrossingError(f"unreadable {name}: {match.group(2)!r}") from None
            continue
        if not math.isfinite(value):
            if asked:
                raise CrossingError(f"{name} is not a number")
            continue
        found[name] = value
    missing = [name for name in names or () if name not in found]
    if missing:
        raise CrossingError("the run printed no " + ", ".join(missing))
    return found


def worst(values, lowest=True):
    """The worst of a figure's values, the lowest or the highest. None and an empty list are refused."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise CrossingError("a worst needs every value")
    return min(values) if lowest else max(values)


# ----------------------------------------------------------------------------
# Short benches
# ----------------------------------------------------------------------------

def deck(name, crossing, folder, header_path, cells_path, outputs):
    """One of the project's decks at a crossing, the header and cells included as signoff includes them."""
    source = ROOT / "benches" / f"{name}.sp"
    body = source.read_text().splitlines()[1:]
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text("\n".join([f"* {name} at {crossing.name}", f".include \"{header_path}\"",
                               f".include \"{cells_path}\"", *body]) + "\n")
    try:
        log = spice.run(path, folder, timeout=600)
    except spice.SpiceError as error:
        raise CrossingError(str(error)) from error
    return figures(log, outputs)


def startup(crossing, folder, header_path, cells_path):
    """vcm_ref from discharged coupling capacitors, as make startup-vcm runs it."""
    folder = Path(folder) / "startup_vcm"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(Path(header_path).read_text())
    (folder / "cells.spice").write_text(Path(cells_path).read_text())
    try:
        log = spice.run(ROOT / "benches" / "startup_vcm.sp", folder, timeout=600)
    except spice.SpiceError as error:
        raise CrossingError(str(error)) from error
    return figures(log, ("vcm_final_v", "vcm_end_error_mv", "vcm_settle_us"))


def xcc(crossing, folder, netlists):
    """make xcc-sweep's run at the crossing's rscale, at both input common modes, with the limits each misses.

    xcc_sweep.measure writes its header from a locked corner's name, so spice.header gives the crossing's header
    while it runs. Each job has its own process, so no other run sees the swap. The slow limits of the sweep apply
    where the process is slow.
    """
    def crossing_header(name="tt", overrides=None):
        return header(crossing)

    found = {}
    original = spice.header
    spice.header = crossing_header
    try:
        for vcm in xcc_sweep.COMMON_MODES:
            try:
                figures = xcc_sweep.measure(crossing.process, crossing.rscale, vcm, Path(netlists) / "xcc_amp.spice",
                                            Path(netlists) / "dfe_summer.spice", Path(folder) / "xcc")
            except (xcc_sweep.SweepError, spice.SpiceError) as error:
                found[f"cm{vcm:g}"] = {"failed": str(error)}
                continue
            found[f"cm{vcm:g}"] = figures | {"misses": xcc_sweep.faults(crossing.process, figures)}
    finally:
        spice.header = original
    return found


def command(arguments, crossing, folder, header_path, cells_path, timeout):
    """A command bench of the project with the crossing in place of signoff's corner.

    The block runs label their figures with the temperature of the locked corner that SIGNOFF_CORNER names, so it
    names the crossing's process. Every simulation takes the crossing's own header.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header_path), SIGNOFF_NETLIST=str(cells_path),
                       SIGNOFF_VDD=str(crossing.vdd), SIGNOFF_CORNER=crossing.process, SIGNOFF_DIR=str(folder),
                       OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise CrossingError(f"{arguments[0]} timed out after {timeout} s") from error
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise CrossingError(f"{Path(arguments[0]).name} exit {done.returncode}: {last}")
    return done.stdout


def blocks(crossing, channel, folder, header_path, cells_path):
    """The model's block runs at the crossing, with the summary that characterise prints."""
    folder = Path(folder) / f"blocks_{channel}"
    text = command(["benches/characterise.py", "--channel", channel, "--corner", crossing.process,
                    "--folder", str(folder), "--out", str(folder / "blocks.json")],
                   crossing, folder, header_path, cells_path, 3600)
    summary = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            summary[match.group(1)] = match.group(2)
    if "cpu_s" not in summary:
        raise CrossingError("characterise printed no cpu_s")
    return summary


def lane(crossing, channel, folder, header_path, cells_path):
    folder = Path(folder) / f"lane_{channel}"
    text = command(["benches/lane.py", "--channel", channel], crossing, folder, header_path, cells_path, 5400)
    return figures(text, ("errors", "bits", "summer_eye_mv", "energy_pj", "code_ctle", "code_tap", "code_thr",
                          "height_error_pct", "width_error_pct", "cpu_s"))


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def benches_job(name, folder, netlists):
    crossing = CROSSINGS[name]
    folder = Path(folder).resolve() / name
    header_path, cells_path = prepare(crossing, netlists, folder)
    result = {"crossing": name}
    steps = (("rx_input", lambda: deck("rx_input", crossing, folder, header_path, cells_path, ("return_loss_db",))),
             ("ctle", lambda: deck("ctle", crossing, folder, header_path, cells_path,
                                   ("peaking_low_db", "peaking_high_db"))),
             ("xcc", lambda: xcc(crossing, folder, netlists)),
             ("startup", lambda: startup(crossing, folder, header_path, cells_path)),
             ("blocks", lambda: blocks(crossing, "long", folder, header_path, cells_path)))
    for step, run in steps:
        try:
            result[step] = run()
        except (CrossingError, spice.SpiceError) as error:
            result[step] = {"failed": str(error)}
    (folder / "benches.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def lane_job(name, channel, folder, netlists):
    crossing = CROSSINGS[name]
    folder = Path(folder).resolve() / name
    header_path, cells_path = prepare(crossing, netlists, folder / f"lane_{channel}")
    try:
        result = lane(crossing, channel, folder, header_path, cells_path)
    except CrossingError as error:
        result = {"failed": str(error)}
    result = {"crossing": name, "channel": channel, **result}
    (folder / f"lane_{channel}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def rst_table(heads, rows):
    """A simple reStructuredText table. Every row must have a cell for each head."""
    rows = [[str(cell) for cell in row] for row in rows]
    if not heads or any(len(row) != len(heads) for row in rows):
        raise CrossingError("every row of a table needs one cell for each head")
    widths = [max(len(str(head)), *(len(row[index]) for row in rows)) for index, head in enumerate(heads)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line([str(head) for head in heads]), rule, *(line(row) for row in rows), rule]) + "\n"


def mark(value, passed, digits=2):
    """A figure with a star where it misses its row."""
    return f"{value:.{digits}f}" + ("" if passed else " *")


def xcc_worst(sweep):
    """Worst of the sweep's common modes: the lowest gain, Vds1 and bandwidth, the highest compression,
    hysteresis and loop gain, the output CM's extremes, and every limit missed."""
    runs = list(sweep.values())
    if not runs:
        raise CrossingError("no xcc_amp run")
    failed = [run["failed"] for run in runs if "failed" in run]
    if failed:
        return {"failed": failed[0]}
    return {"gain": worst(run["gain"] for run in runs),
            "output_cm_mv": (worst(run["output_cm_mv"] for run in runs),
                             worst((run["output_cm_mv"] for run in runs), lowest=False)),
            "output_cm_margin_mv": worst(run["output_cm_margin_mv"] for run in runs),
            "compression_db": worst((run["compression_db"] for run in runs), lowest=False),
            "hysteresis_mv": worst((run["hysteresis_mv"] for run in runs), lowest=False),
            "vds_swing_mv": worst(run["vds_swing_mv"] for run in runs),
            "loop_gain": worst((run["loop_gain"] for run in runs), lowest=False),
            "bandwidth_ghz": worst(run["bandwidth_ghz"] for run in runs),
            "misses": sorted({miss for run in runs for miss in run.get("misses", [])})}


def summary_number(summary, key, index=0):
    """One number of a characterise summary line, by position (the line reads 'label:value label:value')."""
    if key not in summary:
        raise CrossingError(f"characterise printed no {key}")
    words = summary[key].split()
    try:
        word = words[index]
    except IndexError:
        raise CrossingError(f"{key} holds no value {index}") from None
    try:
        return float(word.split(":")[-1])
    except ValueError:
        raise CrossingError(f"unreadable {key}: {word!r}") from None


def decks_rows(results):
    rows = []
    for result in results:
        cells = [result["crossing"]]
        rx = result.get("rx_input", {"failed": "not run"})
        cells.append("failed" if "failed" in rx else mark(rx["return_loss_db"],
                                                           rx["return_loss_db"] >= RETURN_LOSS_MIN_DB))
        ctle = result.get("ctle", {"failed": "not run"})
        if "failed" in ctle:
            cells += ["failed", "failed"]
        else:
            cells += [mark(ctle["peaking_low_db"], ctle["peaking_low_db"] <= PEAKING_LOW_MAX_DB),
                      mark(ctle["peaking_high_db"], ctle["peaking_high_db"] >= PEAKING_HIGH_MIN_DB)]
        start = result.get("startup", {"failed": "not run"})
        if "failed" in start:
            cells += ["failed", "failed"]
        else:
            cells += [mark(start["vcm_settle_us"] / 1e3, start["vcm_end_error_mv"] < STARTUP_WINDOW_MV),
                      f"{start['vcm_final_v']:.3f}"]
        rows.append(cells)
    return rows


def xcc_rows(results):
    rows = []
    for result in results:
        gain = xcc_worst(result.get("xcc", {"none": {"failed": "not run"}}))
        if "failed" in gain:
            rows.append([result["crossing"]] + ["failed"] * 8)
            continue
        low, high = gain["output_cm_mv"]
        rows.append([result["crossing"], f"{gain['gain']:.2f}", f"{low:.1f} to {high:.1f}",
                     f"{gain['output_cm_margin_mv']:.1f}",
                     f"{gain['compression_db']:.2f}", f"{gain['hysteresis_mv']:.2f}", f"{gain['vds_swing_mv']:.0f}",
                     f"{gain['loop_gain']:.3f}", " and ".join(f"{miss} *" for miss in gain["misses"]) or "none"])
    return rows


def blocks_rows(results):
    rows = []
    for result in results:
        summary = result.get("blocks", {"failed": "not run"})
        if "failed" in summary:
            rows.append([result["crossing"]] + ["failed"] * 7)
            continue
        span = summary_number(summary, "threshold_balance_mv", 4) - summary_number(summary, "threshold_balance_mv", 0)
        rows.append([result["crossing"],
                     f"{summary_number(summary, 'ctle_55_db_10mhz_6ghz_peaking', 2):.2f}",
                     f"{summary_number(summary, 'gain_stage_db'):.2f}",
                     f"{summary_number(summary, 'summer_db'):.2f}",
                     f"{summary_number(summary, 'tap_mv', 4):.1f}",
                     f"{span:.0f}",
                     f"{summary_number(summary, 'clock_to_q_ps', 2):.1f}",
                     f"{summary_number(summary, 'cpu_s'):.0f}"])
    return rows


def lane_rows(results):
    rows = []
    for result in results:
        if "failed" in result:
            rows.append([result["crossing"], result["channel"]] + ["failed"] * 8)
            continue
        rows.append([result["crossing"], result["channel"],
                     f"{result['errors']:.0f}" + ("" if result["errors"] == 0 else " *"),
                     f"{result['bits']:.0f}" + ("" if result["bits"] >= BITS_MIN else " *"),
                     mark(result["summer_eye_mv"], result["summer_eye_mv"] >= SUMMER_EYE_MIN_MV, 1),
                     mark(result["height_error_pct"], result["height_error_pct"] <= AGREEMENT_MAX_PCT, 1),
                     mark(result["width_error_pct"], result["width_error_pct"] <= AGREEMENT_MAX_PCT, 1),
                     f"{result['code_ctle']:.0f}, {result['code_tap']:.0f}, {result['code_thr']:.0f}",
                     f"{result['energy_pj']:.3f}", f"{result['cpu_s']:.0f}"])
    return rows


def in_order(results):
    """Results in the order of the crossings' table, long channel first."""
    names = list(CROSSINGS)
    return sorted(results, key=lambda result: (names.index(result["crossing"]), result.get("channel") != "long"))


def report(benches, lanes):
    benches, lanes = in_order(benches), in_order(lanes)
    text = []
    if benches:
        text += ["Decks at the crossings (a star marks a figure that misses its row)", "",
                 rst_table(("Crossing", "Return loss (dB)", "Peaking code 0 (dB)", "Peaking code 63 (dB)",
                            "vcm_ref within 10 mV (ms)", "vcm_ref (V)"), decks_rows(benches)),
                 "Gain stage sweep, worst of both input common modes", "",
                 rst_table(("Crossing", "Gain", "Output CM (mV)", "Inside window (mV)", "Compression (dB)",
                            "Hysteresis (mV)",
                            "Vds1 at 150 mV (mV)", "Loop gain", "Limits missed"), xcc_rows(benches)),
                 "Block runs of the long channel", "",
                 rst_table(("Crossing", "CTLE code 55 peaking (dB)", "Gain stage at 10 MHz (dB)",
                            "Summer at 10 MHz (dB)", "Tap code 63 (mV)", "Threshold span (mV)",
                            "Clock to Q at 20 mV (ps)", "CPU (s)"), blocks_rows(benches))]
    if lanes:
        text += ["Lane on trained codes", "",
                 rst_table(("Crossing", "Channel", "Errors", "Bits", "Summer eye (mV)", "Model height (%)",
                            "Model width (%)", "CTLE, tap, threshold", "Energy (pJ/bit)", "CPU (s)"),
                           lane_rows(lanes))]
    failed = [f"{result['crossing']} {step}: {value['failed']}" for result in benches
              for step, value in result.items() if isinstance(value, dict) and "failed" in value]
    failed += [f"{result['crossing']} xcc {name}: {run['failed']}" for result in benches
               for name, run in result.get("xcc", {}).items() if "failed" in run]
    failed += [f"{result['crossing']} lane {result['channel']}: {result['failed']}" for result in lanes
               if "failed" in result]
    if failed:
        text += ["Runs that failed", ""] + [f"- {line}" for line in failed] + [""]
    return "\n".join(text)


def misses(benches, lanes):
    """How many figures failed or missed a row or limit."""
    rows = decks_rows(benches) + xcc_rows(benches) + blocks_rows(benches) + lane_rows(lanes)
    return sum(cell.count(" *") + (cell == "failed") for row in rows for cell in row)


def load(runs):
    """Results that earlier runs left in a runs folder, as the jobs return them."""
    benches = [json.loads(path.read_text()) for path in sorted(Path(runs).glob("*/benches.json"))]
    lanes = [json.loads(path.read_text()) for path in sorted(Path(runs).glob("*/lane_*.json"))]
    if not benches and not lanes:
        raise CrossingError(f"no results in {runs}")
    return benches, lanes


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run_all(options, runs):
    """The short benches of each crossing, then its lane runs, options.jobs at a time."""
    work = []
    if options.only != "lanes":
        work += [(benches_job, (name, runs, options.netlists)) for name in options.crossings]
    if options.only != "benches":
        work += [(lane_job, (name, channel, runs, options.netlists)) for name in options.crossings
                 for channel in LANE_CHANNELS.get(name, ("long",))]
    benches, lanes = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(job, *arguments) for job, arguments in work]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            (lanes if "channel" in result else benches).append(result)
            print(f"done: {result['crossing']} {result.get('channel', 'benches')}", flush=True)
    return benches, lanes


def main():
    parser = argparse.ArgumentParser(description="short benches and lane runs at crossed corners")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once, one ngspice process each")
    parser.add_argument("--only", choices=("benches", "lanes"), help="leave the other part out")
    parser.add_argument("--crossings", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the cell netlists")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--table", type=Path, help="results table (default: RUNS/results.rst)")
    parser.add_argument("--table-only", action="store_true", help="remake the table from the runs folder's results")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("-j needs at least one job")

    runs = options.runs.resolve()
    runs.mkdir(parents=True, exist_ok=True)
    if options.table_only:
        try:
            benches, lanes = load(runs)
        except CrossingError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
    else:
        benches, lanes = run_all(options, runs)

    text = report(benches, lanes)
    path = options.table or runs / "results.rst"
    path.write_text(text)
    print(text)
    missed = misses(benches, lanes)
    print(f"crossings: {missed} figure(s) failed or missed a row" if missed else "crossings: every figure met its row")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
