# ----------------------------------------------------------------------------
# test_offset.py    offset bench: mismatch, trim search and readings
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from benches import offset, spice
from benches.offset import OffsetError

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
    with pytest.raises(OffsetError):
        offset.search_step(32, 4, 0, 2)


def test_last_step_moves_to_the_lower_code_of_the_bracket():
    assert offset.search_step(33, 0, 2, 2) == (32, 31, True)
    assert offset.search_step(33, 0, 0, 2) == (33, 32, False)
    assert offset.search_step(1, 0, 1, 1) == (0, 0, True)
    assert offset.search_step(63, 0, 0, 1) == (63, 62, False)


def test_bracket_codes_are_held_inside_the_range_as_the_logic_holds_them():
    assert [offset.code_below(code) for code in (0, 1, 30, 63)] == [0, 0, 29, 62]
    assert [offset.code_above(code) for code in (0, 30, 61, 62, 63)] == [2, 32, 63, 63, 63]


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


def test_trim_search_finds_the_highest_code_below_half_and_counts_its_bracket():
    thresholds = {"a": 40.3, "b": 10.5, "c": 32.0, "d": 0.5, "e": 62.2, "f": 1.5, "g": 61.5}
    result = offset.trim_search(slicer(thresholds), list(thresholds))
    assert {name: found["final"] for name, found in result.items()} == \
        {"a": 40, "b": 10, "c": 32, "d": 0, "e": 62, "f": 1, "g": 61}
    assert {name: found["passed"] for name, found in result.items()} == \
        {"a": True, "b": True, "c": True, "d": False, "e": False, "f": True, "g": True}
    # six steps, then F - 1 and F + 2
    assert [code for code, _, _ in result["a"]["steps"]] == [32, 48, 40, 44, 42, 41, 39, 42]
    assert [code for code, _, _ in result["d"]["steps"]][-2:] == [0, 2]
    assert [code for code, _, _ in result["e"]["steps"]][-2:] == [61, 63]


def test_trim_search_fails_at_either_end_and_on_a_swapped_sign():
    result = offset.trim_search(slicer({"low": -5, "high": 80}), ["low", "high"])
    assert result["low"]["final"] == 0 and not result["low"]["passed"]
    assert result["high"]["final"] == 63 and not result["high"]["passed"]
    assert [code for code, _, _ in result["high"]["steps"]][-2:] == [62, 63]

    def swapped(codes):
        return {name: (0, 2) if code > 40 else (2, 2) for name, code in codes.items()}
    result = offset.trim_search(swapped, ["x"])
    assert not result["x"]["passed"]


def shifted(search, check, decisions=4):
    """A slicer whose balance lies at search during the six steps and at check during the result check."""
    calls = []

    def count(codes):
        calls.append(codes)
        balance = search if len(calls) <= offset.TRIM_STEPS else check
        return {name: (decisions if code > balance else 0, decisions) for name, code in codes.items()}
    return count


def test_the_bracket_absorbs_a_one_code_shift_and_fails_a_search_two_codes_off():
    assert offset.trim_search(shifted(40.3, 39.5), ["x"])["x"]["passed"]
    assert offset.trim_search(shifted(40.3, 41.5), ["x"])["x"]["passed"]
    # F = 40: the balance two codes down puts ones at F - 1, two codes up zeros at F + 2
    assert not offset.trim_search(shifted(40.3, 38.5), ["x"])["x"]["passed"]
    assert not offset.trim_search(shifted(40.3, 42.5), ["x"])["x"]["passed"]


def test_trim_search_fails_a_dac_that_does_not_move_a_balanced_slicer():
    calls = []

    def stuck(codes):
        calls.append(codes)
        if len(calls) <= offset.TRIM_STEPS:
            return slicer({"x": 40.3}, 4)(codes)
        return {name: (2, 4) for name in codes}
    result = offset.trim_search(stuck, ["x"])
    assert result["x"]["final"] == 40 and not result["x"]["passed"]


