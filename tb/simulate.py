# ----------------------------------------------------------------------------
# simulate.py    Icarus build and cocotb runs of the logic harness
# ----------------------------------------------------------------------------

import json
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [TB / "logic_harness.sv"]
TOP = "logic_harness"


class SimulationError(RuntimeError):
    pass


def require_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on the PATH")


def build(folder):
    """Compile the RTL and harness once into folder/sim_build."""
    from cocotb_tools.runner import get_runner

    require_icarus()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not SOURCES[:-1]:
        raise SimulationError("no SystemVerilog sources under rtl/")
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    return runner


def run(runner, folder, testcase, settings):
    """Run cocotb tests of logic_cases in Icarus; each writes its records to folder/records.jsonl."""
    folder = Path(folder).resolve()
    records = folder / "records.jsonl"
    if records.exists():
        records.unlink()
    path = os.pathsep.join([str(ROOT), str(TB), os.environ.get("PYTHONPATH", "")])
    environment = {"PYTHONPATH": path, "LOGIC_RECORDS": str(records), "LOGIC_SETTINGS": json.dumps(settings),
                   "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}

    # Under pytest the runner exits on any failed cocotb test. The variable
    # that tells it so is hidden, so a failed case is counted, not fatal.
    hidden = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, testcase=testcase, test_dir=TB,
                    build_dir=folder / "sim_build", extra_env=environment,
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except SystemExit as error:
        raise SimulationError(f"Icarus exited with {error.code}; see {folder / 'sim.log'}") from None
    finally:
        if hidden is not None:
            os.environ["PYTEST_CURRENT_TEST"] = hidden
    if not records.exists():
        raise SimulationError(f"the simulation wrote no records; see {folder / 'sim.log'}")
    return [json.loads(line) for line in records.read_text().splitlines() if line.strip()]
