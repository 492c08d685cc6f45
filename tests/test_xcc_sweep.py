# ----------------------------------------------------------------------------
# test_xcc_sweep.py    gain stage sweep measurements on known transfers
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from benches import xcc_sweep, xcc_technique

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


# ----------------------------------------------------------------------------
# Swing extremes
# ----------------------------------------------------------------------------

TRIANGLE = np.concatenate([np.linspace(-0.2, 0.2, 401), np.linspace(0.2, -0.2, 401)[1:]])


def test_extremes_read_each_side():
    vds_p = 0.15 - 0.2 * TRIANGLE
    vds_n = 0.15 + 0.1 * TRIANGLE
    high, low = xcc_sweep.extremes(TRIANGLE, vds_p, vds_n)
    assert high == pytest.approx(0.11, abs=1e-9)
    assert low == pytest.approx(0.13, abs=1e-9)


def test_extremes_pick_the_smaller_device_in_both_orders():
    vds_p = 0.15 - 0.2 * TRIANGLE
    vds_n = 0.15 + 0.1 * TRIANGLE
    assert xcc_sweep.extremes(TRIANGLE, vds_n, vds_p) == xcc_sweep.extremes(TRIANGLE, vds_p, vds_n)
    high, low = xcc_sweep.extremes(-TRIANGLE, vds_p, vds_n)
    assert (high, low) == pytest.approx((0.13, 0.11), abs=1e-9)


def test_extremes_see_both_ends_of_the_negative_side():
    vds = np.full_like(TRIANGLE, 0.2)
    vds[-1] = 0.09
    assert xcc_sweep.extremes(TRIANGLE, vds, np.full_like(TRIANGLE, 0.2))[1] == pytest.approx(0.09)


@pytest.mark.parametrize("garble", ["short sweep", "nan", "length", "one side"])
def test_garbled_extremes_fail(garble):
    inputs, vds = TRIANGLE.copy(), np.full_like(TRIANGLE, 0.15)
    if garble == "short sweep":
        inputs = 0.5 * inputs
    elif garble == "nan":
        vds[10] = np.nan
    elif garble == "length":
        vds = vds[:-1]
    elif garble == "one side":
        inputs = np.abs(inputs)
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.extremes(inputs, vds, np.full_like(TRIANGLE, 0.15))


# ----------------------------------------------------------------------------
# Corner frequency
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(7, 11, 81)


def test_single_pole_reads_its_corner():
    response = 2.0 / np.sqrt(1 + (FREQUENCY / 17e9) ** 2)
    assert xcc_sweep.corner_frequency(FREQUENCY, response) == pytest.approx(17e9, rel=0.01)


def test_two_poles_read_lower_than_either():
    pole = 1 / np.sqrt(1 + (FREQUENCY / 20e9) ** 2)
    assert xcc_sweep.corner_frequency(FREQUENCY, pole * pole) == pytest.approx(20e9 * np.sqrt(np.sqrt(2) - 1), rel=0.01)


@pytest.mark.parametrize("garble", ["flat", "nan", "falling", "zero", "length"])
def test_garbled_response_fails(garble):
    frequency, response = FREQUENCY.copy(), 1 / np.sqrt(1 + (FREQUENCY / 17e9) ** 2)
    if garble == "flat":
        response = np.ones_like(FREQUENCY)
    elif garble == "nan":
        response[5] = np.nan
    elif garble == "falling":
        frequency = frequency[::-1]
    elif garble == "zero":
        response[-1] = 0.0
    elif garble == "length":
        response = response[:-1]
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.corner_frequency(frequency, response)


# ----------------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------------

PAIR = """.subckt xcc_amp inp inn outp outn ibias vdd vss
R1 vdd tapn 300
N6 outn tapp xn vss nmos_lvt l=20n nfin=200
N7 outp tapn xp vss nmos_lvt l=20n nfin=200
N4 xn inp tailn vss nmos_lvt l=20n nfin=400
N5 xp inn tailp vss nmos_lvt l=20n nfin=400
.ends
"""


