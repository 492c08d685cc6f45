# ----------------------------------------------------------------------------
# test_characterise.py    block-run parsers and measurements on known signals
# ----------------------------------------------------------------------------

import json
import math
import os
import shutil

import numpy as np
import pytest

from benches import lane, spice
from benches import characterise as blocks
from benches.characterise import CharacteriseError

PERIOD = blocks.PERIOD
VDD = 0.7


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

NETLIST = """* two cells
.subckt dfe_summer inp inn outp outn vdd vss
R1 vdd outp {280*rscale} m=1
R2 vdd outn {280*rscale} m=1
.ends
.subckt other a b vdd vss
R1 vdd outq {90*rscale} m=1
.ends
"""


def test_instances_join_continuation_lines():
    text = "xa 1 2 3 cell\nxb 4\n+ 5 6 cell\nxc 7 8 other\nR1 cell 0 1k\n"
    assert blocks.instances(text, "cell") == [["1", "2", "3"], ["4", "5", "6"]]
    assert blocks.instances(text, "none") == []


def test_one_instance_refuses_none_and_two(tmp_path):
    path = tmp_path / "upper.sp"
    path.write_text("xa 1 2 cell\nxb 3 4 cell\n")
    with pytest.raises(CharacteriseError):
        blocks.one_instance(path, "cell")
    with pytest.raises(CharacteriseError):
        blocks.one_instance(path, "absent")


