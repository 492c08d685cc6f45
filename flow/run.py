#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    lane logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import figures  # noqa: E402

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CORES = 2
CORNERS = ("slow", "fast")
STAGE = "asap7/rx_logic/base"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(command, log, env, folder):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=folder)
    if result.returncode != 0:
        raise figures.FigureError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_make(folder, env, *targets):
    return ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={folder}", f"NUM_CORES={CORES}", *targets]


def liberty(folder, env, corner):
    """The corner's Liberty list, as the flow's configuration sets it."""
    name = f"{corner.upper()}_LIB_FILES"
    printed = subprocess.run(flow_make(folder, env, f"print-{name}"), capture_output=True, text=True,
                             env=env, cwd=folder)
    for line in printed.stdout.splitlines():
        if line.startswith(f"{name}:"):
            files = line.split(":", 1)[1].split()
            if files:
                return files
    raise figures.FigureError(f"the flow does not set {name}")


# ----------------------------------------------------------------------------
# Flow and measurement
# ----------------------------------------------------------------------------

def measure(folder):
    env = dict(os.environ, TMPDIR="/tmp")
    if not env.get("FLOW_HOME"):
        raise figures.FigureError("FLOW_HOME is not set")

    run(flow_make(folder, env, "finish"), folder / "flow.log", env, folder)

    results = folder / "results" / STAGE
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise figures.FigureError(f"the flow wrote no {name}")

    derate = figures.derate(figures.read(results / "6_final.sdc"))
    drc = figures.drc_violations(figures.read(reports / "5_route_drc.rpt"), figures.read(logs / "5_2_route.log"))

    slacks = {}
    for corner in CORNERS:
        log = folder / f"timing_{corner}.log"
        measure_env = dict(env, MEASURE_RESULTS=str(results), MEASURE_CORNER=corner,
                           MEASURE_LIBERTY=" ".join(liberty(folder, env, corner)),
                           MEASURE_ANTENNAS="1" if corner == CORNERS[0] else "0")
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "measure.tcl")],
            log, measure_env, folder)
        timing = figures.read(log)
        figures.unannotated_loads(timing)
        slacks[corner] = figures.corner_slacks(timing, corner)

    first = figures.read(folder / f"timing_{CORNERS[0]}.log")
    antennas = figures.antenna_violations(first)
    cells, area = figures.size(first)
    return drc, antennas, slacks, derate, cells, area


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        drc, antennas, slacks, derate, cells, area = measure(folder)
    except (figures.FigureError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 2

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"derate_late = {derate['late']:.2f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