def _lines(text=PAIR):
    return text.splitlines()[1:-1]


def test_identical_devices_draw_different_offsets():
    offsets = xcc_sweep.draws(_lines(), seed=1)
    assert sorted(offsets) == ["N4", "N5", "N6", "N7"]
    assert offsets["N6"] != offsets["N7"] and offsets["N4"] != offsets["N5"]


def test_a_seed_repeats_and_another_differs():
    assert xcc_sweep.draws(_lines(), seed=3) == xcc_sweep.draws(_lines(), seed=3)
    assert xcc_sweep.draws(_lines(), seed=3) != xcc_sweep.draws(_lines(), seed=4)


def test_draws_follow_sigma_over_root_fins():
    many = [f"N{index} d g s vss nmos_lvt l=20n nfin={4 if index % 2 else 16}" for index in range(20000)]
    offsets = xcc_sweep.draws(many, seed=7)
    narrow = np.array([value for name, value in offsets.items() if int(name[1:]) % 2])
    wide = np.array([value for name, value in offsets.items() if not int(name[1:]) % 2])
    assert np.std(narrow) == pytest.approx(0.010, rel=0.03)
    assert np.std(wide) == pytest.approx(0.005, rel=0.03)
    assert abs(np.mean(narrow)) < 0.0005


def test_mismatch_is_written_once_on_every_device(tmp_path):
    netlist = tmp_path / "xcc_amp.spice"
    netlist.write_text(SPLIT)
    offsets = xcc_sweep.draws(_lines(SPLIT), seed=2)
    text = xcc_sweep.cells(netlist, seed=2)
    for name, value in offsets.items():
        lines = [line for line in text.splitlines() if line.startswith(name + " ")]
        assert len(lines) == 2 and all(line.endswith(f"delvtrand={value:.6e}") for line in lines)
    assert "delvtrand" not in xcc_sweep.cells(netlist)


@pytest.mark.parametrize("garble", ["no nfin", "fraction", "already drawn"])
def test_garbled_device_fails_its_draw(garble):
    text = {"no nfin": PAIR.replace(" nfin=200\nN7", "\nN7"),
            "fraction": PAIR.replace("nfin=400\nN5", "nfin=2.5\nN5"),
            "already drawn": PAIR.replace("nfin=200\nN7", "nfin=200 delvtrand=0.001\nN7")}[garble]
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.draws(_lines(text), seed=1)


def test_draws_for_another_cell_are_refused():
    offsets = xcc_sweep.draws(_lines(), seed=1)
    offsets.pop("N7")
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.with_mismatch(_lines(), offsets)


# ----------------------------------------------------------------------------
# Technique comparison
# ----------------------------------------------------------------------------

def test_first_load_step_is_proportional():
    assert xcc_technique.load_scale([1.0], [1.80], 1.89) == pytest.approx(1.05)


def test_secant_lands_on_a_linear_gain():
    def gain(scale):
        return 1.8 + 0.9 * (scale - 1.0)
    scales = [1.0, 1.05]
    assert xcc_technique.load_scale(scales, [gain(s) for s in scales], 1.89) == pytest.approx(1.1)


def test_load_step_refuses_a_falling_gain_and_bad_pairs():
    with pytest.raises(xcc_sweep.SweepError):
        xcc_technique.load_scale([1.0, 1.1], [1.8, 1.7], 1.9)
    with pytest.raises(xcc_sweep.SweepError):
        xcc_technique.load_scale([1.0, 1.1], [1.8], 1.9)
    with pytest.raises(xcc_sweep.SweepError):
        xcc_technique.load_scale([1.0], [-1.8], 1.9)


