# ----------------------------------------------------------------------------
# test_corner.py    kit flip-flops and corner files of the benches
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from benches import corner


def test_flop_cells_rename_every_device_and_drop_widths(tmp_path):
    path = corner.flop_cells(tmp_path)
    text = path.read_text()
    for name in corner.FLOPS:
        assert f".SUBCKT {name}" in text
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 52
    assert not any(" w=" in line.lower() for line in devices)
    assert not any(line.lower().startswith("m") for line in text.splitlines())


def test_flop_cells_refuse_a_missing_cell_and_library(tmp_path):
    with pytest.raises(corner.CornerError):
        corner.flop_cells(tmp_path, names=("DFFnokit",))
    with pytest.raises(corner.CornerError):
        corner.flop_cells(tmp_path, library=tmp_path / "nokit.cdl")


def test_flop_inputs_keep_the_gates_of_d_and_clk(tmp_path):
    text = corner.flop_inputs(tmp_path).read_text()
    for name in corner.FLOPS:
        block = text[text.index(f".subckt {name}_input CLK D VDD VSS"):]
        block = block[:block.index(".ends")]
        devices = [line.split() for line in block.splitlines() if line.startswith("N")]
        gates = sorted(words[2] for words in devices)
        assert gates == ["CLK", "CLK", "D", "D", "clkn", "clkn"]
        assert "xbuffer" not in block
        assert not any("QN" in words[1:5] for words in devices)
        assert all(words[3] in ("VDD", "VSS") for words in devices)


def test_flop_inputs_share_one_port_buffer_between_both_flops(tmp_path):
    text = corner.flop_inputs(tmp_path).read_text()
    block = text[text.index(f".subckt {corner.PORT_LOAD} CLK D VDD VSS"):]
    block = block[:block.index(".ends")].splitlines()
    assert [line for line in block if line.startswith("xbuffer")] == [f"xbuffer D VDD VSS DB {corner.PORT_BUFFER}"]
    assert sorted(line.split()[1:] for line in block if line.startswith("xflop")) == sorted(
        ["CLK", "DB", "VDD", "VSS", f"{name}_input"] for name in corner.FLOPS)


def test_flop_inputs_carry_the_whole_port_buffer(tmp_path):
    text = corner.flop_inputs(tmp_path).read_text()
    block = text[text.index(f".SUBCKT {corner.PORT_BUFFER} A VDD VSS Y"):]
    block = block[:block.index(".ENDS")]
    devices = [line.split() for line in block.splitlines() if line.startswith("N")]
    assert sorted((words[1], words[2]) for words in devices) == [("AN", "A"), ("AN", "A"), ("Y", "AN"), ("Y", "AN")]
    assert all("lvt" in words[5] for words in devices)


def test_flop_inputs_refuse_a_cell_without_the_flop_pins(tmp_path):
    library = tmp_path / "nokit.cdl"
    library.write_text(".SUBCKT DFFnokit A Y VDD VSS\nMM1 Y A VSS VSS nmos_rvt l=20n nfin=1 w=81n\n.ENDS\n")
    with pytest.raises(corner.CornerError):
        corner.flop_inputs(tmp_path, names=("DFFnokit",), library=library)


def test_mode_codes_are_eight_each_and_apart():
    assert len(corner.MODE_CODES["short"]) == 8
    assert len(corner.MODE_CODES["long"]) == 8
    assert not set(corner.MODE_CODES["short"]) & set(corner.MODE_CODES["long"])


# ----------------------------------------------------------------------------
# Block runs and training of each bench
# ----------------------------------------------------------------------------

def fake_runs(monkeypatch, tmp_path, calls):
    def block_figures(channel, folder, header, cells, corner_name, vdd):
        calls.append(("blocks", channel, corner_name))
        (Path(folder) / "blocks").mkdir(parents=True, exist_ok=True)
        (Path(folder) / "blocks" / "runs.json").write_text('{"cpu_s": {"tap": 18.5, "frontend_ac": 4.0}}')
        path = corner.Path(folder) / "blocks.json"
        path.write_text(corner.json.dumps({"corner": corner_name, "channel": channel}))
        return {"corner": corner_name, "channel": channel}, path

    def train(path, channel, folder):
        calls.append(("train", channel))
        flags = {"busy": 0, "done": 1, "offset_fail": 0, "ctle_fail": 0, "lms_fail": 0, "timeout": 0}
        return {"codes": {"ctle": 50}, "train_us": 25.0, "flags": flags}

    monkeypatch.setattr(corner, "ROOT", tmp_path / "root")
    monkeypatch.setattr(corner, "block_figures", block_figures)
    monkeypatch.setattr(corner, "train", train)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt a x\n.ends\n")
    return header, cells