def test_trim_check_passes_a_good_bracket():
    assert offset.trim_check(30, 0, 512, 512)
    assert offset.trim_check(30, 200, 470, 512)
    assert offset.trim_check(30, 0, 4, 4)
    assert offset.trim_check(30, 0, 1, 1)


@pytest.mark.parametrize("final, passed", [(0, False), (1, True), (61, True), (62, False), (63, False)])
def test_trim_check_refuses_a_final_code_at_either_end(final, passed):
    assert offset.trim_check(final, 0, 512, 512) is passed
    assert offset.trim_check(final, 0, 1, 1) is passed


def test_trim_check_holds_the_logic_bounds_at_512_decisions():
    # half 256, slack 64, spread 128
    assert offset.trim_check(30, 320, 512, 512)
    assert not offset.trim_check(30, 321, 512, 512)
    assert offset.trim_check(30, 0, 192, 512)
    assert not offset.trim_check(30, 0, 191, 512)
    assert offset.trim_check(30, 300, 428, 512)
    assert not offset.trim_check(30, 300, 427, 512)


def test_trim_check_fails_a_dac_that_does_not_respond():
    assert not offset.trim_check(30, 256, 256, 512)
    assert not offset.trim_check(30, 2, 2, 4)
    assert not offset.trim_check(30, 0, 0, 1)
    assert not offset.trim_check(30, 1, 1, 1)


def test_trim_check_fails_a_search_two_codes_off():
    # n(F + 2) below half less slack, or n(F - 1) above half plus slack
    assert not offset.trim_check(30, 0, 191, 512)
    assert not offset.trim_check(30, 321, 512, 512)
    assert not offset.trim_check(30, 0, 1, 4)
    assert not offset.trim_check(30, 3, 4, 4)


def test_trim_check_keeps_the_bounds_exact_for_a_short_count():
    # four decisions: half 2, slack 0.5, spread 1, so at most 2 ones at F - 1, at least 2 at F + 2 and one more
    assert offset.trim_check(30, 2, 4, 4)
    assert offset.trim_check(30, 0, 2, 4)
    assert offset.trim_check(30, 1, 2, 4)
    assert not offset.trim_check(30, 2, 2, 4)
    assert not offset.trim_check(30, 3, 4, 4)
    assert not offset.trim_check(30, 0, 1, 4)


@pytest.mark.parametrize("below, upper, decisions", [(5, 4, 4), (0, 5, 4), (-1, 4, 4), (0, 0, 0), (True, 4, 4),
                                                     (0, 1.5, 4)])
def test_trim_check_refuses_a_garbled_count(below, upper, decisions):
    with pytest.raises(OffsetError):
        offset.trim_check(30, below, upper, decisions)


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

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


def test_trimmed_bisection_reaches_18_mv_at_the_slicer_input():
    limits, steps = offset.TRIMMED
    assert offset.reach(limits, steps) == pytest.approx(0.01875)
    assert offset.reach((-0.008, 0.008), 5) == pytest.approx(0.007)
    # through the lowest summer gain of the locked corners, 1.09 at ss
    assert 1.09 * offset.reach(limits, steps) >= 0.018
    for value in (0.0185, -0.0185):
        log = bisection_log("x", value, limits, steps)
        assert offset.balance(log, "x", limits, steps, VDD) == pytest.approx(value, abs=0.0004)
    with pytest.raises(OffsetError):
        offset.balance(bisection_log("x", 0.0191, limits, steps), "x", limits, steps, VDD)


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


# ----------------------------------------------------------------------------
# Plan of a run
# ----------------------------------------------------------------------------

def edge(row, phase):
    return offset.edge_times(offset.CLOCK_START, row + 1)[row] + phase * offset.PERIOD / 2


def count_rows(rows, phase):
    found = {}
    for row, roles in enumerate(rows):
        if roles[phase][0] == "count":
            found.setdefault(roles[phase][1], []).append((row, roles[phase][2]))
    return found


