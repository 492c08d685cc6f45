# ----------------------------------------------------------------------------
# test_flow.py    figures of the routed logic from known reports
# ----------------------------------------------------------------------------

import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from flow import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def swap_paths(log, first, second):
    """The log with the path reports at two positions exchanged."""
    head, *blocks = log.split("Startpoint:")
    blocks[first], blocks[second] = blocks[second], blocks[first]
    return "Startpoint:".join([head, *blocks])


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slow_corner_slacks_in_ns():
    slacks = figures.corner_slacks(case("flow_timing_slow.log"), "slow")
    assert slacks["setup"] == pytest.approx(-0.0125, abs=1e-9)
    assert slacks["hold"] == pytest.approx(0.06217, abs=1e-9)


def test_fast_corner_slacks_in_ns():
    slacks = figures.corner_slacks(case("flow_timing_fast.log"), "fast")
    assert slacks["setup"] == pytest.approx(0.30624, abs=1e-9)
    assert slacks["hold"] == pytest.approx(0.02842, abs=1e-9)


def test_time_unit_sets_the_scale():
    log = case("flow_timing_slow.log")
    in_ns = log.replace(" time 1ps", " time 1ns").replace("-12.50   slack", "-0.0125   slack")
    assert figures.corner_slacks(in_ns, "slow")["setup"] == pytest.approx(-0.0125, abs=1e-9)
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(log.replace(" time 1ps", " time 1fs"), "slow")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_setup_in_either_order(order):
    log = case("flow_timing_slow.log")
    if order == (1, 0):
        log = swap_paths(log, 0, 1)
    assert figures.corner_slacks(log, "slow")["setup"] == pytest.approx(-0.0125, abs=1e-9)


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_worst_hold_in_either_order(order):
    log = case("flow_timing_fast.log")
    if order == (3, 2):
        log = swap_paths(log, 2, 3)
    assert figures.corner_slacks(log, "fast")["hold"] == pytest.approx(0.02842, abs=1e-9)


def test_setup_and_hold_follow_the_path_type():
    log = case("flow_timing_slow.log")
    swapped = log.replace("Path Type: max", "Path Type: was_max") \
                 .replace("Path Type: min", "Path Type: max").replace("Path Type: was_max", "Path Type: min")
    slacks = figures.corner_slacks(swapped, "slow")
    assert slacks["setup"] == pytest.approx(0.06217, abs=1e-9)
    assert slacks["hold"] == pytest.approx(-0.0125, abs=1e-9)


def test_corner_must_match_its_log():
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(case("flow_timing_slow.log"), "fast")
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(case("flow_timing_fast.log"), "slow")


def test_fast_liberty_in_a_slow_log_fails():
    log = case("flow_timing_slow.log").replace("_SEQ_RVT_SS_", "_SEQ_RVT_FF_")
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(log, "slow")


@pytest.mark.parametrize("damage", [
    ("measured = slow", ""),
    ("corner = slow", ""),
    (" time 1ps", ""),
    ("-12.50   slack (VIOLATED)", "-12.50   slack (MET)"),
    ("827.40   slack (MET)", "INF   slack (MET)"),
    ("Path Type: min", "Path Type: ?"),
])
def test_garbled_timing_log_fails(damage):
    log = case("flow_timing_slow.log").replace(*damage)
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(log, "slow")