def test_load_resistor_reads_the_cell_and_refuses_a_missing_one(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert blocks.load_resistor(path, "dfe_summer") == "280"
    with pytest.raises(CharacteriseError):
        blocks.load_resistor(path, "other")
    with pytest.raises(CharacteriseError):
        blocks.load_resistor(path, "ctle_stage")


def test_gain_stage_and_summer_nodes_come_from_the_upper_netlists():
    gain = blocks.one_instance(blocks.UPPER["frontend"], "xcc_amp")
    summers = blocks.instances(blocks.UPPER["dfe"].read_text(), "dfe_summer")
    assert len(gain) == 7 and len(summers) == 2
    assert [nodes[11:13] for nodes in summers] == [["sep", "sen"], ["sop", "son"]]


def test_slicer_pins_match_the_dfe():
    found = blocks.instances(blocks.UPPER["dfe"].read_text(), "strongarm")
    data = next(nodes for nodes in found if nodes[-4:-2] == ["de", "deb"])
    error = next(nodes for nodes in found if nodes[-4:-2] == ["derr", "derrb"])
    mine = blocks.data_slicer("x", data[0], data[1], data[2], (data[3], data[4]), "de", "deb").split()[1:-1]
    assert mine == [node if node != "vss" else "0" for node in data]
    threshold = ("thp", "thn")
    mine = blocks.error_slicer("x", *error[:3], (error[3], error[4]), threshold, "derr", "derrb").split()[1:-1]
    assert mine[5:7] == error[5:7] == ["thn", "thp"]


def test_latch_loads_take_what_touches_the_odd_latch():
    lines = blocks.latch_loads(blocks.UPPER["demux"], ("do", "dob"))
    elements = [line for line in lines if not line.startswith("cw_")]
    assert elements and all(" do " in f" {line} " or " dob " in f" {line} " for line in elements)
    assert not any(" de " in f" {line} " for line in elements)
    local = {word for line in elements for word in line.split() if word.startswith("dmx_")}
    assert local and all(any(line.startswith(f"cw_{net} ") for line in lines) for net in local)
    assert not any(" vss " in f" {line} " for line in lines)


def test_latch_loads_refuse_an_output_nothing_takes(tmp_path):
    path = tmp_path / "demux.sp"
    path.write_text(".subckt demux d q vdd vss\nxa d q vdd vss retime\n.ends\n")
    with pytest.raises(CharacteriseError):
        blocks.latch_loads(path, ("absent",))
    path.write_text("* nothing\n")
    with pytest.raises(CharacteriseError):
        blocks.latch_loads(path, ("d",))


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_check_end_passes_a_whole_run_and_refuses_short_missing_and_garbled():
    blocks.check_end("tran_end = 1.0000e-09\n", "tran_end", 1e-9)
    with pytest.raises(CharacteriseError):
        blocks.check_end("tran_end = 4.0000e-10\n", "tran_end", 1e-9)
    with pytest.raises(CharacteriseError):
        blocks.check_end("nothing here\n", "tran_end", 1e-9)
    with pytest.raises(CharacteriseError):
        blocks.check_end("tran_end = 1.0e-09,0.0\n", "tran_end", 1e-9)


def test_printed_reads_the_last_value_and_refuses_missing_garbled_and_nan():
    assert blocks.printed("op_pads = 4.0e-01\nop_pads = 4.7e-01\n", "op_pads") == pytest.approx(0.47)
    for text in ("", "op_pads = zero\n", "op_pads = nan\n"):
        with pytest.raises(CharacteriseError):
            blocks.printed(text, "op_pads")


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_table_reads_real_and_complex_columns(tmp_path):
    write(tmp_path / "real.txt", " time v(a) v(b)", [[0, 1, 2], [1e-12, 3, 4]])
    t, columns = blocks.table(tmp_path / "real.txt", ["a", "b"])
    assert t == pytest.approx([0, 1e-12]) and columns["b"] == pytest.approx([2, 4])
    write(tmp_path / "ac.txt", " frequency v(a)", [[1e7, 0.5, -0.25], [2e7, 0.25, 0.5]])
    _, columns = blocks.table(tmp_path / "ac.txt", ["a"], complex_values=True)
    assert columns["a"] == pytest.approx([0.5 - 0.25j, 0.25 + 0.5j])


@pytest.mark.parametrize("garble", ["absent", "empty", "text", "columns", "nan", "scale", "one_row"])
def test_table_refuses_garbled_output(tmp_path, garble):
    path = tmp_path / "wave.txt"
    rows = [[0, 1, 2], [1e-12, 3, 4], [2e-12, 5, 6]]
    if garble == "empty":
        path.write_text("")
    elif garble == "text":
        path.write_text(" time v(a) v(b)\n0 1 two\n")
    elif garble == "columns":
        write(path, " time v(a)", [row[:2] for row in rows])
    elif garble == "nan":
        rows[1][1] = float("nan")
        write(path, " time v(a) v(b)", rows)
    elif garble == "scale":
        rows[2][0] = 0.5e-12
        write(path, " time v(a) v(b)", rows)
    elif garble == "one_row":
        write(path, " time v(a) v(b)", rows[:1])
    with pytest.raises(CharacteriseError):
        blocks.table(path, ["a", "b"])


def test_node_guesses_leave_out_branches_and_refuse_garbled_dumps():
    text = "\n".join(f"node{index} = {0.1 * index:.4e}" for index in range(12)) + "\nvdd#branch = -1.0e-3\n"
    guesses = blocks.node_guesses(text, "op.txt")
    assert len(guesses) == 2 and "v(node11)=1.100000000e+00" in guesses[1]
    assert not any("#" in line for line in guesses)
    with pytest.raises(CharacteriseError):
        blocks.node_guesses(text + "bad = value\n", "op.txt")
    with pytest.raises(CharacteriseError):
        blocks.node_guesses("a = 1.0\n", "op.txt")


def test_node_voltages_read_a_dump_and_nodeset_lines_write_them_back():
    text = "\n".join(f"xfe.n{index} = {0.05 * index:.4e}" for index in range(11)) + "\nvdd#branch = -1.0e-3\n"
    voltages = blocks.node_voltages(text, "op.txt")
    assert len(voltages) == 11 and voltages["xfe.n10"] == pytest.approx(0.5)
    lines = blocks.nodeset_lines(voltages)
    assert len(lines) == 2 and lines[1] == ".nodeset v(xfe.n10)=5.000000000e-01"
    for garble in ("xfe.n3 = half\n", "xfe.n3 = nan\n"):
        with pytest.raises(CharacteriseError):
            blocks.node_voltages(text + garble, "op.txt")


FRONT_END = {"xfe.xgain.tailp": 0.11, "xfe.xgain.xp": 0.42, "xfe.xbias.pctle": 0.31, "xfe.ibx": 0.45,
             "xfe.c2p": 0.36, "xfe.c2n": 0.37, "xfe.xctle2.tail": 0.12, "xdfe.xsume.tailm": 0.08,
             "xdfe.xsumo.tailm": 0.09, "xdfe.sep": 0.50, "xdfe.xsle.tail": 0.02, "gp": 0.52, "ibc1": 0.27,
             "inp": 0.47, "xch.n1": 0.35}


def test_carried_renames_by_the_first_matching_rule_and_leaves_the_rest_out():
    found = blocks.carried(FRONT_END, blocks.GUESS_RULES["tap"], blocks.UNLOADED["tap"], VDD)
    assert found["xgain.tailp"] == 0.11 and found["xbias.pctle"] == 0.31 and found["ibx"] == 0.45
    assert found["gip"] == 0.36 and found["gin"] == 0.37
    assert found["xsume.tailm"] == 0.08 and found["sep"] == 0.50 and found["xsle.tail"] == 0.02
    assert "xsumo.tailm" not in found and not any(name.startswith("xdfe.") for name in found)
    assert "xctle2.tail" not in found and "xfe.xctle2.tail" not in found and "inp" not in found
    assert found["ibc1"] == found["ibc2"] == found["ibo"] == VDD
    droop = blocks.carried(FRONT_END, blocks.GUESS_RULES["ctle_droop"], blocks.UNLOADED["ctle_droop"], VDD)
    assert droop["xsume.tailm"] == 0.08 and droop["xsumo.tailm"] == 0.09 and droop["sep"] == 0.50
    assert droop["xfe.xctle2.tail"] == 0.12 and droop["xch.n1"] == 0.35 and droop["inp"] == 0.47
    assert "xsle.tail" not in droop and "ibc1" not in droop


def test_carried_refuses_a_front_end_that_gives_the_deck_nothing():
    with pytest.raises(CharacteriseError):
        blocks.carried({"other.node": 0.3}, blocks.GUESS_RULES["gain_sweep"], (), VDD)


def test_guessed_deck_drops_its_own_nodesets_and_the_gmin_start():
    lines = ["* deck", "r1 a 0 1k", ".nodeset v(de)=0.7 v(deb)=0", blocks.STRAIGHT_TO_GMIN, ".tran 1p 1n",
             ".control", "run", ".endc", ".end"]
    found = blocks.guessed(lines, {"de": 0.32, "xgain.xp": 0.42})
    assert blocks.STRAIGHT_TO_GMIN not in found and ".nodeset v(de)=0.7 v(deb)=0" not in found
    assert ".nodeset v(de)=3.200000000e-01 v(xgain.xp)=4.200000000e-01" in found
    assert found.index(".nodeset v(de)=3.200000000e-01 v(xgain.xp)=4.200000000e-01") < found.index(".control")


def test_latch_load_guesses_refuse_a_front_end_without_the_latch(tmp_path):
    with pytest.raises(CharacteriseError, match="dob"):
        blocks.latch_load_voltages(tmp_path, "header.spice", "cells.spice", {"do": 0.3, "ckr0": 0.0,
                                                                             "ckr180": 0.0}, {})


def table_points(line):
    words = [float(word) for word in line[line.index("pwl(time,") + 9:line.rindex(")")].split(",")]
    return np.array(words[0::2]), np.array(words[1::2])


def test_table_clocks_keep_the_pulse_edges_and_rest_low_before_start():
    start, stop = 50e-12, 1.2e-9
    lines = blocks.table_clocks(start, stop, "_1")
    assert lines[0].startswith("bk0_1 k0_1 0 v = {vdd} * pwl(time,") and lines[1].startswith("bk1_1 k1_1 0 v =")
    assert lines[2:] == ["rk0_1 k0_1 ck0_1 50", "rk1_1 k1_1 ck180_1 50"]
    (t0, v0), (t1, v1) = table_points(lines[0]), table_points(lines[1])
    assert np.all(np.diff(t0) >= 0) and t0[-1] >= stop and t1[-1] >= stop
    assert np.interp(start - 1e-12, t0, v0) == 0 and np.interp(start - 1e-12, t1, v1) == 0
    assert np.interp(start + blocks.CLOCK_EDGE / 2, t0, v0) == pytest.approx(0.5, abs=1e-4)
    edge = start + 3 * PERIOD + blocks.CLOCK_EDGE / 2
    assert np.interp(edge, t0, v0) == pytest.approx(0.5, abs=1e-4) and np.interp(edge + 10e-12, t0, v0) == 1.0
    assert np.interp(edge + PERIOD / 2, t1, v1) == pytest.approx(0.5, abs=1e-4)
    assert np.interp(edge + PERIOD / 2 + 10e-12, t0, v0) == 0.0 and np.interp(edge + PERIOD / 2 + 10e-12, t1, v1) == 1.0
    pulse = blocks.bench_clocks(start)[0].split("pulse(")[1].rstrip(")").split()
    assert float(pulse[2]) == start and float(pulse[5]) == pytest.approx(PERIOD / 2 - blocks.CLOCK_EDGE, abs=1e-17)
    assert blocks.table_clocks(start, stop, odd=False)[1] == "vk1 k1 0 0"


def test_saves_name_every_node_eight_a_line():
    lines = blocks.saves([f"n{index}" for index in range(10)])
    assert lines == [".save " + " ".join(f"v(n{index})" for index in range(8)), ".save v(n8) v(n9)"]


def test_code_bits_and_sources():
    assert blocks.bits_of(50) == [1, 1, 0, 0, 1, 0]
    lines = blocks.code_sources("ctle", 50)
    assert lines[0] == "vc_ctle5 ctle5 0 {vdd}" and lines[2] == "vc_ctle3 ctle3 0 0"
    for code in (64, -1):
        with pytest.raises(CharacteriseError):
            blocks.bits_of(code)


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def ac_files(folder, codes, top=100.01e9):
    frequency = np.linspace(10e6, top, 1001)
    for code in codes:
        driver = np.ones_like(frequency, dtype=complex)
        pads = 0.5 * np.exp(-2j * np.pi * frequency * 1e-9)
        gain_in = pads * (code / 10) * (1 + 1j * frequency / 6e9)
        gain_out = 1.8 * gain_in
        summer_out = -1.4 * gain_out
        rows = [[f] + [part for value in values for part in (value.real, value.imag)]
                for f, *values in zip(frequency, driver, pads, gain_in, gain_out, summer_out)]
        write(folder / f"ac_{code}.txt", " frequency", rows)


def test_frontend_figures_take_each_ratio(tmp_path):
    ac_files(tmp_path, [48, 49, 50])
    names = ["driver", "pads", "gain_in", "gain_out", "summer_out"]
    channel, ctle, gain, summer = blocks.frontend_figures(tmp_path, [48, 49, 50], names)
    assert complex(channel["re"][0], channel["im"][0]) == pytest.approx(0.5 * np.exp(-2j * np.pi * 1e7 * 1e-9))
    assert ctle["49"]["re"][0] == pytest.approx(4.9, rel=1e-6)
    frequency = channel["freq_hz"][599]
    assert abs(complex(ctle["50"]["re"][599], ctle["50"]["im"][599])) == pytest.approx(5 * math.hypot(1, frequency / 6e9))
    assert gain["re"][10] == pytest.approx(1.8) and summer["re"][10] == pytest.approx(-1.4)
    assert blocks.gain_at(channel, 6e9) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_frontend_figures_refuse_a_short_grid_and_a_missing_code(tmp_path):
    names = ["driver", "pads", "gain_in", "gain_out", "summer_out"]
    ac_files(tmp_path, [48], top=50e9)
    with pytest.raises(CharacteriseError):
        blocks.frontend_figures(tmp_path, [48], names)
    ac_files(tmp_path, [48])
    with pytest.raises(CharacteriseError):
        blocks.frontend_figures(tmp_path, [48, 49], names)


# ----------------------------------------------------------------------------
# Gain stage sweep
# ----------------------------------------------------------------------------

def relay(inputs, threshold, level=0.25, gain=2.0):
    """Clipped linear stage whose output jumps by level at +-threshold, like a latched stage."""
    state = -1.0 if inputs[0] < 0 else 1.0
    outputs = []
    for value in inputs:
        if value > threshold:
            state = 1.0
        elif value < -threshold:
            state = -1.0
        outputs.append(np.clip(gain * value + state * level / 2, -0.3, 0.3))
    return np.array(outputs)


def triangle(span=0.15, step=0.001):
    up = np.linspace(-span, span, int(round(2 * span / step)) + 1)
    return np.concatenate([up, up[-2::-1]])


def test_split_sweep_gives_both_passes_on_the_up_inputs():
    inputs = triangle()
    outputs = 2 * inputs + np.where(np.arange(inputs.size) > inputs.size // 2, 0.01, 0.0)
    up_in, up, down = blocks.split_sweep(inputs, outputs)
    assert up_in[0] == pytest.approx(-0.15) and up_in[-1] == pytest.approx(0.15)
    assert up == pytest.approx(2 * up_in)
    assert down[:-1] == pytest.approx(2 * up_in[:-1] + 0.01)


@pytest.mark.parametrize("garble", ["even", "apart", "falls", "nan"])
def test_split_sweep_refuses_garbled_sweeps(garble):
    inputs = triangle()
    outputs = 2 * inputs
    if garble == "even":
        inputs, outputs = inputs[:-1], outputs[:-1]
    elif garble == "apart":
        inputs = inputs.copy()
        inputs[-3] += 1e-3
    elif garble == "falls":
        inputs = -inputs
    elif garble == "nan":
        outputs = outputs.copy()
        outputs[5] = np.nan
    with pytest.raises(CharacteriseError):
        blocks.split_sweep(inputs, outputs)


def test_hysteresis_of_split_passes_reads_a_latch_and_a_clean_stage():
    inputs = triangle()
    apex = inputs.size // 2
    latched = np.concatenate([relay(inputs[:apex + 1], 0.05), relay(inputs[apex:], 0.05)[1:]])
    up_in, up, down = blocks.split_sweep(inputs, latched)
    assert blocks.xcc_sweep.hysteresis(up_in, up, up_in[::-1], down[::-1]) == pytest.approx(0.25, abs=0.01)
    clean = 0.3 * np.tanh(2 * inputs / 0.3)
    up_in, up, down = blocks.split_sweep(inputs, clean)
    assert blocks.xcc_sweep.hysteresis(up_in, up, up_in[::-1], down[::-1]) < 1e-12


# ----------------------------------------------------------------------------
# CTLE sweep
# ----------------------------------------------------------------------------

def test_ctle_sweep_deck_drives_the_pads_floating_at_the_mode_code():
    lines = blocks.ctle_sweep_deck("header.spice", "cells.spice", VDD, 57)
    assert [line for line in lines if line.startswith("vc_ctle")] == [
        "vc_ctle5 ctle5 0 {vdd}", "vc_ctle4 ctle4 0 {vdd}", "vc_ctle3 ctle3 0 {vdd}",
        "vc_ctle2 ctle2 0 0", "vc_ctle1 ctle1 0 0", "vc_ctle0 ctle0 0 {vdd}"]
    assert "bpad dp dn v = 1.0*(1 - 2*abs(v(s) - 1))" in lines
    assert "rdp dp inp 50" in lines and "rdn dn inn 50" in lines
    assert [line.split()[0] for line in lines if {"inp", "inn"} & set(line.split()[1:3])] == ["rdp", "rdn", "xfe"]
    assert any(line.startswith("xfe inp inn iref ctle5 ctle4 ctle3 ctle2 ctle1 ctle0 gp gn") for line in lines)
    assert any(line.startswith("xdfe gp gn ") for line in lines)
    assert "wrdata ctle_sweep.txt v(inp)-v(inn) v(xfe.c2p)-v(xfe.c2n)" in lines
    assert "dc vs 0 2.002500000 5.000000000e-03" in lines


def test_degeneration_code_is_the_first_and_refuses_two_settings():
    assert blocks.degeneration_code(list(range(56, 64))) == 56
    assert blocks.degeneration_code([48, 50]) == 48
    with pytest.raises(CharacteriseError, match="rs settings"):
        blocks.degeneration_code([55, 56])


def write_sweep(path, inputs, outputs):
    rows = [" v-sweep v(inp)-v(inn) v(xfe.c2p)-v(xfe.c2n)"]
    rows += [f" {index * 5e-3:.10e} {value:.10e} {out:.10e}" for index, (value, out) in enumerate(zip(inputs, outputs))]
    path.write_text("\n".join(rows) + "\n")


def test_ctle_sweep_figure_reads_both_passes(tmp_path):
    pads = 0.5 * triangle(span=1.0, step=0.01)
    path = tmp_path / "ctle_sweep.txt"
    write_sweep(path, pads, 0.14 * np.tanh(0.2 * pads / 0.14))
    found = blocks.ctle_sweep_figure(path, 56)
    assert found["code"] == 56
    assert len(found["sweep_in_v"]) == 201
    assert found["sweep_in_v"][0] == pytest.approx(-0.5) and found["sweep_in_v"][-1] == pytest.approx(0.5)
    assert found["sweep_out_up_v"][-1] == pytest.approx(0.14 * math.tanh(0.1 / 0.14), rel=1e-6)
    assert found["sweep_out_down_v"] == pytest.approx(found["sweep_out_up_v"])


@pytest.mark.parametrize("garble", ["missing", "column", "nan", "falls"])
def test_ctle_sweep_figure_refuses_a_garbled_file(tmp_path, garble):
    pads = 0.5 * triangle(span=1.0, step=0.01)
    outputs = 0.2 * pads
    path = tmp_path / "ctle_sweep.txt"
    if garble == "nan":
        outputs = outputs.copy()
        outputs[7] = np.nan
    elif garble == "falls":
        pads = -pads
    if garble == "column":
        path.write_text("\n".join([" v-sweep v(inp)-v(inn)"] + [f" {index} {value}" for index, value in
                                                                enumerate(pads)]) + "\n")
    elif garble != "missing":
        write_sweep(path, pads, outputs)
    with pytest.raises(CharacteriseError):
        blocks.ctle_sweep_figure(path, 56)


# ----------------------------------------------------------------------------
# Bisections
# ----------------------------------------------------------------------------

def balance_log(name, flip, low, high, steps, polarity=1.0):
    """The echo lines of a balance bisection against a slicer that decides one above flip."""
    lines = []
    for step in range(steps):
        middle = (low + high) / 2
        one = (middle > flip) == (polarity > 0)
        lines.append(f"bisect {name} {step} {middle:g} {0.7 if one else -0.7:g}")
        if one:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("flip", [0.0373, -0.1402])
def test_balance_bisection_finds_the_flip(flip):
    log = balance_log("e63", flip, -0.25, 0.25, 11)
    low, high, tried = blocks.bisection(log, "e63", -0.25, 0.25, 11, blocks.decided(VDD))
    assert low <= flip <= high and high - low == pytest.approx(0.5 / 2 ** 11)
    assert blocks.inside("e63", low, high, (-0.25, 0.25)) == pytest.approx(flip, abs=0.13e-3)
    assert tried[0] == 0.0 and len(tried) == 11


def test_balance_bisection_with_swapped_decisions_ends_at_the_range_end():
    log = balance_log("d0", 0.0586, -0.25, 0.25, 11, polarity=-1.0)
    low, high, _ = blocks.bisection(log, "d0", -0.25, 0.25, 11, blocks.decided(VDD))
    with pytest.raises(CharacteriseError):
        blocks.inside("d0", low, high, (-0.25, 0.25))


@pytest.mark.parametrize("garble", ["missing", "middle", "text", "undecided", "nan"])
def test_balance_bisection_refuses_garbled_logs(garble):
    lines = balance_log("d16", 0.02, -0.25, 0.25, 11).splitlines()
    if garble == "missing":
        lines = lines[:-1]
    elif garble == "middle":
        lines[3] = "bisect d16 3 0.1 0.7"
    elif garble == "text":
        lines[2] = "bisect d16 2 half 0.7"
    elif garble == "undecided":
        words = lines[4].split()
        lines[4] = " ".join(words[:3] + ["0.01"])
    elif garble == "nan":
        words = lines[4].split()
        lines[4] = " ".join(words[:3] + ["nan"])
    with pytest.raises(CharacteriseError):
        blocks.bisection("\n".join(lines), "d16", -0.25, 0.25, 11, blocks.decided(VDD))


def timing_log(name, flip_ps, signs, low=-30.0, high=90.0):
    """A step-time bisection against a slicer that follows the after level for steps before flip_ps."""
    lines = []
    for step, sign in enumerate(signs):
        middle = (low + high) / 2
        early = middle < flip_ps
        decision = -sign if early else sign
        lines.append(f"bisect {name} {step} {middle:g} {0.7 * decision:g}")
        if early:
            low = middle
        else:
            high = middle
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first", [1, -1])
def test_step_time_bisection_finds_the_flip_whichever_sign_comes_first(first):
    signs = [first * (1 if step % 2 == 0 else -1) for step in range(11)]
    log = timing_log("small", 21.3, signs)
    low, high, _ = blocks.bisection(log, "small", -30.0, 90.0, 11, blocks.early_rule(signs, VDD))
    assert low <= 21.3 <= high and high - low == pytest.approx(120 / 2 ** 11)


def test_step_time_bisection_read_with_the_wrong_signs_is_refused():
    signs = [1 if step % 2 == 0 else -1 for step in range(11)]
    log = timing_log("small", 21.3, signs)
    with pytest.raises(CharacteriseError):
        blocks.bisection(log, "small", -30.0, 90.0, 11, blocks.early_rule([-sign for sign in signs], VDD))


def test_check_stops_passes_punctual_pauses_and_refuses_early_late_and_missing():
    reads = [1e-10, 2e-10, 3e-10]
    good = "".join(f"stopped {step} {read + 1e-12:.5E}\n" for step, read in enumerate(reads))
    blocks.check_stops(good, reads)
    with pytest.raises(CharacteriseError):
        blocks.check_stops(good.replace("2.01000E-10", "8.00000E-11"), reads)
    with pytest.raises(CharacteriseError):
        blocks.check_stops(good.replace("3.01000E-10", "3.50000E-10"), reads)
    with pytest.raises(CharacteriseError):
        blocks.check_stops("".join(good.splitlines(True)[:2]), reads)
    with pytest.raises(CharacteriseError):
        blocks.check_stops(good.replace("stopped 1 ", "stopped one "), reads)


# ----------------------------------------------------------------------------
# Slicer timing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("before, after", [(0.005, -0.005), (-0.05, 0.005)])
def test_input_lag_of_a_delayed_ramp(before, after):
    t = np.arange(0, 200e-12, 0.25e-12)
    step_time, delay = 100e-12, 1.5e-12
    v = before + (after - before) * np.clip((t - step_time - delay) / 5e-12 + 0.5, 0, 1)
    assert blocks.input_lag(t, v, step_time, before, after) == pytest.approx(delay, abs=0.05e-12)


def test_input_lag_refuses_an_input_that_never_steps():
    t = np.arange(0, 200e-12, 0.25e-12)
    with pytest.raises(CharacteriseError):
        blocks.input_lag(t, np.full_like(t, 0.005), 100e-12, 0.005, -0.005)


def test_aperture_reads_a_boxcar_width_and_refuses_swapped_flips():
    start, width = 2e-12, 9e-12
    early = start + width * 0.005 / 0.055
    late = start + width * 0.050 / 0.055
    assert blocks.aperture(early, late) == pytest.approx(width)
    with pytest.raises(CharacteriseError):
        blocks.aperture(late, early)


# ----------------------------------------------------------------------------
# Tap
# ----------------------------------------------------------------------------

def test_tap_levels_alternate_and_carry_the_overdrives():
    levels = blocks.tap_levels(0.001, 4, (0.005, 0.02))
    assert levels == pytest.approx([0.051, -0.049, 0.051, -0.049, 0.006, -0.004, 0.021, -0.019])


def test_pwl_levels_change_between_sampling_edges():
    points = blocks.pwl_levels([1.0, -1.0, 2.0], 100e-12, edge=20e-12)
    times, values = zip(*points)
    assert np.all(np.diff(times) > 0)
    assert np.interp(95e-12, times, values) == pytest.approx(0.5)
    assert np.interp(100e-12 + PERIOD, times, values) == pytest.approx(0.5)
    assert np.interp(150e-12, times, values) == -1.0


def test_tap_code_sources_hold_each_code_until_its_change():
    lines = blocks.tap_code_sources((0, 8, 63), [1e-9, 2e-9], VDD)
    assert len(lines) == 6 and lines[0].startswith("vc_tap5 tap5 0 pwl(")

    def level(line, time):
        words = [float(word) for word in line[line.index("(") + 1:-1].split()]
        return np.interp(time, words[0::2], words[1::2])

    bits = {int(line.split()[0][-1]): line for line in lines}
    for time, code in ((0.5e-9, 0), (1.5e-9, 8), (2.5e-9, 63)):
        assert sum((level(bits[bit], time) > VDD / 2) << bit for bit in range(6)) == code


def tap_wave(states, swing, settle=5e-12, delay=20e-12, offset=0.002):
    """Summer output that moves to offset -/+ swing, after delay and with time constant settle, at each edge."""
    t = np.arange(0, (len(states) + 1) * PERIOD, 0.25e-12)
    edges = 50e-12 + PERIOD * np.arange(len(states))
    v = np.full_like(t, offset)
    for edge, state in zip(edges, states):
        target = offset - swing if state else offset + swing
        after = t >= edge + delay
        start = np.interp(edge + delay, t, v)
        v[after] = target + (start - target) * np.exp(-(t[after] - edge - delay) / settle)
    return t, v, edges


@pytest.mark.parametrize("first", [True, False])
def test_tap_swing_reads_a_subtracting_tap_whichever_state_comes_first(first):
    states = np.array([first, not first] * 3)
    t, v, edges = tap_wave(states, 0.06)
    finals = blocks.settled(t, v, edges)
    assert blocks.tap_swing(finals, states[:-1]) == pytest.approx(0.06, rel=1e-3)


def test_tap_swing_of_an_adding_tap_is_negative_and_one_state_is_refused():
    states = np.array([True, False] * 3)
    t, v, edges = tap_wave(~states, 0.06)
    finals = blocks.settled(t, v, edges)
    assert blocks.tap_swing(finals, states[:-1]) == pytest.approx(-0.06, rel=1e-3)
    with pytest.raises(CharacteriseError):
        blocks.tap_swing(finals, np.ones(finals.size, dtype=bool))
    with pytest.raises(CharacteriseError):
        blocks.tap_swing(finals[:-1], states[:-1])


def test_settle_shape_and_time_of_a_known_step():
    states = np.array([True, False] * 3)
    t, v, edges = tap_wave(states, 0.06, settle=5e-12, delay=20e-12)
    finals = blocks.settled(t, v, edges)
    grid, shape = blocks.settle_shape(t, v, edges[1:5], finals[1:5], PERIOD - blocks.SETTLED_WINDOW)
    assert shape[0] == pytest.approx(0) and shape[-1] == pytest.approx(1, abs=1e-3)
    assert np.interp(19e-12, grid, shape) == pytest.approx(0, abs=1e-3)
    assert blocks.settle_time(grid, shape) == pytest.approx(20e-12 + 5e-12 * math.log(20), abs=0.6e-12)


def test_settle_shape_refuses_a_flat_step_and_settle_time_one_that_never_settles():
    t = np.arange(0, 4 * PERIOD, 0.25e-12)
    edges = np.array([50e-12, 50e-12 + PERIOD])
    with pytest.raises(CharacteriseError):
        blocks.settle_shape(t, np.zeros_like(t), edges, [0.0, 0.0], 150e-12)
    grid = np.arange(0, 150e-12, 0.5e-12)
    with pytest.raises(CharacteriseError):
        blocks.settle_time(grid, 0.5 * np.ones_like(grid))
    with pytest.raises(CharacteriseError):
        blocks.settle_time(grid, np.full_like(grid, np.nan))


def latch_wave(decisions, rise=25e-12, fall=20e-12):
    t = np.arange(0, (len(decisions) + 1) * PERIOD, 0.25e-12)
    edges = 50e-12 + PERIOD * np.arange(len(decisions))
    q = np.zeros_like(t) if decisions[0] else np.full_like(t, VDD)
    for edge, decision in zip(edges, decisions):
        middle = edge + (rise if decision else fall)
        ramp = np.clip((t - middle) / 8e-12 + 0.5, 0, 1)
        q = np.where(t >= middle - 4e-12, VDD * ramp if decision else VDD * (1 - ramp), q)
    return t, q, edges


def test_clock_to_q_reads_each_direction():
    decisions = np.array([True, False, True, False])
    t, q, edges = latch_wave(decisions)
    delays = blocks.clock_to_q(t, q, edges, decisions, VDD)
    assert delays == pytest.approx([25e-12, 20e-12, 25e-12, 20e-12], abs=0.1e-12)


def test_clock_to_q_refuses_swapped_decisions():
    decisions = np.array([True, False, True, False])
    t, q, edges = latch_wave(decisions)
    with pytest.raises(CharacteriseError):
        blocks.clock_to_q(t, q, edges, ~decisions, VDD)


def test_worst_of_pairs_takes_the_later_in_either_order():
    assert blocks.worst_of_pairs([25e-12, 20e-12, 18e-12, 22e-12]) == [25e-12, 22e-12]
    with pytest.raises(CharacteriseError):
        blocks.worst_of_pairs([25e-12, 20e-12, 18e-12])


def square(t, delay, period=PERIOD):
    return np.where(((t - delay) % period) < period / 2, VDD, 0.0)


def test_buffer_delay_from_pin_to_slicer_clock():
    t = np.arange(0, 6 * PERIOD, 0.1e-12)
    pin = square(t, 50e-12)
    assert blocks.buffer_delay(t, pin, square(t, 67e-12), VDD, 0.0) == pytest.approx(17e-12, abs=0.2e-12)
    with pytest.raises(CharacteriseError):
        blocks.buffer_delay(t, pin, np.zeros_like(t), VDD, 0.0)


# ----------------------------------------------------------------------------
# Tap DAC mirrors
# ----------------------------------------------------------------------------

def drain_wave(levels, dip=0.0):
    """A drain voltage holding levels[k] from 5 ps into cycle k, with a dip early in each cycle that settles out."""
    edges = 50e-12 + PERIOD * np.arange(len(levels) + 1)
    t = np.arange(0, edges[-1] + 10e-12, 0.25e-12)
    v = np.full_like(t, levels[0])
    for edge, level in zip(edges + 5e-12, levels):
        v = np.where(t >= edge, level, v)
        v = np.where((t >= edge) & (t < edge + 20e-12), level - dip, v)
    return t, v, edges


@pytest.mark.parametrize("order", [(0.130, 0.105), (0.105, 0.130)])
def test_lowest_drains_take_the_lower_cycle_in_either_order(order):
    t, low, edges = drain_wave(order, dip=0.08)
    _, high, _ = drain_wave((0.200, 0.210))
    found = blocks.lowest_drains(t, {"src5": low, "src0": high}, edges)
    # the settled value counts, and the dip after each edge does not
    assert found["src5"] == pytest.approx(0.105, abs=1e-6)
    assert found["src0"] == pytest.approx(0.200, abs=1e-6)


def test_lowest_drains_refuse_no_drain_a_garbled_wave_and_one_edge():
    t, v, edges = drain_wave((0.12, 0.12))
    with pytest.raises(CharacteriseError):
        blocks.lowest_drains(t, {}, edges)
    with pytest.raises(CharacteriseError):
        blocks.lowest_drains(t, {"src5": np.full_like(t, np.nan)}, edges)
    with pytest.raises(CharacteriseError):
        blocks.lowest_drains(t, {"src5": v}, edges[:1])


def test_tap_deck_writes_a_column_for_every_name_and_each_mirror():
    lines, _, _ = blocks.tap_deck("header.spice", "cells.spice", VDD, {"gain_in": 0.35, "summer_out": 0.5},
                                  "395", "280", 0.0, blocks.CLOCK_START)
    written = next(line for line in lines if line.startswith("wrdata tap.txt")).split()[2:]
    assert len(written) == len(blocks.TAP_NAMES)
    assert written[-6:] == [f"v(xsume.src{bit})" for bit in range(5, -1, -1)]
    assert blocks.TAP_NAMES[-6:] == ["src5", "src4", "src3", "src2", "src1", "src0"]


def test_summer_op_deck_steps_both_end_codes_each_way():
    lines = blocks.summer_op_deck("header.spice", "cells.spice", VDD, {"gain_in": 0.35}, "395")
    control = lines[lines.index(".control"):]
    assert control.count("op") == 4
    first = control.index("op")
    # code 0 steered to tapp, every bit low
    assert [line for line in control[:first] if line.startswith("alter vc_tap")] == \
        [f"alter vc_tap{bit} dc = 0.0000" for bit in range(5, -1, -1)]
    assert "alter vtp dc = 0.7000" in control[:first] and "alter vtn dc = 0.0000" in control[:first]
    last = control[control.index("op", first + 1):]
    assert f"alter vc_tap0 dc = {VDD:.4f}" in last and "alter vtp dc = 0.0000" in last
    assert "let op_63_zero_msb_dump = @n.xsume.n36[ids]" in control
    assert "let op_0_one_main = @n.xsume.n3[ids]" in control


def op_log(values):
    return "\n".join(f"op_{code}_{steer}_{name} = {value:.6e}" for (code, steer, name), value in values.items())


def op_values(main=(800e-6, 737e-6), tap=199e-6, dump=165e-6):
    values = {}
    for steer, spread in (("one", 1.0), ("zero", 1.02)):
        for code, current in zip((0, 63), main):
            values[(code, steer, "main")] = current * spread
            values[(code, steer, "msb_tap")] = (tap if code == 63 else 1e-12) * spread
            values[(code, steer, "msb_dump")] = (dump if code == 0 else 1e-12) * spread
    return values


def test_summer_currents_read_the_msb_on_each_path_and_the_main_pair():
    found = blocks.summer_currents(op_log(op_values()))
    assert found["main_pair_a"]["0"] == pytest.approx(800e-6 * 1.01)
    assert found["main_pair_a"]["63"] == pytest.approx(737e-6 * 1.01)
    # the tap path at full scale, the dump path at code 0
    assert found["msb_a"]["tap"] == pytest.approx(199e-6 * 1.01)
    assert found["msb_a"]["dump"] == pytest.approx(165e-6 * 1.01)


def test_summer_currents_refuse_a_missing_steer_and_a_negative_current():
    values = op_values()
    del values[(63, "zero", "msb_tap")]
    with pytest.raises(CharacteriseError):
        blocks.summer_currents(op_log(values))
    values = op_values()
    values[(0, "one", "main")] = -1e-6
    with pytest.raises(CharacteriseError):
        blocks.summer_currents(op_log(values))


def summer_figures():
    drains = {str(code): {f"src{bit}": 0.12 + 0.001 * bit for bit in range(5, -1, -1)} for code in blocks.TAP_ORDER}
    drains["0"]["src3"] = 0.054
    drains["63"]["src5"] = 0.079
    drains["16"]["src1"] = 0.050
    return {"summer": {"tap_v": {"0": -0.0004, "63": 0.1211}, "mirror_drain_v": drains,
                       "msb_a": {"tap": 198.9e-6, "dump": 164.6e-6},
                       "main_pair_a": {"0": 798e-6, "63": 737e-6}}}


def gain_stage_figures():
    return {"gain_stage": blocks.gain_stage_notes({"gp": 0.5433, "gn": 0.5431}, {"gain_in": 0.360}, 0.7)}


def test_gain_stage_notes_read_the_window_at_the_supply():
    notes = gain_stage_figures()["gain_stage"]
    assert notes["output_cm_v"] == pytest.approx(0.5432)
    assert notes["window_v"] == pytest.approx([0.500 * 0.7 / 0.665, 0.530 * 0.7 / 0.665])
    # nearer edge is the top one here
    assert notes["margin_v"] == pytest.approx(0.530 * 0.7 / 0.665 - 0.5432)
    lines = blocks.gain_stage_lines(gain_stage_figures())
    assert lines == ["gain_stage_cm_mv = in:360.0 out:543.2", "gain_stage_cm_window_mv = 526.3 557.9",
                     "gain_stage_cm_margin_mv = 14.7"]


@pytest.mark.parametrize("output, margin", [(0.505, 0.005), (0.526, 0.004)])
def test_gain_stage_margin_takes_the_nearer_edge_either_way(output, margin):
    notes = blocks.gain_stage_notes({"gp": output, "gn": output}, {"gain_in": 0.36}, 0.665)
    assert notes["margin_v"] == pytest.approx(margin)


def test_gain_stage_margin_is_negative_outside_the_window():
    notes = blocks.gain_stage_notes({"gp": 0.490, "gn": 0.490}, {"gain_in": 0.36}, 0.665)
    assert notes["margin_v"] == pytest.approx(-0.010)


def test_gain_stage_notes_refuse_a_missing_output():
    with pytest.raises(blocks.CharacteriseError):
        blocks.gain_stage_notes({"gp": 0.54}, {"gain_in": 0.36}, 0.7)
    with pytest.raises(blocks.CharacteriseError):
        blocks.gain_stage_lines({"cpu_s": {}})


def test_summer_lines_give_the_lowest_drain_per_code_and_per_bit():
    figures = {line.split(" = ")[0]: line.split(" = ")[1] for line in blocks.summer_lines(summer_figures())}
    assert figures["summer_mirror_drain_min_mv"] == "50.0"
    assert figures["summer_mirror_drain_code_mv"] == "0:54.00 8:120.00 16:50.00 63:79.00 32:120.00"
    # per bit over the end codes only, so code 16's low src1 is left out
    assert figures["summer_mirror_drain_bit_mv"] == "5:79.00 4:124.00 3:54.00 2:122.00 1:121.00 0:120.00"
    assert figures["summer_tap_end_mv"] == "0:-0.40 63:121.10"
    assert figures["summer_msb_ua"] == "tap:198.90 dump:164.60"
    assert figures["summer_main_pair_ua"] == "0:798.00 63:737.00"


@pytest.mark.parametrize("garble", ["missing", "end_code", "text", "nan"])
def test_summer_lines_refuse_missing_or_garbled_figures(garble):
    notes = summer_figures()
    if garble == "missing":
        del notes["summer"]["msb_a"]
    elif garble == "end_code":
        del notes["summer"]["mirror_drain_v"]["63"]
    elif garble == "text":
        notes["summer"]["main_pair_a"]["63"] = "737u"
    elif garble == "nan":
        notes["summer"]["mirror_drain_v"]["8"]["src2"] = float("nan")
    with pytest.raises(CharacteriseError):
        blocks.summer_lines(notes)
    with pytest.raises(CharacteriseError):
        blocks.summer_lines({"cpu_s": {}})


def test_summer_notes_need_both_end_codes_of_the_tap_run():
    drains = {code: {"src5": 0.1} for code in blocks.TAP_ORDER}
    taps = {"tap_v": {code: 0.01 * code for code in blocks.TAP_ORDER}, "drains": drains}
    currents = {"msb_a": {"tap": 1e-4, "dump": 1e-4}, "main_pair_a": {"0": 7e-4, "63": 7e-4}}
    notes = blocks.summer_notes(taps, currents)
    assert notes["tap_v"] == {"0": 0.0, "63": 0.63} and set(notes["mirror_drain_v"]) == {"0", "8", "16", "32", "63"}
    del taps["tap_v"][63]
    with pytest.raises(CharacteriseError):
        blocks.summer_notes(taps, currents)


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def curve(value=1.0):
    frequency = [1e7 + 1e8 * index for index in range(1001)]
    return {"freq_hz": frequency, "re": [value] * 1001, "im": [0.0] * 1001}


def figures():
    return {
        "corner": "tt", "vdd": 0.7, "temp": 25.0, "channel": "long", "codes": [48, 49],
        "channel_response": curve(0.4), "ctle": {"48": curve(0.3), "49": curve(0.3)},
        "ctle_sweep": {"sweep_in_v": [-0.5, 0.0, 0.5], "sweep_out_up_v": [-0.12, 0.0, 0.12],
                       "sweep_out_down_v": [-0.12, 0.0, 0.12], "code": 48},
        "ctle_droop": {"depth": 0.4, "time_constant_s": 2e-10},
        "gain_stage": {"response": curve(1.8), "sweep_in_v": [-0.1, 0.0, 0.1], "sweep_out_up_v": [-0.2, 0.0, 0.2],
                       "sweep_out_down_v": [-0.2, 0.0, 0.2], "hysteresis_v": 0.0},
        "summer": {"response": curve(1.4), "sweep_in_v": [-0.2, 0.0, 0.2], "sweep_out_v": [-0.28, 0.0, 0.28],
                   "tap_codes": [0, 32], "tap_v": [0.0, 0.06],
                   "tap_settle_time_s": [0.0, 1e-11], "tap_settle_fraction": [0.0, 1.0]},
        "slicer": {"trim_codes": [0, 63], "trim_balance_v": [0.06, -0.06], "threshold_codes": [0, 63],
                   "threshold_balance_v": [-0.14, 0.14], "sampling_delay_s": 4e-12, "aperture_s": 1e-11,
                   "clock_to_q_input_v": [0.005, 0.1], "clock_to_q_s": [2.8e-11, 2e-11]},
        "clock": {"buffer_delay_s": 1.7e-11},
    }


def test_check_figures_passes_a_whole_set():
    assert blocks.check_figures(figures())["corner"] == "tt"


@pytest.mark.parametrize("garble", ["missing", "nan", "length", "order", "short_grid", "ctle_code", "ctle_sweep",
                                    "ctle_sweep_length", "ctle_sweep_code", "droop_missing", "droop_depth",
                                    "droop_time"])
def test_check_figures_refuses_a_bad_figure(garble):
    broken = figures()
    if garble == "missing":
        del broken["slicer"]["aperture_s"]
    elif garble == "nan":
        broken["summer"]["tap_v"][1] = float("nan")
    elif garble == "length":
        broken["gain_stage"]["sweep_out_down_v"].pop()
    elif garble == "order":
        broken["summer"]["tap_settle_time_s"] = [1e-11, 0.0]
    elif garble == "short_grid":
        broken["channel_response"] = {key: values[:500] for key, values in curve().items()}
    elif garble == "ctle_code":
        del broken["ctle"]["49"]
    elif garble == "ctle_sweep":
        del broken["ctle_sweep"]
    elif garble == "ctle_sweep_length":
        broken["ctle_sweep"]["sweep_out_up_v"].pop()
    elif garble == "ctle_sweep_code":
        broken["ctle_sweep"]["code"] = 56
    elif garble == "droop_missing":
        del broken["ctle_droop"]
    elif garble == "droop_depth":
        broken["ctle_droop"]["depth"] = 1.5
    elif garble == "droop_time":
        broken["ctle_droop"]["time_constant_s"] = -2e-10
    with pytest.raises(CharacteriseError):
        blocks.check_figures(broken)


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_characterise_short_channel_at_tt(tmp_path):
    """Every block run at tt on the short channel with two CTLE codes: about a minute of ngspice.

    Marked slow, so that pytest -m "not slow" leaves it out.
    """
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    header = spice.header_file(tmp_path, "tt")
    cells = spice.cells_file(tmp_path)
    vdd = spice.corners()["tt"]["vdd"]
    found = blocks.characterise(channel="short", codes=range(56, 58), folder=tmp_path / "runs", header=header,
                                cells=cells, corner="tt", vdd=vdd)
    assert os.path.exists(tmp_path / "runs" / "runs.json")
    notes = json.loads((tmp_path / "runs" / "runs.json").read_text())
    assert min(min(drains.values()) for drains in notes["summer"]["mirror_drain_v"].values()) > 0.100
    assert sorted(found["ctle"]) == ["56", "57"]
    assert np.all(np.diff(found["summer"]["tap_v"]) > 0)
    assert np.all(np.diff(found["slicer"]["trim_balance_v"]) < 0)
    assert np.all(np.diff(found["slicer"]["threshold_balance_v"]) > 0)
    assert np.all(np.diff(found["slicer"]["clock_to_q_s"]) < 0)
    assert 0 < found["slicer"]["sampling_delay_s"] < 20e-12 and 2e-12 < found["slicer"]["aperture_s"] < 30e-12
    assert found["gain_stage"]["hysteresis_v"] < 2e-3
    ctle_sweep = found["ctle_sweep"]
    assert ctle_sweep["code"] == 56 and ctle_sweep["sweep_in_v"][-1] > 0.4
    assert 0 < ctle_sweep["sweep_out_up_v"][-1] < 0.2
    assert 5e-12 < found["clock"]["buffer_delay_s"] < 40e-12


# ----------------------------------------------------------------------------
# Summer compression from the gain stage's sweep
# ----------------------------------------------------------------------------

def test_summer_sweep_takes_the_up_pass():
    from benches.characterise import summer_sweep
    up = np.linspace(-0.3, 0.3, 7)
    gain_out = np.concatenate((up, up[-2::-1]))
    summer_out = np.concatenate((1.4 * np.tanh(up), 9.0 * up[-2::-1]))
    rising, output = summer_sweep(gain_out, summer_out)
    assert rising == pytest.approx(up)
    assert output == pytest.approx(1.4 * np.tanh(up))


def test_summer_sweep_refuses_a_falling_or_short_input():
    from benches.characterise import CharacteriseError, summer_sweep
    up = np.linspace(-0.3, 0.3, 7)
    with pytest.raises(CharacteriseError):
        summer_sweep(np.concatenate((up[::-1], up[1:])), np.zeros(13))
    with pytest.raises(CharacteriseError):
        summer_sweep(np.zeros(4), np.zeros(4))