def test_plan_counts_every_step_once_the_dac_has_settled():
    rows, events = offset.plan()
    for phase, name in enumerate(offset.PHASES):
        counts = count_rows(rows, name)
        assert sorted(counts) == list(range(offset.TRIM_COUNTS))
        moves = []
        for count, found in sorted(counts.items()):
            first = found[0][0]
            assert found == [(first + index, index) for index in range(offset.COUNTED)]
            assert ("dac", count) in events[(first - 1, phase)]
            last = found[-1][0]
            assert ("step", count) in events[(last, phase)]
            if moves:
                # the first counted edge comes SETTLE + 0.3 periods after the DAC moved
                wait = (edge(first, phase) - moves[-1]) / offset.PERIOD
                assert wait == pytest.approx(offset.SETTLE[count - 1] + 0.3, abs=1e-6)
            moves.append(offset.read_time(last, phase))
    assert len(offset.SETTLE) == offset.TRIM_COUNTS - 1


def test_plan_asserts_zero_for_the_search_alone():
    rows, events = offset.plan()
    zero = sorted((row, phase, item[1]) for (row, phase), items in events.items() for item in items
                  if item[0] == "zero")
    counted = [row for row, roles in enumerate(rows) if roles["ck0"][0] == "count"]
    assert [state for _, _, state in zero] == [1, 0]
    assert zero[0][0] < counted[0] - offset.ZERO_SETTLE + 1 and zero[1][0] == counted[-1]
    trials = [row for row, roles in enumerate(rows) for role in roles.values() if role[0] == "trial"]
    assert not [row for row in trials if zero[0][0] < row <= zero[1][0]]


def check_runs(rows, length, level):
    """Every trial follows length decisions of its own phase at level, and the other phase's latest decision
    before it was at level too."""
    for row, roles in enumerate(rows):
        for phase, other in (("ck0", "odd"), ("odd", "ck0")):
            if roles[phase][0] != "trial":
                continue
            assert row >= length
            assert all(rows[before][phase] == ("run", level) for before in range(row - length, row))
            latest = rows[row - 1][other] if phase == "ck0" else roles[other]
            assert latest == ("run", level)


@pytest.mark.parametrize("targets", [("even", "error"), ("error", "even"), ("error",)])
@pytest.mark.parametrize("length", [1, 2, 3])
def test_memory_rows_put_each_trial_after_a_run(targets, length):
    rows = offset.memory_rows(list(targets) * 3, 2, length, -0.008, "zeros")
    check_runs(rows, length, -0.008)
    trials = [role[2] for roles in rows for role in roles.values() if role[0] == "trial"]
    assert sorted(trials) == sorted(list(targets) * 3 + ["odd"] * 2)
    assert [slicer for slicer in trials if slicer != "odd"] == list(targets) * 3
    assert all(role[1] == "zeros" for roles in rows for role in roles.values() if role[0] == "trial")


def test_memory_rows_fit_the_odd_trials_between_the_error_trials():
    rows = offset.memory_rows(["error"] * 4, 4, 2, 0.008, "ones")
    assert len(rows) == 13
    assert [row for row, roles in enumerate(rows) if roles["ck0"][0] == "trial"] == [2, 5, 8, 11]
    assert [row for row, roles in enumerate(rows) if roles["odd"][0] == "trial"] == [3, 6, 9, 12]


def test_plan_leaves_the_memory_trials_to_the_option():
    rows, events = offset.plan()
    kinds = {role[1] for roles in rows for role in roles.values() if role[0] == "trial"}
    assert kinds == {"untrimmed", "trimmed"}
    assert not [roles for roles in rows if {role[0] for role in roles.values()} & {"run", "stair"}]
    assert not [items for items in events.values() if ("centre",) in items]