def test_log_without_paths_fails():
    log = case("flow_timing_slow.log")
    head = log.split("Startpoint:")[0]
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(head + "No paths found.\nmeasured = slow\n", "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read(tmp_path / "timing_slow.log")


# ----------------------------------------------------------------------------
# Parasitic annotation
# ----------------------------------------------------------------------------

def annotation(loads, partial=()):
    """A parasitic annotation report with its load counts, as measure.tcl prints them."""
    lines = [f"Found {len(loads)} unannotated drivers."]
    lines += [f" {name}" for name in loads]
    lines.append(f"Found {len(partial)} partially unannotated drivers.")
    for name in partial:
        lines += [f" {name}", f"  {name}_load/A"]
    lines += [f"driver_loads = {count} {name}" for name, count in loads.items()]
    return "\n".join(lines) + "\n"


ANNOTATED = {"reg_write_data[14]": 0, "clkload0/Y": 0, "u_gearbox.first_err\\[0\\]$_DFF_N_/QN": 0}


def test_drivers_without_loads_pass():
    assert figures.unannotated_loads(annotation(ANNOTATED)) == ANNOTATED
    assert figures.unannotated_loads(annotation({})) == {}


@pytest.mark.parametrize("position", [0, 2])
def test_unannotated_driven_net_fails(position):
    loads = dict(ANNOTATED)
    name = list(loads)[position]
    loads[name] = 1
    with pytest.raises(figures.FigureError, match="timed as ideal"):
        figures.unannotated_loads(annotation(loads))


def test_driven_output_port_fails():
    with pytest.raises(figures.FigureError):
        figures.unannotated_loads(annotation({**ANNOTATED, "u_out/Y": 3}))


def test_partially_annotated_driver_fails():
    with pytest.raises(figures.FigureError):
        figures.unannotated_loads(annotation(ANNOTATED, partial=["u_buffer/Y"]))


@pytest.mark.parametrize("damage", [
    ("Found 3 unannotated drivers.", "Found 2 unannotated drivers."),
    ("Found 3 unannotated drivers.", "Found 4 unannotated drivers."),
    ("driver_loads = 0 clkload0/Y\n", ""),
    ("driver_loads = 0 clkload0/Y", "driver_loads = ? clkload0/Y"),
    ("driver_loads = 0 clkload0/Y", "driver_loads = 0 clkload9/Y"),
    ("Found 0 partially unannotated drivers.\n", ""),
    (" clkload0/Y\n", " clkload0/Y\n<html>proxy error</html>\n"),
])
def test_garbled_annotation_report_fails(damage):
    report = annotation(ANNOTATED)
    assert damage[0] in report
    with pytest.raises(figures.FigureError):
        figures.unannotated_loads(report.replace(*damage))


def test_missing_or_doubled_annotation_report_fails():
    report = annotation(ANNOTATED)
    with pytest.raises(figures.FigureError):
        figures.unannotated_loads(case("flow_timing_fast.log").split("Found")[0])
    with pytest.raises(figures.FigureError):
        figures.unannotated_loads(report + report)


def test_count_without_listed_drivers_fails():
    with pytest.raises(figures.FigureError):
        figures.unannotated_loads(case("flow_timing_slow.log"))


# ----------------------------------------------------------------------------
# Routing, antennas and derate
# ----------------------------------------------------------------------------

def test_drc_count_agrees_with_log():
    assert figures.drc_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_empty_drc_report_counts_zero_only_with_a_clean_log():
    clean = case("flow_route.log").replace("violations = 3.", "violations = 0.")
    assert figures.drc_violations("", clean) == 0
    with pytest.raises(figures.FigureError):
        figures.drc_violations("", case("flow_route.log"))


@pytest.mark.parametrize("log_damage", [
    ("[INFO DRT-0198] Complete detail routing.", ""),
    ("Number of violations", "Violations"),
    ("violations = 3.", "violations = 2."),
])
def test_drc_with_broken_log_fails(log_damage):
    with pytest.raises(figures.FigureError):
        figures.drc_violations(case("flow_route_drc.rpt"), case("flow_route.log").replace(*log_damage))


def test_garbled_drc_report_fails():
    clean = case("flow_route.log").replace("violations = 3.", "violations = 0.")
    with pytest.raises(figures.FigureError):
        figures.drc_violations("<html>proxy error</html>\n", clean)


def test_antenna_count():
    log = case("flow_timing_slow.log")
    assert figures.antenna_violations(log) == 0
    broken = log.replace("Found 0 net", "Found 2 net").replace("Found 0 pin", "Found 3 pin")
    assert figures.antenna_violations(broken) == 2


@pytest.mark.parametrize("damage", [
    ("[INFO ANT-0002] Found 0 net violations.", ""),
    ("Found 0 pin violations.", "Found 4 pin violations."),
])
def test_antenna_log_damage_fails(damage):
    with pytest.raises(figures.FigureError):
        figures.antenna_violations(case("flow_timing_slow.log").replace(*damage))


def test_antenna_missing_in_fast_log_fails():
    with pytest.raises(figures.FigureError):
        figures.antenna_violations(case("flow_timing_fast.log"))


def test_derate_read_from_sdc():
    assert figures.derate(case("flow_final.sdc")) == {"early": 0.95, "late": 1.05}


@pytest.mark.parametrize("damage", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("-late 1.0500", "-late 1.0200"),
    ("-early 0.9500", "-early 0.9800"),
    ("-late 1.0500", "-cell_delay -late 1.0500"),
])
def test_weak_or_missing_derate_fails(damage):
    with pytest.raises(figures.FigureError):
        figures.derate(case("flow_final.sdc").replace(*damage))


