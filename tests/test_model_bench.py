# ----------------------------------------------------------------------------
# test_model_bench.py    model bench reports on trainings of known end
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from benches import corner, model_bench
from model.bitmodel.synthetic import ideal_blocks

LEVEL = 0.1
TOP = 0.16
NOISE = 1.5e-3
Q = 7.03

CLEAN = {"busy": 0, "done": 1, "offset_fail": 0, "ctle_fail": 0, "lms_fail": 0, "timeout": 0}
CODES = {"ctle": 50, "tap": 0, "thr": 40, "ofs_even": 31, "ofs_odd": 33, "ofs_err": 30}
STEPS = {"trim": 483, "ctle": 14267, "final": 2000, "frontend": 2500}


def training(**flags):
    """A training result as the Icarus run returns it, clean unless flags are given."""
    flags = {**CLEAN, **flags}
    clean = flags["done"] and not flags["busy"] and not any(flags[name] for name in model_bench.FAILURES)
    return {"mode": "long", "codes": dict(CODES), "flags": flags, "passed": bool(clean), "metric_code": 12,
            "step_cycles": dict(STEPS), "cycles": 19255, "train_us": 25.6733 if clean else None}


@pytest.fixture
def runs(monkeypatch, tmp_path):
    """Own block runs and training in a root of their own, on ideal block figures and a stand-in for the Icarus training."""
    state = {"figures": ideal_blocks(level=LEVEL, codes=(50,)), "training": training(), "trainings": 0}
    state["figures"]["slicer"]["threshold_balance_v"] = [-TOP, TOP]

    def block_figures(channel, folder, header, cells, corner_name, vdd):
        (Path(folder) / "blocks").mkdir(parents=True, exist_ok=True)
        (Path(folder) / "blocks" / "runs.json").write_text('{"cpu_s": {"tap": 18.5, "frontend_ac": 4.0}}')
        path = Path(folder) / "blocks.json"
        path.write_text(json.dumps(state["figures"]))
        return state["figures"], path

    def run_training(figures_path, channel, folder):
        state["trainings"] += 1
        return json.loads(json.dumps(state["training"]))

    monkeypatch.setattr(corner, "ROOT", tmp_path / "root")
    monkeypatch.setattr(corner, "block_figures", block_figures)
    monkeypatch.setattr("tb.train.train", run_training)
    header = tmp_path / "header.spice"
    header.write_text(".temp 105\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt a x\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    state["header"], state["cells"] = header, cells
    return state


def bench(tmp_path, capsys, name="run"):
    status = model_bench.main(["--channel", "long", "--corner", "ss", "--folder", str(tmp_path / name)])
    printed = capsys.readouterr()
    figures = {found[0]: float(found[1]) for found in re.findall(r"(?m)^(\w+) = (\S+)$", printed.out)}
    return status, figures, printed


# ----------------------------------------------------------------------------
# Clean and flagged trainings
# ----------------------------------------------------------------------------

def test_a_clean_training_reports_its_time_and_margins(runs, tmp_path, capsys):
    status, figures, _ = bench(tmp_path, capsys)
    assert figures["own_block_runs"] == 2 and figures["own_block_runs_cpu_s"] == pytest.approx(22.5)
    assert figures["own_training_cycles"] == 19255
    assert status == 0
    assert figures["train_us"] == pytest.approx(25.6733)
    assert figures["flag_done"] == 1 and figures["flag_ctle_fail"] == 0
    assert figures["margin_mv"] == pytest.approx(2e3 * (LEVEL - Q * NOISE), abs=0.05)
    assert figures["code_ctle"] == 50


@pytest.mark.parametrize("flag", ("offset_fail", "timeout"))
def test_a_flagged_training_reports_flags_codes_and_margins_but_no_time(runs, tmp_path, capsys, flag):
    runs["training"] = training(**{flag: 1})
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 0
    assert "train_us" not in figures and "train_cycles" not in figures
    assert figures[f"flag_{flag}"] == 1 and figures["flag_done"] == 1
    assert sum(figures[f"flag_{name}"] for name in model_bench.FAILURES) == 1
    assert figures["code_thr"] == 40 and figures["code_ofs_odd"] == 33
    assert figures["margin_mv"] == pytest.approx(2e3 * (LEVEL - Q * NOISE), abs=0.05)
    assert f"training ended with {flag}" in printed.out


def test_a_training_that_never_reached_done_fails_the_bench(runs, tmp_path, capsys):
    runs["training"] = training(done=0, busy=1, timeout=1)
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 1
    assert set(figures) == {"own_block_runs", "own_block_runs_cpu_s"}
    assert "never reached done" in printed.err


def test_a_training_done_but_still_busy_fails_the_bench(runs, tmp_path, capsys):
    runs["training"] = training(busy=1)
    assert bench(tmp_path, capsys)[0] == 1


def test_a_training_without_its_flags_fails_the_bench(runs, tmp_path, capsys):
    runs["training"] = {key: value for key, value in training().items() if key != "flags"}
    status, _, printed = bench(tmp_path, capsys)
    assert status == 1
    assert "STATUS flags" in printed.err


# ----------------------------------------------------------------------------
# The lane bench stays strict
# ----------------------------------------------------------------------------

def test_own_runs_refuse_flags_unless_allowed(runs, tmp_path):
    runs["training"] = training(lms_fail=1)
    arguments = ("long", tmp_path / "lane", runs["header"], runs["cells"], "ss", 0.665)
    with pytest.raises(corner.CornerError, match="lms_fail"):
        corner.own_runs(*arguments)
    _, _, trained = corner.own_runs(*arguments, allow_flags=True)
    assert trained["flags"]["lms_fail"] == 1
    assert runs["trainings"] == 2


# ----------------------------------------------------------------------------
# Closed eyes
# ----------------------------------------------------------------------------

def test_an_eye_closed_at_every_phase_reports_its_negative_margin(runs, tmp_path, capsys):
    faint = 5e-3
    runs["figures"] = ideal_blocks(level=faint, codes=(50,))
    runs["training"] = training(ctle_fail=1)
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 0
    assert figures["margin_mv"] == pytest.approx(2e3 * (faint - Q * NOISE), abs=0.05)
    assert figures["margin_ui"] == 0.0
    assert figures["isi_eye_mv"] == pytest.approx(2e3 * faint, abs=0.05)
    assert "closed at every sampling phase" in printed.out


def test_codes_outside_the_block_runs_give_no_margin(runs, tmp_path, capsys):
    runs["training"] = dict(training(ctle_fail=1), codes={**CODES, "ctle": 48})
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 0
    assert figures["code_ctle"] == 48
    assert not any(name.startswith(("margin", "isi_eye")) for name in figures)
    assert "no margin is reported" in printed.out


def test_own_runs_train_again_in_each_folder_and_refuse_flags(runs, tmp_path):
    arguments = (runs["header"], runs["cells"], "ss", 0.665)
    corner.own_runs("long", tmp_path / "one", *arguments)
    corner.own_runs("long", tmp_path / "two", *arguments)
    assert runs["trainings"] == 2
    runs["training"] = training(ctle_fail=1)
    with pytest.raises(corner.CornerError, match="ctle_fail"):
        corner.own_runs("long", tmp_path / "three", *arguments)
    runs["training"] = {"codes": dict(CODES), "flags": {"done": 1}}
    with pytest.raises(corner.CornerError, match="STATUS"):
        corner.own_runs("long", tmp_path / "four", *arguments)


# ----------------------------------------------------------------------------
# Trainings on channels beyond the modes
# ----------------------------------------------------------------------------

def test_a_ctle_fail_on_a_channel_longer_than_the_lead_in_still_gets_margins(runs, tmp_path, capsys):
    # 2.2 ns of channel is more than the 16 UI of preamble of the model's
    # sampling-phase rule, so the phase comes from the isolated one alone
    runs["figures"] = ideal_blocks(level=LEVEL, delay=2.2e-9, codes=(50,))
    runs["figures"]["slicer"]["threshold_balance_v"] = [-TOP, TOP]
    runs["training"] = training(ctle_fail=1)
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 0
    assert figures["flag_ctle_fail"] == 1 and "train_us" not in figures
    assert figures["margin_mv"] == pytest.approx(2e3 * (LEVEL - Q * NOISE), abs=0.05)
    assert figures["margin_ui"] > 0.8
    assert "training ended with ctle_fail" in printed.out


def test_a_training_that_could_not_run_fails_the_bench_with_a_message(runs, monkeypatch, tmp_path, capsys):
    from tb import train

    def stopped(figures_path, channel, folder):
        raise train.TrainingError("the training run stopped: ModelError: nokit")

    monkeypatch.setattr("tb.train.train", stopped)
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 1 and set(figures) == {"own_block_runs", "own_block_runs_cpu_s"}
    assert "model bench failed: training could not run" in printed.err


# ----------------------------------------------------------------------------
# Data level against the threshold's top
# ----------------------------------------------------------------------------
# The ideal blocks put the data level at LEVEL, and the fixture puts code 63
# at TOP, both at the summer output.


def with_summer_gain(figures, gain):
    """The same data level at the summer output through a summer of this gain."""
    figures = json.loads(json.dumps(figures))
    for curve in figures["ctle"].values():
        curve["re"] = [value / gain for value in curve["re"]]
        curve["im"] = [value / gain for value in curve["im"]]
    sweep = figures["ctle_sweep"]
    sweep["sweep_out_up_v"] = [value / gain for value in sweep["sweep_out_up_v"]]
    sweep["sweep_out_down_v"] = [value / gain for value in sweep["sweep_out_down_v"]]
    summer = figures["summer"]
    summer["response"]["re"] = [value * gain for value in summer["response"]["re"]]
    summer["response"]["im"] = [value * gain for value in summer["response"]["im"]]
    summer["sweep_out_v"] = [value * gain for value in summer["sweep_out_v"]]
    return figures


def test_the_data_level_share_adds_the_front_end_offset(runs, tmp_path, capsys):
    status, figures, _ = bench(tmp_path, capsys)
    assert status == 0
    assert figures["data_level_mv"] == pytest.approx(1e3 * LEVEL, abs=0.05)
    assert figures["threshold_top_mv"] == pytest.approx(1e3 * TOP)
    assert figures["frontend_offset_mv"] == pytest.approx(12.0)
    assert figures["data_level_pct_of_top"] == pytest.approx(100 * (LEVEL + 12e-3) / TOP, abs=0.05)


def test_the_front_end_offset_is_taken_through_the_summer_gain(runs, tmp_path, capsys):
    runs["figures"] = with_summer_gain(runs["figures"], 2.0)
    status, figures, _ = bench(tmp_path, capsys)
    assert status == 0
    assert figures["data_level_mv"] == pytest.approx(1e3 * LEVEL, abs=0.05)
    assert figures["frontend_offset_mv"] == pytest.approx(24.0, rel=1e-3)
    assert figures["data_level_pct_of_top"] == pytest.approx(100 * (LEVEL + 24e-3) / TOP, abs=0.05)


def test_a_lower_top_gives_the_higher_share_and_over_80_percent_fails(runs, tmp_path, capsys):
    runs["figures"]["slicer"]["threshold_balance_v"] = [-0.5 * TOP, 0.5 * TOP]
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 1
    assert figures["threshold_top_mv"] == pytest.approx(500 * TOP)
    assert figures["data_level_pct_of_top"] == pytest.approx(200 * (LEVEL + 12e-3) / TOP, abs=0.05)
    assert "over 80%" in printed.err


@pytest.mark.parametrize("share, status", ((0.79, 0), (0.81, 1)))
def test_the_share_fails_just_over_80_percent(runs, tmp_path, capsys, share, status):
    top = (LEVEL + 12e-3) / share
    runs["figures"]["slicer"]["threshold_balance_v"] = [-top, top]
    found, figures, _ = bench(tmp_path, capsys)
    assert figures["data_level_pct_of_top"] == pytest.approx(100 * share, abs=0.1)
    assert found == status


@pytest.mark.parametrize("slicer, message", (
    ({"threshold_codes": [0, 48], "threshold_balance_v": [-TOP, 0.75 * TOP]}, "no balance at threshold code 63"),
    ({"threshold_codes": [0, 63], "threshold_balance_v": [TOP, -TOP]}, "not above zero"),
))
def test_a_threshold_without_a_top_above_zero_fails_the_bench(runs, tmp_path, capsys, slicer, message):
    runs["figures"]["slicer"].update(slicer)
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 1
    assert "data_level_pct_of_top" not in figures
    assert message in printed.err


def test_a_flagged_training_leaves_the_threshold_range_unjudged_and_keeps_its_margins(runs, tmp_path, capsys):
    runs["figures"]["slicer"]["threshold_balance_v"] = [TOP, -TOP]
    runs["training"] = training(ctle_fail=1)
    status, figures, printed = bench(tmp_path, capsys)
    assert status == 0
    assert figures["flag_ctle_fail"] == 1 and "margin_mv" in figures
    assert "data_level_pct_of_top" not in figures
    assert "range is not judged" in printed.out