def test_plan_bisects_every_slicer_after_ones_and_after_zeros():
    rows, events = offset.plan(memory=True)
    trials = {}
    for roles in rows:
        for role in roles.values():
            for slicer in role[2:] if role[0] == "trial" else ():
                trials[(role[1], slicer)] = trials.get((role[1], slicer), 0) + 1
    for slicer in offset.SLICERS:
        assert trials[("untrimmed", slicer)] == offset.UNTRIMMED[1]
        assert trials[("trimmed", slicer)] == offset.TRIMMED[1]
        for kind in ("ones", "zeros"):
            measured = slicer in offset.HYSTERESIS_SLICERS
            assert trials.get((kind, slicer), 0) == (offset.HYSTERESIS_STEPS if measured else 0)
    centre = [row for (row, _), items in events.items() if ("centre",) in items]
    first = min(row for row, roles in enumerate(rows) for role in roles.values() if role[:2] == ("trial", "ones"))
    last = max(row for row, roles in enumerate(rows) for role in roles.values() if role[:2] == ("trial", "trimmed"))
    assert len(centre) == 1 and last <= centre[0] < first
    stairs = min(row for row, roles in enumerate(rows) if roles["ck0"][0] == "stair")
    assert len(rows) - stairs == offset.MEMORY_HOLD * len(offset.MEMORY_LEVELS)
    ones = [roles for roles in rows[centre[0] + 1:stairs] if ("run", offset.RUN_LEVEL) in roles.values()
            or ("trial", "ones", "error") in roles.values()]
    zeros = [roles for roles in rows[centre[0] + 1:stairs] if ("run", -offset.RUN_LEVEL) in roles.values()]
    assert len(ones) + len(zeros) == stairs - centre[0] - 1
    check_runs(ones, offset.RUN_LENGTH, offset.RUN_LEVEL)
    check_runs(zeros, offset.RUN_LENGTH, -offset.RUN_LEVEL)
    # a trial that two slicers share comes first in both bisections, where their middles agree
    shared = [row for row, roles in enumerate(rows) if len(roles["ck0"]) > 3]
    assert [rows[row]["ck0"][1] for row in shared] == ["untrimmed", "trimmed"]
    for row in shared:
        kind = rows[row]["ck0"][1]
        assert not [earlier for earlier in range(row) if rows[earlier]["ck0"][:2] == ("trial", kind)]


def test_program_pauses_in_order_and_moves_every_trim_bit_at_each_step():
    rows, events = offset.plan()
    control, stops = offset.program(rows, events, 1)
    assert all(later > earlier for earlier, later in zip(stops, stops[1:]))
    assert sum(line.startswith("echo \"stopped ") for line in control) == len(stops)
    # a pause short of its time, which an aborted transient gives, ends the run
    guards = [index for index, line in enumerate(control) if line.startswith("if now < ")]
    assert [control[index] for index in guards] == [f"if now < {time:.6e}" for time in stops]
    assert all(control[index + 1] == "quit" and control[index - 1].startswith("echo \"stopped ") for index in guards)
    for slicer, prefix in offset.TRIM_PREFIX.items():
        for bit in range(6):
            assert sum(line.startswith(f"alter vcn_{prefix}{bit}_c0 ") for line in control) == offset.TRIM_COUNTS
    assert sum(line.startswith("alter vcn_zero_c0 ") for line in control) == 2


def test_control_counts_f_minus_one_then_f_plus_two_then_loads_f():
    last = offset.step_lines("odd", offset.TRIM_STEPS - 1, "_c0")
    assert last[last.index("let final_odd_c0 = code_odd_c0"):][:4] == \
        ["let final_odd_c0 = code_odd_c0", "if code_odd_c0 > 0", "let code_odd_c0 = code_odd_c0 - 1", "end"]
    upper = offset.step_lines("odd", offset.TRIM_STEPS, "_c0")
    assert upper[:4] == ["let code_odd_c0 = final_odd_c0 + 2", "if final_odd_c0 > 61", "let code_odd_c0 = 63", "end"]
    loaded = offset.step_lines("odd", offset.TRIM_COUNTS - 1, "_c0")
    assert loaded[:2] == ["let code_odd_c0 = final_odd_c0", "echo \"final odd_c0 $&final_odd_c0\""]
    for lines in (last, upper, loaded):
        assert sum(line.startswith("alter vcn_ofo") for line in lines) == 6
    assert not [line for line in upper + loaded if "ones_odd_c0 >" in line]


