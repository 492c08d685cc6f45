# ----------------------------------------------------------------------------
# test_xcc_sweep.py    gain stage sweep measurements on known transfers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import xcc_sweep

UP = np.linspace(-0.2, 0.2, 801)
DOWN = UP[::-1]


def relay(inputs, threshold, level=0.3, gain=3.0):
    """Linear stage clipped at +-level whose output jumps at +-threshold, like a latched stage."""
    state = -1.0 if inputs[0] < 0 else 1.0
    outputs = []
    for value in inputs:
        if value > threshold:
            state = 1.0
        elif value < -threshold:
            state = -1.0
        outputs.append(np.clip(gain * value + state * level / 2, -level, level))
    return np.array(outputs)


# ----------------------------------------------------------------------------
# Hysteresis
# ----------------------------------------------------------------------------

def test_latched_stage_reads_its_jump():
    up, down = relay(UP, 0.05), relay(DOWN, 0.05)
    assert xcc_sweep.hysteresis(UP, up, DOWN, down) == pytest.approx(0.3, abs=0.005)


def test_clean_stage_reads_zero():
    clean = 0.35 * np.tanh(3.0 * UP / 0.35)
    assert xcc_sweep.hysteresis(UP, clean, DOWN, clean[::-1]) < 1e-12


def test_swapped_passes_read_the_same():
    up, down = relay(UP, 0.05), relay(DOWN, 0.05)
    assert xcc_sweep.hysteresis(DOWN, down, UP, up) == pytest.approx(xcc_sweep.hysteresis(UP, up, DOWN, down))


def test_offset_between_passes_reads_its_size():
    clean = 3.0 * UP
    assert xcc_sweep.hysteresis(UP, clean + 0.004, DOWN, clean[::-1]) == pytest.approx(0.004, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "length", "turns", "apart", "empty"])
def test_garbled_pass_fails(garble):
    up, down = 3.0 * UP, 3.0 * DOWN
    up_in = UP.copy()
    if garble == "nan":
        up[400] = np.nan
    elif garble == "length":
        up = up[:-1]
    elif garble == "turns":
        up_in = np.concatenate([UP[:400], UP[400:][::-1]])
    elif garble == "apart":
        up_in = UP + 1.0
    elif garble == "empty":
        up_in, up = np.array([]), np.array([])
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.hysteresis(up_in, up, DOWN, down)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def test_tanh_compression_matches_its_formula():
    level = 0.3
    outputs = level * np.tanh(3.0 * UP / level)
    expected = 20 * np.log10(3.0 * level * np.arctanh(0.15 / level) / 3.0 / 0.15)
    assert xcc_sweep.compression_db(UP, outputs, span=1e-4) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(0.82, abs=0.01)


def test_linear_stage_has_no_compression():
    assert xcc_sweep.compression_db(UP, 2.5 * UP) == pytest.approx(0.0, abs=1e-9)


def test_inverted_or_short_transfer_fails():
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.compression_db(UP, -2.5 * UP)
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.compression_db(UP, 0.5 * UP)


# ----------------------------------------------------------------------------
# Probe and opened copies
# ----------------------------------------------------------------------------

SPLIT = """.subckt xcc_amp inp inn outp outn ibias vdd vss
R1 vdd tapn 300
R2 tapn outn 140
R3 vdd tapp 300
R4 tapp outp 140
N6 outn tapp xn vss nmos_lvt l=20n nfin=200
N7 outp tapn xp vss nmos_lvt l=20n nfin=200
N4 xn inp tailn vss nmos_lvt l=20n nfin=400
N5 xp inn tailp vss nmos_lvt l=20n nfin=400
R8 tailn tailp 350
.ends
"""


def test_probe_brings_out_both_drains_and_sources(tmp_path):
    netlist = tmp_path / "xcc_amp.spice"
    netlist.write_text(SPLIT)
    text = xcc_sweep.cells(netlist)
    assert ".subckt xcc_amp_probe inp inn outp outn ibias vdd vss xn xp tailn tailp tapp tapn" in text
    opened = text[text.index(".subckt xcc_amp_open"):]
    assert "N6 outn drive_n xn" in opened and "N7 outp drive_p xp" in opened


def test_cascode_gate_on_a_port_fails(tmp_path):
    netlist = tmp_path / "xcc_amp.spice"
    netlist.write_text(SPLIT.replace("N6 outn tapp xn", "N6 outn vdd xn"))
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.cells(netlist)


def test_missing_input_device_fails(tmp_path):
    netlist = tmp_path / "xcc_amp.spice"
    netlist.write_text(SPLIT.replace("N5 xp inn tailp", "N5 xp vdd tailp"))
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.cells(netlist)
