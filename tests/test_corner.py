# ----------------------------------------------------------------------------
# test_corner.py    kit flip-flops and corner files of the benches
# ----------------------------------------------------------------------------

import pytest

from model import corner


def test_flop_cells_rename_every_device_and_drop_widths(tmp_path):
    path = corner.flop_cells(tmp_path)
    text = path.read_text()
    for name in corner.FLOPS:
        assert f".SUBCKT {name}" in text
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 48
    assert not any(" w=" in line.lower() for line in devices)
    assert not any(line.lower().startswith("m") for line in text.splitlines())


def test_flop_cells_refuse_a_missing_cell_and_library(tmp_path):
    with pytest.raises(corner.CornerError):
        corner.flop_cells(tmp_path, names=("DFFnokit",))
    with pytest.raises(corner.CornerError):
        corner.flop_cells(tmp_path, library=tmp_path / "nokit.cdl")


def test_mode_codes_are_eight_each_and_apart():
    assert len(corner.MODE_CODES["short"]) == 8
    assert len(corner.MODE_CODES["long"]) == 8
    assert not set(corner.MODE_CODES["short"]) & set(corner.MODE_CODES["long"])