def test_program_refuses_a_run_that_does_not_start_at_zero():
    rows, events = offset.plan()
    with pytest.raises(OffsetError):
        offset.program([{"ck0": ("run", 0.008), "odd": ("hold",)}] + rows, {}, 1)
    with pytest.raises(OffsetError):
        offset.program([{"ck0": ("trial", "trimmed", "even"), "odd": ("hold",)}] + rows, {}, 1)


# ----------------------------------------------------------------------------
# Echoed readings
# ----------------------------------------------------------------------------

def count_log(label, counts, vdd=VDD):
    """The lines a run echoes for one slicer's counts, each a code and a list of decisions (1 or 0)."""
    lines = []
    for number, (code, found) in enumerate(counts):
        for index, decision in enumerate(found):
            lines.append(f"count {label} {number} {index} {code} {vdd if decision else -vdd:.6g}")
    return "\n".join(lines) + "\n"


def noiseless_counts(balance, decisions=offset.COUNTED):
    """The counts of a slicer that reads ones at every code above balance, as the search visits them."""
    visited = []

    def count(codes):
        found = {}
        for name, code in codes.items():
            ones = [1 if code > balance else 0] * decisions
            visited.append((code, ones))
            found[name] = (sum(ones), decisions)
        return found
    result = offset.trim_search(count, ["x"])["x"]
    return visited, result


def test_counted_reads_codes_and_ones_of_every_count():
    counts = [(32, [1, 1, 0, 1]), (16, [0, 0, 0, 0]), (24, [1, 0, 1, 0]), (20, [1, 1, 1, 1]),
              (18, [0, 1, 0, 0]), (19, [1, 1, 1, 0]), (17, [0, 0, 0, 0]), (20, [1, 1, 1, 1])]
    log = count_log("odd_c0", counts) + count_log("even_c0", counts[::-1])
    found = offset.counted(log, "odd_c0", VDD, decisions=4)
    assert found == [(32, 3, 4), (16, 0, 4), (24, 2, 4), (20, 4, 4), (18, 1, 4), (19, 3, 4), (17, 0, 4), (20, 4, 4)]
    single = [(code, [int(code > 18)]) for code in (32, 16, 24, 20, 18, 19, 17, 20)]
    assert offset.counted(count_log("odd_c0", single), "odd_c0", VDD) == \
        [(code, int(code > 18), 1) for code in (32, 16, 24, 20, 18, 19, 17, 20)]


def test_counted_refuses_a_short_log_a_mixed_count_an_undecided_latch_and_garble():
    counts = [(32, [1, 1, 0, 1])] * offset.TRIM_COUNTS
    log = count_log("x_c0", counts)
    assert offset.counted(log, "x_c0", VDD, decisions=4) == [(32, 3, 4)] * offset.TRIM_COUNTS
    with pytest.raises(OffsetError):
        offset.counted("\n".join(log.splitlines()[:-1]), "x_c0", VDD, decisions=4)
    with pytest.raises(OffsetError):
        offset.counted(log.replace("count x_c0 2 1 32", "count x_c0 2 1 33"), "x_c0", VDD, decisions=4)
    with pytest.raises(OffsetError):
        offset.counted(log.replace("count x_c0 2 1 32", "count x_c0 1 1 32"), "x_c0", VDD, decisions=4)
    with pytest.raises(OffsetError):
        offset.counted(log.replace("count x_c0 3 1 32 0.7", "count x_c0 3 1 32 0.05"), "x_c0", VDD, decisions=4)
    with pytest.raises(OffsetError):
        offset.counted(log.replace("count x_c0 3 1 32 0.7", "count x_c0 3 1 32 nan"), "x_c0", VDD, decisions=4)
    with pytest.raises(OffsetError):
        offset.counted(log.replace("count x_c0 3 1 32 0.7", "count x_c0 3 1 32.5 0.7"), "x_c0", VDD, decisions=4)