def test_differences_have_the_sign_of_the_cross_coupled_gain():
    found = {"cross": {"gain": 2.0, "bandwidth_ghz": 30.0, "supply_ma": 0.8},
             "fixed": {"gain": 1.6, "bandwidth_ghz": 20.0, "supply_ma": 0.8},
             "equal": {"gain": 2.0, "bandwidth_ghz": 15.0, "supply_ma": 0.7}}
    change = xcc_technique.differences(found)
    assert change == pytest.approx({"gain": 25.0, "bandwidth": 50.0, "supply": 0.0, "bandwidth_equal": 100.0})
    found["cross"], found["fixed"] = found["fixed"], found["cross"]
    change = xcc_technique.differences(found)
    assert change["gain"] == pytest.approx(-20.0) and change["bandwidth"] == pytest.approx(-100 / 3)


def test_equal_copy_scales_the_load_alone(tmp_path):
    netlist = tmp_path / "xcc_amp.spice"
    netlist.write_text(SPLIT.replace("R8 tailn", "R5 outp sense 40k\nR8 tailn"))
    text = xcc_technique.cells(netlist)
    equal = text[text.index(".subckt xcc_amp_equal"):]
    assert ".subckt xcc_amp_equal inp inn outp outn ibias vdd vss drive_n drive_p tapp tapn" in equal
    for line in ("R1 vdd tapn {(300)*kload}", "R2 tapn outn {(140)*kload}", "R3 vdd tapp {(300)*kload}",
                 "R4 tapp outp {(140)*kload}", "R5 outp sense 40k", "R8 tailn tailp 350", "N6 outn drive_n xn"):
        assert line in equal
    assert "kload" not in text[:text.index(".subckt xcc_amp_equal")]
    assert ".subckt xcc_input d g s b\nN4 d g s b nmos_lvt l=20n nfin=400\n.ends" in text


def test_equal_copy_without_a_four_resistor_load_fails(tmp_path):
    netlist = tmp_path / "xcc_amp.spice"
    netlist.write_text(SPLIT.replace("R2 tapn outn 140\n", ""))
    with pytest.raises(xcc_sweep.SweepError):
        xcc_technique.cells(netlist)


def test_input_device_is_found_by_its_gate(tmp_path):
    netlist = tmp_path / "xcc_amp.spice"
    netlist.write_text(SPLIT)
    assert xcc_technique.input_device(netlist) == "n4"
    netlist.write_text(SPLIT.replace("N5 xp inn tailp", "N5 xp inp tailp"))
    with pytest.raises(xcc_sweep.SweepError):
        xcc_technique.input_device(netlist)


# ----------------------------------------------------------------------------
# Input device gds/gm and the loop bound
# ----------------------------------------------------------------------------

def square_law(slope=0.1, k=5e-3, threshold=0.2):
    """Nested sweep as ngspice writes it (gate inner, drain outer) of k*(vg-vt)^2*(1+slope*vd)."""
    gate, drain = np.meshgrid(np.arange(0.2, 0.5501, 0.005), np.arange(0.06, 0.2401, 0.01))
    current = k * np.clip(gate - threshold, 0, None) ** 2 * (1 + slope * drain) + 1e-9 * gate
    return gate.ravel(), drain.ravel(), current.ravel()


def expected_ratio(target, vds, slope=0.1, k=5e-3):
    overdrive = np.sqrt(target / (k * (1 + slope * vds)))
    return slope * overdrive / (2 * (1 + slope * vds))


def test_square_law_device_reads_its_ratio():
    gate, drain, current = square_law()
    for target, vds in ((3e-4, 0.12), (6e-4, 0.175)):
        assert xcc_technique.gds_over_gm(gate, drain, current, target, vds) == \
            pytest.approx(expected_ratio(target, vds), rel=0.02)


def test_ratio_follows_the_output_slope():
    gate, drain, current = square_law(slope=0.2)
    steep = xcc_technique.gds_over_gm(gate, drain, current, 3e-4, 0.12)
    gate, drain, current = square_law(slope=0.1)
    assert steep / xcc_technique.gds_over_gm(gate, drain, current, 3e-4, 0.12) == pytest.approx(
        expected_ratio(3e-4, 0.12, slope=0.2) / expected_ratio(3e-4, 0.12), rel=0.02)