def test_size():
    assert figures.size(case("flow_timing_slow.log")) == (4076, 1095.7)
    with pytest.raises(figures.FigureError):
        figures.size(case("flow_route.log"))


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

def fake_tools(folder, make_exit):
    """A make that exits with make_exit and writes nothing, ahead of the real one on PATH."""
    tools = folder / "bin"
    tools.mkdir()
    make = tools / "make"
    make.write_text(f"#!/bin/sh\nexit {make_exit}\n")
    make.chmod(make.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder / "run"),
                FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


@pytest.mark.parametrize("make_exit", [2, 0])
def test_script_prints_no_figure_when_the_flow_fails(tmp_path, make_exit):
    env = fake_tools(tmp_path, make_exit)
    ran = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True, env=env)
    assert ran.returncode != 0
    assert " = " not in ran.stdout


def routed_run(folder, loads):
    """A finished flow run in folder, with a make and an openroad that print the stored logs."""
    env = fake_tools(folder, 0)
    tools = folder / "bin"
    (tools / "make").write_text(
        "#!/bin/sh\n"
        "for word in \"$@\"; do\n"
        "  case $word in\n"
        "    print-SLOW_LIB_FILES) echo 'SLOW_LIB_FILES: /lib/cells_SS_nldm.lib' ;;\n"
        "    print-FAST_LIB_FILES) echo 'FAST_LIB_FILES: /lib/cells_FF_nldm.lib' ;;\n"
        "  esac\n"
        "done\n")

    for corner in ("slow", "fast"):
        log = re.sub(r"^Found \d+ .*drivers\.\n", "", case(f"flow_timing_{corner}.log"), flags=re.MULTILINE)
        head, start, tail = log.partition("Startpoint:")
        (folder / f"timing_{corner}.txt").write_text(head + annotation(loads) + start + tail)
    openroad = tools / "openroad"
    openroad.write_text(f"#!{sys.executable}\nimport os, sys\n"
                        f"sys.stdout.write(open('{folder}/timing_' + os.environ['MEASURE_CORNER'] + '.txt').read())\n")
    openroad.chmod(openroad.stat().st_mode | stat.S_IEXEC)

    run = folder / "run"
    stage = "asap7/rx_logic/base"
    for kind in ("results", "reports", "logs"):
        (run / kind / stage).mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef"):
        (run / "results" / stage / name).write_text("routed\n")
    (run / "results" / stage / "6_final.sdc").write_text(case("flow_final.sdc"))
    (run / "reports" / stage / "5_route_drc.rpt").write_text(case("flow_route_drc.rpt"))
    (run / "logs" / stage / "5_2_route.log").write_text(case("flow_route.log"))
    return env


def test_script_prints_figures_of_an_annotated_run(tmp_path):
    env = routed_run(tmp_path, ANNOTATED)
    ran = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True, env=env)
    assert ran.returncode == 0, ran.stderr
    assert "setup_slack_slow_ns = -0.0125" in ran.stdout
    assert "hold_slack_fast_ns = 0.0284" in ran.stdout


def test_script_fails_on_a_driven_net_without_parasitics(tmp_path):
    env = routed_run(tmp_path, {**ANNOTATED, "u_out/Y": 1})
    ran = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True, env=env)
    assert ran.returncode != 0
    assert " = " not in ran.stdout
    assert "u_out/Y" in ran.stderr