@pytest.mark.parametrize("balance", [40.3, 10.5, 0.5, 62.2])
def test_searched_replays_the_search_on_what_the_run_counted(balance):
    visited, expected = noiseless_counts(balance)
    found = offset.counted(count_log("x_c0", visited), "x_c0", VDD)
    result = offset.searched({"x": found}, {"x": expected["final"]})["x"]
    assert result == expected
    assert result["final"] == max(0, min(63, math.floor(balance)))


def test_searched_refuses_a_code_that_the_search_would_not_count_and_a_wrong_final():
    visited, expected = noiseless_counts(40.3)
    found = offset.counted(count_log("x_c0", visited), "x_c0", VDD)
    with pytest.raises(OffsetError):
        offset.searched({"x": found}, {"x": expected["final"] + 1})
    moved = list(found)
    moved[3] = (moved[3][0] + 2, *moved[3][1:])
    with pytest.raises(OffsetError):
        offset.searched({"x": moved}, {"x": expected["final"]})
    with pytest.raises(OffsetError):
        offset.searched({"x": found[:-1]}, {"x": expected["final"]})
    with pytest.raises(OffsetError):
        offset.searched({"x": found + found[-1:]}, {"x": expected["final"]})


def test_final_code_is_read_once():
    assert offset.final_code("final odd_c0 27\n", "odd_c0") == 27
    for log in ("", "final odd_c0 27\nfinal odd_c0 27\n", "final odd_c0 27.5\n", "final odd_c0 x\n"):
        with pytest.raises(OffsetError):
            offset.final_code(log, "odd_c0")


def test_checked_runs_refuse_a_decision_against_its_level():
    log = "run even_c0 0.008000 0.69\nrun even_c0 -0.008000 -0.7\nrun error_c0 0.008000 0.7\n"
    assert offset.checked_runs(log, "even_c0", 2, VDD) == 2
    with pytest.raises(OffsetError):
        offset.checked_runs(log, "even_c0", 3, VDD)
    with pytest.raises(OffsetError):
        offset.checked_runs(log.replace("-0.7", "0.7"), "even_c0", 2, VDD)
    with pytest.raises(OffsetError):
        offset.checked_runs(log.replace("-0.7", "-0.01"), "even_c0", 2, VDD)


def test_hysteresis_reads_the_two_bisections_with_its_sign():
    centre, span, steps = 0.0005, offset.HYSTERESIS_SPAN, offset.HYSTERESIS_STEPS
    limits = (centre - span, centre + span)
    log = bisection_log("ones_error_c0", -0.0001, limits, steps) + bisection_log("zeros_error_c0", 0.0011, limits, steps)
    ones = offset.balance(log, "ones_error_c0", limits, steps, VDD)
    zeros = offset.balance(log, "zeros_error_c0", limits, steps, VDD)
    resolution = 2 * span / 2 ** steps
    assert resolution <= 0.00025
    assert offset.hysteresis(ones, zeros) == pytest.approx(0.0012, abs=resolution)
    assert offset.hysteresis(zeros, ones) == pytest.approx(-0.0012, abs=resolution)
    with pytest.raises(OffsetError):
        offset.hysteresis(float("nan"), zeros)
    with pytest.raises(OffsetError):
        offset.balance(log, "ones_error_c0", (centre - span / 4, centre + span / 4), steps, VDD)


def test_run_shift_is_the_middle_of_the_runs_against_the_trimmed_balance():
    assert offset.run_shift(0.002, 0.0004, 0.0008) == pytest.approx(-0.0014)
    assert offset.run_shift(-0.001, 0.0004, 0.0008) == pytest.approx(0.0016)
    with pytest.raises(OffsetError):
        offset.run_shift(float("nan"), 0.0004, 0.0008)