@pytest.mark.parametrize("garble", ["ragged", "nan", "sign", "target", "vds", "two rows"])
def test_garbled_device_sweep_fails(garble):
    gate, drain, current = square_law()
    target, vds = 3e-4, 0.12
    if garble == "ragged":
        gate, drain, current = gate[:-1], drain[:-1], current[:-1]
    elif garble == "nan":
        current[100] = np.nan
    elif garble == "sign":
        current = -current
    elif garble == "target":
        target = 1.0
    elif garble == "vds":
        vds = 0.3
    elif garble == "two rows":
        keep = drain < 0.075
        gate, drain, current = gate[keep], drain[keep], current[keep]
    with pytest.raises(xcc_sweep.SweepError):
        xcc_technique.gds_over_gm(gate, drain, current, target, vds)


def test_loop_bound_known_points():
    assert xcc_technique.loop_bound(2.0, 0.5) == pytest.approx(0.5)
    assert xcc_technique.loop_bound(1.6, 0.077) == pytest.approx(0.1097, abs=1e-4)
    assert xcc_technique.loop_bound(1.6, 0.077, fraction=0.5) == pytest.approx(0.0581, abs=1e-4)


@pytest.mark.parametrize("gain, ratio, fraction", [(0.0, 0.1, 1.0), (1.8, -0.1, 1.0), (1.8, 0.1, 1.2), (1.8, 0.1, 0.0)])
def test_loop_bound_refuses_bad_inputs(gain, ratio, fraction):
    with pytest.raises(xcc_sweep.SweepError):
        xcc_technique.loop_bound(gain, ratio, fraction)


# ----------------------------------------------------------------------------
# R1 limits
# ----------------------------------------------------------------------------

GOOD = {"hysteresis_mv": 0.2, "vds_swing_mv": 140.0, "loop_gain": 0.05, "compression_db": 0.4,
        "output_cm_mv": 515.0, "vdd": 0.665, "bandwidth_ghz": 20.0, "summer_tail_mv": 120.0,
        "summer_saturation_mv": 50.0}


def test_good_figures_miss_nothing():
    assert xcc_sweep.faults("ss", GOOD) == []


@pytest.mark.parametrize("key, value, miss", [
    ("hysteresis_mv", 2.5, "hysteresis"), ("vds_swing_mv", 119.0, "Vds1 at full swing"),
    ("loop_gain", 0.51, "loop gain"), ("loop_gain", -0.01, "loop gain"), ("compression_db", 1.1, "compression"),
    ("output_cm_mv", 499.7, "output CM"), ("output_cm_mv", 530.5, "output CM"), ("bandwidth_ghz", 8.9, "bandwidth"),
    ("summer_tail_mv", 99.0, "summer tail"), ("summer_saturation_mv", -1.0, "summer input pair")])
def test_each_limit_is_missed_on_its_own(key, value, miss):
    assert xcc_sweep.faults("ss", GOOD | {key: value}) == [miss]


def test_vds_floor_holds_at_ss_only():
    assert xcc_sweep.faults("tt", GOOD | {"vds_swing_mv": 110.0}) == []


# ----------------------------------------------------------------------------
# Output CM window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, low, high", [(0.665, 500.0, 530.0), (0.7, 526.3, 557.9), (0.735, 552.6, 585.8)])
def test_window_scales_with_the_supply(vdd, low, high):
    window = xcc_sweep.output_cm_window(vdd)
    assert 1000 * window[0] == pytest.approx(low, abs=0.05)
    assert 1000 * window[1] == pytest.approx(high, abs=0.05)


@pytest.mark.parametrize("vdd, inside, below, above", [
    (0.665, 515.0, 499.5, 530.5), (0.7, 542.0, 526.0, 558.2), (0.735, 569.0, 552.3, 586.1)])
