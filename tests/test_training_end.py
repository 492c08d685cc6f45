# ----------------------------------------------------------------------------
# test_training_end.py    training ends done on any channel, benches report it
# ----------------------------------------------------------------------------

import json
import sys

from pathlib import Path

import pytest

from benches import corner, lane, loss_sweep, spice, start_polarity
from channel import cascade
from model.bitmodel import synthetic_blocks
from model.bitmodel.synthetic import ideal_blocks

FLAGS = ("offset_fail", "ctle_fail", "lms_fail", "timeout")
CODES = {"ctle": 50, "tap": 3, "thr": 36, "ofs_even": 31, "ofs_odd": 33, "ofs_err": 30}


# ----------------------------------------------------------------------------
# The long route twice in series, trained in Icarus
# ----------------------------------------------------------------------------
# The front end's .ac run at the long mode's middle code, with two copies of
# channel_long in series in place of one, gives the channel response
# (schematic cells at tt). The rest of the block figures are the model's
# synthetic ones. One training of the RTL in Icarus then runs against the
# model from reset. It must end done, whatever the flags.

def test_the_long_route_twice_in_series_trains_to_a_defined_end(tmp_path, capsys):
    from tb import train

    header, cells = spice.header_file(tmp_path, "tt"), spice.cells_file(tmp_path)
    deck, name = cascade.cascade_deck(spice.ROOT / "spice" / "channel_long.sp", 2, tmp_path)
    figures = synthetic_blocks("long")
    figures["channel_response"] = loss_sweep.channel_response("long", deck, name, tmp_path / "frontend", header,
                                                              cells, spice.supply("tt"))
    pads_db = loss_sweep.response_loss_db(figures["channel_response"])
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(figures))

    result = train.train(path, "long", tmp_path / "train")
    flags = result["flags"]
    with capsys.disabled():
        print(f"\nlong route x2, {pads_db:.1f} dB at the pads: "
              + ", ".join(f"{flag} {flags[flag]}" for flag in FLAGS) + f", codes {result['codes']}")
    assert pads_db > 28
    assert flags["done"] == 1 and flags["busy"] == 0
    assert result["codes"]["ctle"] in range(48, 56)
    assert result["cycles"] < 37500


# ----------------------------------------------------------------------------
# Benches on a training that ends with a flag
# ----------------------------------------------------------------------------

@pytest.fixture
def bench_runs(monkeypatch, tmp_path):
    """Block runs and training replaced by ideal figures and a stated training result."""
    state = {"training": None}

    def block_figures(channel, folder, header, cells, corner_name, vdd):
        (Path(folder) / "blocks").mkdir(parents=True, exist_ok=True)
        (Path(folder) / "blocks" / "runs.json").write_text('{"cpu_s": {"tap": 18.5, "frontend_ac": 4.0}}')
        path = corner.Path(folder) / "blocks.json"
        figures = ideal_blocks(level=0.1, codes=(50,))
        path.write_text(json.dumps(figures))
        return figures, path

    def run_training(figures_path, channel, folder):
        if isinstance(state["training"], Exception):
            raise state["training"]
        return json.loads(json.dumps(state["training"]))

    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt nokit a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(corner, "block_figures", block_figures)
    monkeypatch.setattr(corner, "flop_inputs", lambda folder, *args: tmp_path / "flop_inputs.spice")
    monkeypatch.setattr("tb.train.train", run_training)
    return state


def flagged(**raised):
    flags = {"busy": 0, "done": 1, **{name: 0 for name in FLAGS}, **raised}
    return {"mode": "long", "codes": dict(CODES), "flags": flags, "passed": False, "train_us": None}


BENCHES = [(lane, "lane bench failed"), (start_polarity, "start polarity failed")]


@pytest.mark.parametrize("module, failed", BENCHES)
@pytest.mark.parametrize("flag", FLAGS)
def test_a_flagged_training_gives_its_flags_and_a_plain_failure(bench_runs, monkeypatch, tmp_path, capsys, module,
                                                                failed, flag):
    bench_runs["training"] = flagged(**{flag: 1})
    monkeypatch.setattr(sys, "argv", ["bench", "--channel", "long", "--corner", "tt", "--folder", str(tmp_path / "b")])
    assert module.main() == 1
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines() if " = " in line)
    assert figures[f"flag_{flag}"] == "1" and figures["flag_done"] == "1"
    assert sum(int(figures[f"flag_{name}"]) for name in FLAGS) == 1
    assert figures["code_thr"] == "36" and figures["code_tap"] == "3"
    assert f"{failed}: training ended with {flag}" in printed.err
    assert "Traceback" not in printed.err


@pytest.mark.parametrize("module, failed", BENCHES)
def test_a_training_that_could_not_run_fails_the_bench_plainly(bench_runs, monkeypatch, tmp_path, capsys, module,
                                                               failed):
    from tb import train

    bench_runs["training"] = train.TrainingError("the training run stopped: no record")
    monkeypatch.setattr(sys, "argv", ["bench", "--channel", "long", "--corner", "tt", "--folder", str(tmp_path / "b")])
    assert module.main() == 1
    printed = capsys.readouterr()
    assert f"{failed}: training could not run: the training run stopped" in printed.err
    assert "flag_" not in printed.out


def test_a_training_that_never_ended_is_not_reported_as_flags(bench_runs, monkeypatch, tmp_path, capsys):
    bench_runs["training"] = dict(flagged(timeout=1), flags={**flagged()["flags"], "done": 0, "busy": 1})
    monkeypatch.setattr(sys, "argv", ["bench", "--channel", "long", "--folder", str(tmp_path / "b")])
    assert lane.main() == 1
    printed = capsys.readouterr()
    assert "never reached done" in printed.err and "flag_" not in printed.out