def test_unsettled_takes_the_share_still_moving_of_large_moves_in_either_order():
    codes = [32, 48, 40, 44, 42]
    at = [0.0, 0.016, 0.008, 0.012, 0.010]
    before = [0.0, 0.0158, 0.0081, 0.01195, 0.0110]
    # an eightieth of each move made in the last period; the 2-code move is not judged
    assert offset.unsettled(codes, before, at) == pytest.approx(0.0125)
    before[2] = 0.0078
    assert offset.unsettled(codes, before, at) == pytest.approx(-0.025)
    before[2], before[1] = 0.0081, 0.0156
    assert offset.unsettled(codes, before, at) == pytest.approx(0.025)
    with pytest.raises(OffsetError):
        offset.unsettled([32, 33], [0.0, 0.001], [0.0, 0.001])
    with pytest.raises(OffsetError):
        offset.unsettled(codes, before[:-1], at)
    with pytest.raises(OffsetError):
        offset.unsettled([32, 48], [0.0, 0.01], [0.0, 0.0])
    with pytest.raises(OffsetError):
        offset.unsettled([32, 48], [0.0, float("nan")], [0.0, 0.016])


def test_settling_reads_the_echoed_outputs_in_order():
    codes = [32, 48, 40]
    lines = ["dac x_c0 0 0 0.0", "dac x_c0 0 1 0.0", "dac x_c0 1 0 0.0158", "dac x_c0 1 1 0.016",
             "dac x_c0 2 0 0.0081", "dac x_c0 2 1 0.008"]
    assert offset.settling("\n".join(lines), "x_c0", codes) == pytest.approx(0.0125)
    with pytest.raises(OffsetError):
        offset.settling("\n".join(lines[:-1]), "x_c0", codes)
    with pytest.raises(OffsetError):
        offset.settling("\n".join(lines[1:] + lines[:1]), "x_c0", codes)


def test_stair_decisions_read_in_order_and_refuse_an_undecided_latch():
    log = "stair odd_c0 0.008000 0.7\nstair odd_c0 0.004000 -0.7\nstair even_c0 0.008000 -0.7\n"
    assert offset.stair_decisions(log, "odd_c0", VDD) == [1, 0]
    with pytest.raises(OffsetError):
        offset.stair_decisions(log.replace("-0.7", "0.1"), "odd_c0", VDD)


class FakeSlicers(offset.Slicers):
    """A Slicers without netlists whose ngspice runs stop with a time step too small above a given limit."""

    def __init__(self, shortest, message="Timestep too small; time = 7.2e-10"):
        self.shared, self.folder, self.shortest, self.message, self.tried = {}, None, shortest, message, []

    def netlist(self, name):
        return None, []

    def saved(self):
        return []

    def deck(self, title, subcircuits, copies, stop, control=(), once=False, saved=None, step=offset.MAX_STEP):
        return [f"* {step}", ".control", ".endc"]


