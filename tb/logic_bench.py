#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py    logic bench: cocotb cases and the reset test
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import simulate  # noqa: E402

ROOT = simulate.ROOT
FOLDER = ROOT / "build" / "logic"
CASES = ["short", "long", "restart", "offset_beyond_range", "closed_eye", "stall_timeout", "prbs_errors",
         "short_frontend_offset", "long_frontend_offset", "trim_noise_off", "trim_noise_on", "long_small_h1",
         "override", "override_live", "trim_partner_small", "trim_partner_large", "trim_stuck_dac",
         "trim_stuck_balanced"]


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_test(folder, sources=None):
    """Unknown or floating output bits of rx_logic after reset, from a plain Icarus run."""
    simulate.require_icarus()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    sources = [str(path) for path in (sources or simulate.SOURCES[:-1])]
    if not sources:
        raise simulate.SimulationError("no SystemVerilog sources for the reset test")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), *sources,
                               str(ROOT / "tb" / "reset_test.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise simulate.SimulationError(f"the reset test did not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(ran.stdout + ran.stderr)
    found = dict(re.findall(r"^(reset_\w+) = (\d+)$", ran.stdout, re.MULTILINE))
    if ran.returncode != 0 or "reset_unknown" not in found or int(found.get("reset_checks", 0)) == 0:
        raise simulate.SimulationError(f"the reset test did not finish; see {folder / 'reset_test.log'}")
    return int(found["reset_unknown"]), int(found["reset_checks"])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def cases(folder, only=None):
    runner = simulate.build(folder)
    records = simulate.run(runner, folder, only, {})
    return {record["name"]: record for record in records}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Training logic against the model, and the reset test")
    parser.add_argument("--case", action="append", help="run only these cases (by cocotb test name)")
    arguments = parser.parse_args()

    try:
        records = cases(FOLDER / "bench", arguments.case)
        unknown, checks = reset_test(FOLDER / "reset")
    except (simulate.SimulationError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2

    names = CASES if not arguments.case else [name for name in CASES if name in records]
    failures = 0
    for name in names:
        record = records.get(name)
        if record is None:
            failures += 1
            print(f"missed case: {name} (no record)")
            continue
        if not record["passed"]:
            failures += 1
            reasons = "; ".join(record["misses"]).replace("=", ":")
            print(f"missed case: {name} ({reasons})")
        for key, value in record["figures"].items():
            print(f"{name}_{key} = {value}")

    print(f"reset_checks = {checks}")
    print(f"reset_unknown = {unknown}")
    print(f"cases = {len(names)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
