# ----------------------------------------------------------------------------
# test_xcc_startup.py    settling time printed by the gain stage start-up deck
# ----------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import pytest

from tests.test_startup import figure, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "xcc_startup.sp"
HEADER = ".param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15\n"
UI = 1 / 12e9
PERIODS = 72000

SUMMER = (".subckt dfe_summer inp inn tapp tapn tap5 tap4 tap3 tap2 tap1 tap0 zero outp outn ibias vdd vss\n"
          "r1 inp vss 1Meg\nr2 inn vss 1Meg\nr3 outp vss 1k\nr4 outn vss 1k\nr5 ibias vss 10k\n.ends\n")


def test_ngspice_is_installed():
    assert shutil.which("ngspice") is not None, "ngspice is not on the PATH, so the start-up deck cannot run"


def stand_in(tau, fraction=0.75):
    """A stage whose output CM is a fraction of trim, charged from vdd through one RC."""
    return (".subckt xcc_amp inp inn outp outn ibias vdd vss\n"
            f"r1 vdd trim 1k\nc1 trim vss {tau / 1e3}\n"
            f"e1 outp vss trim vss {fraction}\ne2 outn vss trim vss {fraction}\nr2 ibias vss 10k\n.ends\n" + SUMMER)


def run(folder, cells):
    return run_deck(DECK, folder, cells, HEADER)


@pytest.mark.parametrize("tau", [0.2e-6, 0.5e-6])
def test_settling_time_follows_the_time_constant(tmp_path, tau):
    log = run(tmp_path / "run", stand_in(tau))
    final = 0.75 * 0.7
    settle = tau * math.log(final / 0.002)
    assert figure(log, "cm_final_mv") == pytest.approx(1000 * final, abs=0.1)
    assert figure(log, "cm_start_error_mv") == pytest.approx(1000 * final, abs=0.5)
    assert figure(log, "cm_settle_ns") == pytest.approx(1e9 * settle, rel=0.02)
    assert figure(log, "cm_settle_ui") == pytest.approx(settle / UI, rel=0.02)
    assert figure(log, "trim_start_v") == pytest.approx(0.0, abs=1e-6)
    assert figure(log, "cm_end_error_mv") < 2


def test_the_run_is_counted_in_unit_intervals(tmp_path):
    log = run(tmp_path / "run", stand_in(0.2e-6))
    assert figure(log, "periods") == PERIODS


def test_a_loop_too_slow_for_the_run_is_left_outside_the_window(tmp_path):
    log = run(tmp_path / "slow", stand_in(5e-6))
    assert figure(log, "cm_end_error_mv") > 2


def test_missing_cells_print_no_settling_time(tmp_path):
    log = run(tmp_path / "empty", None)
    assert figure(log, "cm_settle_ns") is None
    assert re.search(r"(?i)error|could not|can't|cannot", log)
