# ----------------------------------------------------------------------------
# test_offset.py    offset bench: mismatch, trim search and readings
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from model import offset, spice
from model.offset import OffsetError

VDD = 0.7


# ----------------------------------------------------------------------------
# Netlists and mismatch
# ----------------------------------------------------------------------------

CELLS = """* two cells
.subckt pair a b vdd vss
N1 a a vss vss nmos_lvt l=20n nfin=4
N2 b a vss vss nmos_lvt l=20n nfin=4
R1 vdd a {10k*rscale} m=1
.ends
.subckt top a b c vdd vss
xleft a b vdd vss pair
xright a c vdd vss pair
.ends
"""


def test_devices_walk_the_hierarchy_in_netlist_order():
    cells = offset.library([CELLS])
    assert offset.devices(cells, "top") == [("xleft.N1", 4), ("xleft.N2", 4), ("xright.N1", 4), ("xright.N2", 4)]


def test_library_refuses_an_open_subcircuit_a_mosfet_and_a_missing_fin_count():
    with pytest.raises(OffsetError):
        offset.library([".subckt pair a b\nN1 a a 0 0 nmos_lvt nfin=4\n"])
    cells = offset.library([".subckt pair a b\nM1 a a 0 0 nmos_lvt w=1u\n.ends\n"])
    with pytest.raises(OffsetError):
        offset.devices(cells, "pair")
    cells = offset.library([".subckt pair a b\nN1 a a 0 0 nmos_lvt l=20n\n.ends\n"])
    with pytest.raises(OffsetError):
        offset.devices(cells, "pair")
    with pytest.raises(OffsetError):
        offset.devices(offset.library([CELLS]), "absent")


def test_a_seed_repeats_and_identical_devices_differ():
    cells = offset.library([CELLS])
    first, again, other = offset.draws(cells, 3, "top"), offset.draws(cells, 3, "top"), offset.draws(cells, 4, "top")
    assert first == again
    assert first != other
    assert first["xleft.N1"] != first["xright.N1"]
    assert len(set(first.values())) == 4


def test_draws_scale_with_one_over_root_fin_count():
    text = ".subckt wide a\n" + "\n".join(f"N{index} a a 0 0 nmos_lvt nfin=16" for index in range(400)) + "\n.ends\n"
    text += ".subckt narrow a\n" + "\n".join(f"N{index} a a 0 0 nmos_lvt nfin=1" for index in range(400)) + "\n.ends\n"
    cells = offset.library([text])
    wide = np.array(list(offset.draws(cells, 1, "wide").values()))
    narrow = np.array(list(offset.draws(cells, 1, "narrow").values()))
    assert np.std(wide) == pytest.approx(0.020 / 4, rel=0.12)
    assert np.std(narrow) == pytest.approx(0.020, rel=0.12)


def test_mismatched_copy_gives_each_device_its_own_draw():
    cells = offset.library([CELLS])
    shifts = offset.draws(cells, 5, "top")
    name, written = offset.mismatched(cells, "top", "", shifts, "s5")
    assert name == "top__s5"
    assert sorted(written) == ["pair__s5_xleft", "pair__s5_xright", "top__s5"]
    left = written["pair__s5_xleft"]
    assert f"N1 a a vss vss nmos_lvt l=20n nfin=4 delvtrand={shifts['xleft.N1']:.6e}" in left
    assert "xright a c vdd vss pair__s5_xright" in written["top__s5"]
    with pytest.raises(OffsetError):
        offset.mismatched(cells, "top", "", {"xleft.N1": 0.0}, "s5")


def test_replicated_guesses_rename_copy_zero_and_refuse_other_text():
    text = "vdd = 7.0e-01\nip_c0 = 5.0e-01\nxdfe_c0.xsle.setb = 6.9e-01\nvdd#branch = 1e-3\n" + \
           "".join(f"n{index}_c0 = {index}e-02\n" for index in range(8))
    lines = offset.replicated_guesses(text, 2, "test")
    joined = " ".join(lines)
    assert "v(ip_c1)=5.000000000e-01" in joined and "v(xdfe_c1.xsle.setb)=6.900000000e-01" in joined
    assert joined.count("v(vdd)=") == 1 and "branch" not in joined
    with pytest.raises(OffsetError):
        offset.replicated_guesses("vdd = 0.7\n", 2, "test")


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def test_above_half_is_strictly_more_than_half():
    assert offset.above_half(3, 4)
    assert not offset.above_half(2, 4)
    assert not offset.above_half(1, 2)
    assert offset.above_half(2, 2)
    assert not offset.above_half(0, 2)