def test_a_point_inside_and_one_outside_each_edge_at_each_supply(vdd, inside, below, above):
    assert xcc_sweep.faults("tt", GOOD | {"vdd": vdd, "output_cm_mv": inside}) == []
    assert xcc_sweep.faults("tt", GOOD | {"vdd": vdd, "output_cm_mv": below}) == ["output CM"]
    assert xcc_sweep.faults("tt", GOOD | {"vdd": vdd, "output_cm_mv": above}) == ["output CM"]


def test_a_fixed_window_level_fails_at_the_high_supply():
    # 515 mV sits mid-window at 0.665 V and below the window at 0.735 V
    assert xcc_sweep.faults("ff", GOOD | {"vdd": 0.735, "output_cm_mv": 515.0}) == ["output CM"]


def test_margin_is_the_nearer_edge_with_its_sign():
    assert 1000 * xcc_sweep.output_cm_margin(0.518, 0.665) == pytest.approx(12.0)
    assert 1000 * xcc_sweep.output_cm_margin(0.505, 0.665) == pytest.approx(5.0)
    assert 1000 * xcc_sweep.output_cm_margin(0.535, 0.665) == pytest.approx(-5.0)
    assert 1000 * xcc_sweep.output_cm_margin(0.5435, 0.7) == pytest.approx(14.4, abs=0.05)


@pytest.mark.parametrize("vdd", [0.0, -0.7, float("nan")])
def test_window_refuses_a_bad_supply(vdd):
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.output_cm_window(vdd)


def test_supply_is_read_from_the_header():
    assert xcc_sweep.supply_of(".include x.pm\n.temp 0\n.param vdd=0.735\n.param rscale=0.8\n") == 0.735


@pytest.mark.parametrize("header", [".temp 25\n", ".param vdd=0.7\n.param vdd=0.665\n", ".param vdd=low\n"])
def test_header_without_one_supply_fails(header):
    with pytest.raises(xcc_sweep.SweepError):
        xcc_sweep.supply_of(header)


# ----------------------------------------------------------------------------
# Cell capacitors
# ----------------------------------------------------------------------------

CELL = Path(__file__).resolve().parent.parent / "xschem" / "xcc_amp.sch"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def capacitors(text, cwire=0.15e-15, cscale=1.1):
    """Every capacitor of a schematic at a cscale, in F, by name. A value it cannot read fails."""
    found = {}
    for name, value in re.findall(r'(?m)^C \{capa\.sym\}.*?name=(\S+).*?value="([^"]*)"', text):
        match = re.fullmatch(r"\\\{(cwire|[0-9.]+([fpn]))\*cscale\\\}", value)
        if not match:
            raise ValueError(f"{name} has a value that cannot be read: {value}")
        base = cwire if match.group(1) == "cwire" else float(match.group(1)[:-1]) * SUFFIX[match.group(2)]
        found[name] = base * cscale
    if not found:
        raise ValueError("no capacitor in the schematic")
    return found


def test_no_capacitor_of_the_cell_is_above_3_pf_at_the_highest_cscale():
    found = capacitors(CELL.read_text())
    assert max(found.values()) <= 3e-12
    assert found["C15"] == pytest.approx(2.97e-12)


def test_capacitor_values_are_read_and_a_garbled_one_fails():
    text = ('C {capa.sym} 0 0 0 0 {name=C1 m=1 value="\\{30p*cscale\\}" footprint=1206}\n'
            'C {capa.sym} 0 0 0 0 {name=C2 m=1 value="\\{cwire*cscale\\}" footprint=1206}\n')
    found = capacitors(text, cscale=1.0)
    assert found == {"C1": pytest.approx(30e-12), "C2": pytest.approx(0.15e-15)}
    with pytest.raises(ValueError):
        capacitors(text.replace("30p", "30q"))
    with pytest.raises(ValueError):
        capacitors("")
