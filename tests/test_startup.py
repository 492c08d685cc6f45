# ----------------------------------------------------------------------------
# test_startup.py    settling time printed by the start-up deck
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup_vcm.sp"
HEADER = ".param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15\n"


def test_ngspice_is_installed():
    assert shutil.which("ngspice") is not None, "ngspice is not on the PATH, so the start-up deck cannot run"


def stand_in(top, bottom):
    """A termination with a plain divider, whose settling has a closed form."""
    return (".subckt rx_term inp inn vcm_ref vdd vss\n"
            "r1 inp vcm_ref 50\nr2 inn vcm_ref 50\n"
            f"r3 vdd vcm_ref {top}\nr4 vcm_ref vss {bottom}\n.ends\n")


def run_deck(deck, folder, cells, header=HEADER):
    """One batch run of a start-up deck in folder, on its header and the cells given (none when cells is None)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=120)
    return done.stdout + done.stderr


def run(folder, cells):
    return run_deck(DECK, folder, cells)


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    return float(found[-1]) if found else None


def expected_settle_us(top, bottom, vdd=0.7, driver=0.35, window=0.01):
    # two 100 nF capacitors in parallel, each behind 50 ohm at the driver and 50 ohm at the pad
    final = vdd * bottom / (top + bottom)
    tau = (top * bottom / (top + bottom) + 50) * 200e-9
    return 1e6 * tau * math.log(abs(final - driver) / window), final


@pytest.mark.parametrize("top, bottom", [(5e3, 15e3), (2.5e3, 7.5e3)])
def test_settling_time_follows_the_time_constant(tmp_path, top, bottom):
    log = run(tmp_path / "run", stand_in(top, bottom))
    settle, final = expected_settle_us(top, bottom)
    assert figure(log, "vcm_settle_us") == pytest.approx(settle, rel=0.02)
    assert figure(log, "vcm_final_v") == pytest.approx(final, abs=1e-3)
    assert figure(log, "vcm_end_error_mv") < 10


def test_a_level_above_the_driver_and_one_below_settle_alike(tmp_path):
    above = figure(run(tmp_path / "above", stand_in(5e3, 15e3)), "vcm_settle_us")
    below = figure(run(tmp_path / "below", stand_in(15e3, 5e3)), "vcm_settle_us")
    # 0.175 V over and under the driver's 0.35 V, through the same 3.75 kohm
    assert above == pytest.approx(2175, rel=0.02)
    assert below == pytest.approx(2175, rel=0.02)
    assert expected_settle_us(15e3, 5e3)[0] == pytest.approx(2175, rel=0.002)


def test_a_termination_too_slow_for_the_run_is_left_outside_the_window(tmp_path):
    log = run(tmp_path / "slow", stand_in(500e3, 1500e3))
    assert figure(log, "vcm_end_error_mv") > 10


def test_missing_cells_print_no_settling_time(tmp_path):
    log = run(tmp_path / "empty", None)
    assert figure(log, "vcm_settle_us") is None
    assert re.search(r"(?i)error|could not|can't|cannot", log)