@pytest.mark.parametrize("ones, count", [(3, 2), (-1, 2), (0, 0), (1.5, 2), (True, 2), (1, None)])
def test_above_half_refuses_a_garbled_count(ones, count):
    with pytest.raises((OffsetError, TypeError)):
        offset.above_half(ones, count)


def test_search_step_clears_the_bit_when_above_and_moves_on():
    assert offset.search_step(32, 5, 2, 2) == (0, 16, True)
    assert offset.search_step(32, 5, 0, 2) == (32, 48, False)
    assert offset.search_step(44, 2, 2, 2) == (40, 42, True)
    assert offset.search_step(33, 0, 2, 2) == (32, 32, True)
    assert offset.search_step(33, 0, 0, 2) == (33, 34, False)
    with pytest.raises(OffsetError):
        offset.search_step(32, 4, 0, 2)


def slicer(threshold, decisions=2):
    """A noiseless slicer whose ones density rises with code: all ones above threshold, half on it."""
    def count(codes):
        found = {}
        for name, code in codes.items():
            if code > threshold[name]:
                found[name] = (decisions, decisions)
            elif code == threshold[name]:
                found[name] = (decisions // 2, decisions)
            else:
                found[name] = (0, decisions)
        return found
    return count


def test_trim_search_finds_the_highest_code_below_half():
    thresholds = {"a": 40.3, "b": 10.5, "c": 32.0, "d": 0.5, "e": 62.2}
    result = offset.trim_search(slicer(thresholds), list(thresholds))
    assert {name: found["final"] for name, found in result.items()} == {"a": 40, "b": 10, "c": 32, "d": 0, "e": 62}
    assert [found["passed"] for found in result.values()] == [True, True, True, False, True]
    assert [code for code, _, _ in result["a"]["steps"]] == [32, 48, 40, 44, 42, 41, 40]


def test_trim_search_fails_at_either_end_and_on_a_swapped_sign():
    result = offset.trim_search(slicer({"low": -5, "high": 80}), ["low", "high"])
    assert result["low"]["final"] == 0 and not result["low"]["passed"]
    assert result["high"]["final"] == 63 and not result["high"]["passed"]

    def swapped(codes):
        return {name: (0, 2) if code > 40 else (2, 2) for name, code in codes.items()}
    result = offset.trim_search(swapped, ["x"])
    assert not result["x"]["passed"]


def test_trim_check_allows_a_sixteenth_of_the_count():
    assert offset.trim_check(30, True, 7, 16)
    assert not offset.trim_check(30, True, 6, 16)
    assert offset.trim_check(30, False, 9, 16)
    assert not offset.trim_check(30, False, 10, 16)
    assert not offset.trim_check(0, True, 16, 16)
    assert not offset.trim_check(63, False, 0, 16)
    with pytest.raises(OffsetError):
        offset.trim_check(30, True, 17, 16)


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def test_decisions_read_the_latch_at_the_given_times():
    t = np.linspace(0, 2e-9, 201)
    difference = np.where(t < 1e-9, 0.7, -0.7)
    assert list(offset.decisions(t, difference, [0.5e-9, 1.5e-9, 0.2e-9], VDD)) == [1, 0, 1]


def test_decisions_refuse_an_undecided_latch_a_late_read_and_bad_waves():
    t = np.linspace(0, 2e-9, 201)
    with pytest.raises(OffsetError):
        offset.decisions(t, np.full(t.size, 0.05), [0.5e-9], VDD)
    with pytest.raises(OffsetError):
        offset.decisions(t, np.full(t.size, 0.7), [2.5e-9], VDD)
    with pytest.raises(OffsetError):
        offset.decisions(t, np.full(t.size - 1, 0.7), [0.5e-9], VDD)
    wave = np.full(t.size, 0.7)
    wave[3] = np.nan
    with pytest.raises(OffsetError):
        offset.decisions(t, wave, [0.5e-9], VDD)


def bisection_log(name, balance, limits, steps, sign=1):
    """The lines a deck echoes while it bisects a slicer that balances at balance."""
    low, high = limits
    lines = []
    for step in range(steps):
        middle = (low + high) / 2
        one = middle > balance
        lines.append(f"bisect {name} {step} {middle:.6f} {sign * (0.7 if one else -0.7):.4f}")
        if (sign * (1 if one else -1)) > 0:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


def test_balance_reads_a_known_bisection():
    limits, steps = offset.UNTRIMMED
    resolution = (limits[1] - limits[0]) / 2 ** steps
    log = bisection_log("even_c3", 0.0031, limits, steps) + bisection_log("odd_c3", -0.0207, limits, steps)
    assert offset.balance(log, "even_c3", limits, steps, VDD) == pytest.approx(0.0031, abs=resolution / 2)
    assert offset.balance(log, "odd_c3", limits, steps, VDD) == pytest.approx(-0.0207, abs=resolution / 2)


def test_balance_refuses_a_swapped_sign_a_short_log_an_end_and_an_undecided_latch():
    limits, steps = offset.TRIMMED
    swapped = bisection_log("x", 0.004, limits, steps, sign=-1)
    with pytest.raises(OffsetError):
        offset.balance(swapped, "x", limits, steps, VDD)
    short = "\n".join(bisection_log("x", 0.004, limits, steps).splitlines()[:-1])
    with pytest.raises(OffsetError):
        offset.balance(short, "x", limits, steps, VDD)
    with pytest.raises(OffsetError):
        offset.balance(bisection_log("x", 0.5, limits, steps), "x", limits, steps, VDD)
    undecided = bisection_log("x", 0.004, limits, steps).replace(" 0.7000", " 0.0100")
    with pytest.raises(OffsetError):
        offset.balance(undecided, "x", limits, steps, VDD)
    with pytest.raises(OffsetError):
        offset.balance(bisection_log("x", 0.004, limits, steps).replace("0.7000", "nan"), "x", limits, steps, VDD)


def shared_log(number, even, error, limits, steps):
    """The lines a deck echoes while ck0's even and error slicers share their input: the level is the even
    slicer's next one until it is done and the error slicer's after that, and a decision counts for every slicer
    whose own next level it was."""
    state = {"even": [*limits, 0, even], "error": [*limits, 0, error]}
    lines = []
    while any(found[2] < steps for found in state.values()):
        slicer = "even" if state["even"][2] < steps else "error"
        level = sum(state[slicer][:2]) / 2
        for name, found in state.items():
            low, high, taken, balance = found
            if taken < steps and (low + high) / 2 == level:
                one = level > balance
                lines.append(f"bisect {name}_c{number} {taken} {level:.6f} {0.7 if one else -0.7:.4f}")
                found[:3] = [low, level, taken + 1] if one else [level, high, taken + 1]
    return lines


@pytest.mark.parametrize("even, error", [(0.0021, 0.0034), (0.0034, 0.0021), (-0.0052, 0.0061), (0.0061, -0.0052)])
def test_balance_reads_slicers_that_shared_their_levels(even, error):
    limits, steps = offset.TRIMMED
    resolution = (limits[1] - limits[0]) / 2 ** steps
    lines = shared_log(0, even, error, limits, steps)
    assert len(lines) == 2 * steps
    log = "\n".join(lines) + "\n"
    assert offset.balance(log, "even_c0", limits, steps, VDD) == pytest.approx(even, abs=resolution / 2)
    assert offset.balance(log, "error_c0", limits, steps, VDD) == pytest.approx(error, abs=resolution / 2)


def test_shared_levels_save_decisions_and_a_misplaced_level_fails():
    limits, steps = offset.TRIMMED
    lines = shared_log(0, 0.0021, 0.0034, limits, steps)
    # the two balances part only at the last level but one, so ck0 takes steps + 1 decisions
    assert len({line.split()[3] for line in lines}) == steps + 1
    moved = [line.replace(" 0.002000 ", " 0.003000 ") if line.startswith("bisect error_c0") else line
             for line in lines]
    with pytest.raises(OffsetError):
        offset.balance("\n".join(moved) + "\n", "error_c0", limits, steps, VDD)


def test_clock_corners_coincide_exactly():
    first, second = offset.clock_sources()
    start, rise, fall, high = (float(word) for word in first.split("(")[1].split()[2:6])
    delay = float(second.split("(")[1].split()[2])
    assert delay == start + rise + high
    assert delay == pytest.approx(offset.CLOCK_START + offset.PERIOD / 2, abs=1e-20)
    assert rise == fall == offset.CLOCK_EDGE


def test_instance_names_follow_the_copy():
    assert offset.instance_name("xfe.xctle2.N4", "_c0") == "n.xfe_c0.xctle2.n4"
    assert offset.instance_name("xdfe.xsumo.N12", "_c3") == "n.xxsumo_c3.n12"
    with pytest.raises(OffsetError):
        offset.instance_name("xdfe.xsle.N1", "_c0")
    with pytest.raises(OffsetError):
        offset.instance_name("xfe.", "_c0")


def test_referred_multiplies_by_the_summer_gain():
    assert offset.referred(0.002, 1.5) == pytest.approx(0.003)
    assert offset.referred(-0.002, 1.5) == pytest.approx(-0.003)
    with pytest.raises(OffsetError):
        offset.referred(0.002, -1.5)
    with pytest.raises(OffsetError):
        offset.referred(float("nan"), 1.5)


def test_worst_of_takes_the_largest_magnitude_in_either_order():
    assert offset.worst_of({"a": 1.0, "b": -3.0}) == ("b", -3.0)
    assert offset.worst_of({"b": -3.0, "a": 1.0}) == ("b", -3.0)
    assert offset.worst_of({"a": 3.0, "b": -1.0}) == ("a", 3.0)
    assert offset.worst_of({"b": -1.0, "a": 3.0}) == ("a", 3.0)
    for bad in ({}, {"a": float("nan")}, {"a": "1"}, {"a": None}):
        with pytest.raises(OffsetError):
            offset.worst_of(bad)


def test_rms_is_taken_about_zero():
    assert offset.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    assert offset.rms([2.0, 2.0, 2.0, 2.0]) == pytest.approx(2.0)
    assert offset.rms([-2.0, 2.0, -2.0, 2.0]) == pytest.approx(2.0)
    for bad in ([], [1.0], [1.0, float("inf")]):
        with pytest.raises(OffsetError):
            offset.rms(bad)
    with pytest.raises((OffsetError, ValueError)):
        offset.rms(["a", "b"])


def test_read_table_refuses_missing_and_narrow_files(tmp_path):
    with pytest.raises(OffsetError):
        offset.read_table(tmp_path / "absent.txt", 2)
    path = tmp_path / "narrow.txt"
    path.write_text(" time v(a)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(OffsetError):
        offset.read_table(path, 2)
    t, columns = offset.read_table(path, 1)
    assert list(t) == [0, 1e-12] and list(columns[0]) == [0.1, 0.2]


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

PAIR = """* two identical devices
.subckt pair da db g vss
N1 da g vss vss nmos_lvt l=20n nfin=4
N2 db g vss vss nmos_lvt l=20n nfin=4
.ends
"""


def currents(folder, seed):
    cells = offset.library([PAIR])
    name, written = offset.mismatched(cells, "pair", "", offset.draws(cells, seed, "pair"), f"s{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header("tt"))
    lines = ["* two identical devices", f".include \"{folder / 'header.spice'}\"", *written.values(),
             "vd d 0 0.35", "vg g 0 0.35", "va d da 0", "vb d db 0", f"x1 da db g 0 {name}",
             ".control", "op", "print i(va) i(vb)", "quit", ".endc", ".end"]
    log = offset.run_deck(lines, "pair", folder)
    return offset.printed_value(log, "i(va)"), offset.printed_value(log, "i(vb)")


@pytest.mark.slow
def test_identical_devices_draw_different_currents_and_a_seed_repeats(tmp_path):
    """Two nfin 4 devices side by side at 0.35 V: a few seconds of ngspice."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    first = currents(tmp_path / "first", 7)
    again = currents(tmp_path / "again", 7)
    other = currents(tmp_path / "other", 8)
    assert first == again
    assert first != other
    assert abs(first[0] - first[1]) > 0.01 * abs(first[0])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_report_refers_balances_through_their_own_summer_and_names_the_worst():
    gains = {("even", 1): 1.5, ("odd", 1): 2.0, ("even", 2): 1.0, ("odd", 2): 1.0}
    untrimmed = {("even", 1): 0.010, ("odd", 1): -0.004, ("error", 1): 0.002,
                 ("even", 2): 0.001, ("odd", 2): 0.003, ("error", 2): -0.012}
    trimmed = {name: value / 10 for name, value in untrimmed.items()}
    search = {name: {"final": 30 + index, "passed": name != ("odd", 2), "steps": [(32, 0, 2)]}
              for index, name in enumerate(untrimmed)}
    front = {"long": {1: 0.003, 2: -0.004}, "short": {1: 0.001, 2: 0.002}}
    sensitivity = {"long": {"xfe.a": 0.003, "xfe.b": -0.004}, "short": {"xfe.a": 0.001, "xfe.b": 0.0}}
    lines = offset.report(front, sensitivity, {"gains": gains, "untrimmed": untrimmed, "search": search,
                                               "trimmed": trimmed})
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    # even 1 is 10 mV at the summer input, 15 mV at the slicer; error 2 is 12 mV through a gain of 1
    assert float(figures["untrimmed_mv"]) == pytest.approx(15.0)
    assert float(figures["untrimmed_error_mv"]) == pytest.approx(12.0)
    assert float(figures["untrimmed_odd_mv"]) == pytest.approx(8.0)
    assert float(figures["trimmed_mv"]) == pytest.approx(1.5)
    assert "# worst untrimmed: even slicer, seed 1, +15.000 mV" in lines
    assert figures["trim_check_failures"] == "1"
    assert figures["trim_code_spread"] == "5"
    assert float(figures["frontend_offset_sigma_long_mv"]) == pytest.approx(math.sqrt(12.5), abs=1e-3)
    assert float(figures["frontend_offset_worst_mv"]) == pytest.approx(4.0)
    assert float(figures["frontend_linear_sigma_long_mv"]) == pytest.approx(5.0)


# ----------------------------------------------------------------------------
# Decision memory
# ----------------------------------------------------------------------------

def remembering(levels, after_one, after_zero, hold=2, first=1):
    """Decisions of a slicer that balances at after_one following a one and at after_zero following a zero."""
    state, found = first, []
    for level in levels:
        for _ in range(hold):
            state = int(level > (after_one if state else after_zero))
            found.append(state)
    return found


def test_band_reads_a_known_hysteresis_and_none():
    levels = offset.MEMORY_LEVELS
    decided = remembering(levels, -0.0015, 0.0005)
    low, high = offset.band(levels, decided, 2)
    assert low == pytest.approx(0.001) and high == pytest.approx(0.003)
    low, high = offset.band(levels, remembering(levels, 0.0003, 0.0003), 2)
    assert low == 0.0 and high == pytest.approx(0.001)


def test_band_leaves_open_what_the_staircase_cannot_see():
    levels = offset.MEMORY_LEVELS
    assert offset.band(levels, remembering(levels, -0.009, 0.0005), 2) == (None, None)
    low, high = offset.band(levels, remembering(levels, -0.0015, 0.009), 2)
    assert low == pytest.approx(0.009) and high is None


def test_band_refuses_a_garbled_staircase():
    levels = offset.MEMORY_LEVELS
    with pytest.raises(OffsetError):
        offset.band(levels, remembering(levels, 0.0, 0.0)[:-1], 2)
    rising = (-0.004, -0.002, 0.0, 0.002, 0.004)
    with pytest.raises(OffsetError):
        offset.band(rising, remembering(rising, 0.0, 0.0), 2)
    with pytest.raises(OffsetError):
        offset.band(levels, [2] * (2 * len(levels)), 2)


def test_memory_report_refers_bands_to_the_slicer_input():
    gains = {("even", 1): 1.5, ("odd", 1): 2.0, ("even", 2): 1.0, ("odd", 2): 1.0}
    bands = {("even", 1): (0.0, 0.001), ("odd", 1): (0.001, 0.003), ("error", 1): (0.002, None),
             ("even", 2): (None, None), ("odd", 2): (0.0, 0.002), ("error", 2): (0.001, 0.004)}
    lines = offset.memory_report(bands, gains)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["memory_odd_mv"]) == pytest.approx(2.0)
    assert float(figures["memory_error_mv"]) == pytest.approx(3.0)
    assert float(figures["memory_even_mv"]) == 0.0
    assert figures["memory_unresolved"] == "1"
    assert "# memory: error slicer, seed 1, hysteresis from 3.00 mV to open at the slicer input" in lines
