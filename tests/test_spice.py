# ----------------------------------------------------------------------------
# test_spice.py    kit root and corner headers
# ----------------------------------------------------------------------------

import pytest

from benches import spice


def test_an_unset_kit_root_stops_with_its_name(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is unset"):
        spice.header("tt")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is unset"):
        spice.PDK_ROOT


def test_a_kit_root_without_asap7_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="holds no asap7"):
        spice.header("ss")


def test_the_header_reads_the_kit_root_and_corner(monkeypatch, tmp_path):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = spice.header("ss")
    assert f".include {tmp_path}/asap7/models/ngspice/7nm_SS.pm" in text
    assert ".param vdd=0.665" in text
    spice.write_spiceinit(tmp_path / "run")
    assert f"osdi {tmp_path}/asap7/models/osdi/bsimcmg.osdi" in (tmp_path / "run" / ".spiceinit").read_text()