def test_a_run_that_stops_with_a_step_too_small_runs_again_shorter(monkeypatch):
    def fake_run(lines, name, folder):
        step = float(lines[0][2:])
        slicers.tried.append(step)
        if step > slicers.shortest:
            raise OffsetError(f"ngspice failed: ['{slicers.message}']")
        return "log"
    monkeypatch.setattr(offset, "run_deck", fake_run)
    monkeypatch.setattr(offset, "guess_lines", lambda found, source: [])
    slicers = FakeSlicers(offset.SHORTER_STEPS[0])
    assert slicers.run("run", "title", 1e-9, []) == ("log", offset.SHORTER_STEPS[0])
    assert slicers.tried == [offset.MAX_STEP, offset.SHORTER_STEPS[0]]
    slicers = FakeSlicers(offset.MAX_STEP)
    assert slicers.run("run", "title", 1e-9, []) == ("log", offset.MAX_STEP)
    slicers = FakeSlicers(1e-12)
    with pytest.raises(OffsetError):
        slicers.run("run", "title", 1e-9, [])
    assert slicers.tried == [offset.MAX_STEP, *offset.SHORTER_STEPS]
    slicers = FakeSlicers(1e-12, message="Error: no such vector")
    with pytest.raises(OffsetError):
        slicers.run("run", "title", 1e-9, [])
    assert slicers.tried == [offset.MAX_STEP]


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
    settle = {name: 0.001 for name in untrimmed} | {("odd", 1): -0.004}
    memory = {("even", 1): (0.0002, 0.0006), ("odd", 1): (0.0001, 0.0003), ("error", 1): (0.0002, 0.0004),
              ("even", 2): (0.0, 0.0), ("odd", 2): (0.0004, 0.0001), ("error", 2): (0.0003, -0.0001)}
    step = {1: offset.MAX_STEP, 2: offset.SHORTER_STEPS[0]}
    lines = offset.report(front, sensitivity, {"gains": gains, "untrimmed": untrimmed, "search": search,
                                               "trimmed": trimmed, "settle": settle, "memory": memory, "step": step})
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
    assert figures["seeds_at_shorter_step"] == "1"
    assert "# seed 2 ran with steps of at most 4 ps after a time step too small at 5 ps" in lines
    assert float(figures["trim_unsettled_pct"]) == pytest.approx(0.4)
    assert "# least settled: odd slicer, seed 1, -0.40% of a code move made in the period before the first " \
           "counted decision" in lines
    # even 1: 0.4 mV through 1.5; odd 1: 0.2 mV through 2.0 beats odd 2: -0.3 mV through 1.0; error 2: -0.4 mV
    assert float(figures["memory_even_mv"]) == pytest.approx(0.6)
    assert float(figures["memory_odd_mv"]) == pytest.approx(0.4)
    assert float(figures["memory_error_mv"]) == pytest.approx(0.4)
    assert any(line.startswith("# worst memory: error slicer, seed 2, -0.400 mV") for line in lines)
    assert any(line.startswith("# worst memory: odd slicer, seed 1, +0.400 mV") for line in lines)
    # error 2 lies 0.2 mV above its trimmed balance of -1.2 mV; odd 1, 0.6 mV above -0.4 mV through 2.0
    assert float(figures["run_shift_error_mv"]) == pytest.approx(1.3)
    assert "# worst shift after runs: error slicer, seed 2, +1.300 mV from its trimmed balance" in lines
    assert float(figures["run_shift_odd_mv"]) == pytest.approx(1.2)
    assert float(figures["trimmed_reach_mv"]) == pytest.approx(18.75)
    swapped = memory | {("error", 1): (0.0002, 0.0007)}
    lines = offset.report(front, sensitivity, {"gains": gains, "untrimmed": untrimmed, "search": search,
                                               "trimmed": trimmed, "settle": settle, "memory": swapped, "step": step})
    assert any(line.startswith("# worst memory: error slicer, seed 1, +0.750 mV") for line in lines)

    # without the options' runs, their figures are left out and the rest stand
    lines = offset.report(front, None, {"gains": gains, "untrimmed": untrimmed, "search": search, "trimmed": trimmed,
                                        "settle": settle, "step": step})
    plain = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert not [name for name in plain if name.startswith(("memory_", "run_shift_", "frontend_linear_"))]
    assert {name: plain[name] for name in figures if name in plain} == \
        {name: value for name, value in figures.items() if name in plain}
    assert {"untrimmed_mv", "trimmed_mv", "trim_check_failures", "frontend_offset_worst_mv"} <= set(plain)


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


def test_staircase_report_refers_bands_to_the_slicer_input():
    gains = {("even", 1): 1.5, ("odd", 1): 2.0, ("even", 2): 1.0, ("odd", 2): 1.0}
    bands = {("even", 1): (0.0, 0.001), ("odd", 1): (0.001, 0.003), ("error", 1): (0.002, None),
             ("even", 2): (None, None), ("odd", 2): (0.0, 0.002), ("error", 2): (0.001, 0.004)}
    lines = offset.staircase_report(bands, gains)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["staircase_odd_mv"]) == pytest.approx(2.0)
    assert float(figures["staircase_error_mv"]) == pytest.approx(3.0)
    assert float(figures["staircase_even_mv"]) == 0.0
    assert figures["staircase_unresolved"] == "1"
    assert "# staircase: error slicer, seed 1, hysteresis from 3.00 mV to open at the slicer input" in lines