def test_each_bench_makes_its_own_block_runs_and_training(monkeypatch, tmp_path):
    calls = []
    header, cells = fake_runs(monkeypatch, tmp_path, calls)
    first = corner.own_runs("long", tmp_path / "model", header, cells, "tt", 0.7)
    second = corner.own_runs("long", tmp_path / "lane", header, cells, "tt", 0.7)
    assert calls == [("blocks", "long", "tt"), ("train", "long")] * 2
    assert first[1] == tmp_path / "model" / "blocks.json" and second[1] == tmp_path / "lane" / "blocks.json"
    assert first[1].exists() and second[1].exists()


def test_own_runs_refuse_a_training_with_a_flag(monkeypatch, tmp_path):
    calls = []
    header, cells = fake_runs(monkeypatch, tmp_path, calls)
    flags = {"busy": 0, "done": 1, "offset_fail": 0, "ctle_fail": 0, "lms_fail": 1, "timeout": 0}
    monkeypatch.setattr(corner, "train", lambda path, channel, folder: {"codes": {}, "flags": flags})
    with pytest.raises(corner.CornerError, match="lms_fail"):
        corner.own_runs("long", tmp_path / "one", header, cells, "tt", 0.7)


def test_a_flagged_training_carries_its_flags_and_codes(monkeypatch, tmp_path):
    calls = []
    header, cells = fake_runs(monkeypatch, tmp_path, calls)
    flags = {"busy": 0, "done": 1, "offset_fail": 0, "ctle_fail": 1, "lms_fail": 0, "timeout": 1}
    codes = {"ctle": 48, "tap": 23, "thr": 37}
    monkeypatch.setattr(corner, "train", lambda path, channel, folder: {"codes": codes, "flags": flags})
    with pytest.raises(corner.TrainingFlagged) as raised:
        corner.own_runs("long", tmp_path / "one", header, cells, "tt", 0.7)
    assert str(raised.value) == "training ended with ctle_fail, timeout (codes ctle 48, tap 23, thr 37)"
    assert raised.value.figures() == ["flag_done = 1", "flag_offset_fail = 0", "flag_ctle_fail = 1",
                                      "flag_lms_fail = 0", "flag_timeout = 1", "code_ctle = 48", "code_tap = 23",
                                      "code_thr = 37"]


@pytest.mark.parametrize("error", ["training", "simulation", "missing", "garbled"])
def test_a_training_that_could_not_run_is_a_corner_error(monkeypatch, tmp_path, error):
    from tb import train

    def stopped(path, channel, folder):
        raise {"training": train.TrainingError("the training run stopped: no record"),
               "simulation": train.simulate.SimulationError("iverilog is not on the PATH"),
               "missing": FileNotFoundError("no block figures at nokit.json"),
               "garbled": ValueError("mode 'medium' is neither short nor long")}[error]

    monkeypatch.setattr(train, "train", stopped)
    with pytest.raises(corner.CornerError, match="training could not run"):
        corner.train(tmp_path / "nokit.json", "long", tmp_path)


def test_block_figures_print_the_tap_dac_figures_of_their_own_runs(monkeypatch, tmp_path, capsys):
    from tests.test_characterise import gain_stage_figures, summer_figures

    def characterise(channel, codes, folder, header, cells, corner, vdd):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "runs.json").write_text(json.dumps({"cpu_s": {"tap": 18.5}, **summer_figures(),
                                                      **gain_stage_figures()}))
        return {"corner": corner, "channel": channel}

    monkeypatch.setattr(corner, "characterise", characterise)
    corner.block_figures("long", tmp_path, "header.spice", "cells.spice", "ss", 0.665)
    printed = capsys.readouterr().out
    assert "summer_mirror_drain_min_mv = 50.0\n" in printed
    assert "summer_msb_ua = tap:198.90 dump:164.60\n" in printed
    assert "gain_stage_cm_mv = in:360.0 out:543.2\n" in printed


def test_block_figures_refuse_runs_without_the_gain_stage_figures(monkeypatch, tmp_path):
    from tests.test_characterise import summer_figures

    def characterise(channel, codes, folder, header, cells, corner, vdd):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "runs.json").write_text(json.dumps({"cpu_s": {"tap": 18.5}, **summer_figures()}))
        return {"corner": corner, "channel": channel}

    monkeypatch.setattr(corner, "characterise", characterise)
    with pytest.raises(RuntimeError, match="gain stage"):
        corner.block_figures("long", tmp_path, "header.spice", "cells.spice", "ss", 0.665)


def test_block_figures_refuse_runs_without_the_tap_dac_figures(monkeypatch, tmp_path):
    def characterise(channel, codes, folder, header, cells, corner, vdd):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "runs.json").write_text(json.dumps({"cpu_s": {"tap": 18.5}}))
        return {"corner": corner, "channel": channel}

    monkeypatch.setattr(corner, "characterise", characterise)
    with pytest.raises(RuntimeError, match="summer"):
        corner.block_figures("long", tmp_path, "header.spice", "cells.spice", "ss", 0.665)
