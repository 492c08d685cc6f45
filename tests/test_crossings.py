# ----------------------------------------------------------------------------
# test_crossings.py    crossed-corner headers, figures and tables
# ----------------------------------------------------------------------------

import pytest

from benches import crossings, spice
from benches.crossings import CROSSINGS, Crossing, CrossingError

def sweep(**changes):
    run = {"gain": 1.8, "output_cm_mv": 515.0, "output_cm_margin_mv": 15.0, "compression_db": 0.5, "hysteresis_mv": 0.1, "vds_swing_mv": 200.0,
           "loop_gain": 0.1, "bandwidth_ghz": 12.0}
    return run | changes


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_of_a_crossing_carries_its_own_values():
    text = crossings.header(CROSSINGS["ss_review"])
    assert "7nm_SS.pm" in text
    assert ".temp 105\n" in text
    assert ".param vdd=0.665\n" in text
    assert ".param rscale=0.8\n" in text
    assert ".param cscale=1.1\n" in text
    assert ".param cwire=1.5e-16\n" in text


def test_header_of_a_locked_corner_matches_spice_header():
    ss = spice.corners()["ss"]
    same = Crossing("ss", "ss", ss["temp"], ss["vdd"], ss["params"]["rscale"], ss["params"]["cscale"])
    assert crossings.header(same) == spice.header("ss")


def test_crossings_are_the_five_named_and_cold_is_cold():
    assert set(CROSSINGS) == {"ss_cold", "ff_hot_low", "ss_passives_low", "ss_review", "ff_passives_high"}
    assert CROSSINGS["ss_cold"].temp == 0 and CROSSINGS["ss_cold"].rscale == 1.2
    assert CROSSINGS["ff_hot_low"].temp == 105 and CROSSINGS["ff_hot_low"].vdd == 0.665
    assert CROSSINGS["ss_review"].rscale == 0.8 and CROSSINGS["ss_review"].cscale == 1.1


def test_header_refuses_an_unknown_process():
    with pytest.raises(CrossingError):
        crossings.header(Crossing("nokit", "nokit", 25, 0.7, 1.0, 1.0))


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_figures_reads_numbers_and_skips_other_lines():
    text = ("Circuit: rx_input\nreturn_loss_db = 9.5\nnote = text\nspare = nan\npeaking_low_db = -0.5e-1\n"
            "return_loss_db = 12.25\n")
    found = crossings.figures(text, ("return_loss_db", "peaking_low_db"))
    assert found["return_loss_db"] == pytest.approx(12.25)
    assert found["peaking_low_db"] == pytest.approx(-0.05)
    assert "note" not in found and "spare" not in found


def test_figures_refuse_a_missing_a_garbled_and_a_nan_figure():
    with pytest.raises(CrossingError):
        crossings.figures("peaking_low_db = 0.4\n", ("peaking_high_db",))
    with pytest.raises(CrossingError):
        crossings.figures("return_loss_db = 12.x\n", ("return_loss_db",))
    with pytest.raises(CrossingError):
        crossings.figures("return_loss_db = nan\n", ("return_loss_db",))


# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------

def test_worst_picks_either_end_in_both_orders():
    assert crossings.worst([3.0, 1.0]) == 1.0
    assert crossings.worst([1.0, 3.0]) == 1.0
    assert crossings.worst([3.0, 1.0], lowest=False) == 3.0
    assert crossings.worst([1.0, 3.0], lowest=False) == 3.0


def test_worst_refuses_nothing_and_a_missing_value():
    with pytest.raises(CrossingError):
        crossings.worst([])
    with pytest.raises(CrossingError):
        crossings.worst([1.0, None])


def test_xcc_worst_takes_each_figure_from_its_worse_run_in_both_orders():
    first = sweep(gain=1.5, loop_gain=0.3, vds_swing_mv=150.0, output_cm_mv=505.0, output_cm_margin_mv=5.0)
    second = sweep(gain=1.9, loop_gain=0.1, vds_swing_mv=210.0, output_cm_mv=525.0, output_cm_margin_mv=8.0,
                   misses=["output CM"])
    for order in ((first, second), (second, first)):
        found = crossings.xcc_worst(dict(zip(("cm0.34", "cm0.38"), order)))
        assert found["gain"] == 1.5
        assert found["loop_gain"] == 0.3
        assert found["vds_swing_mv"] == 150.0
        assert found["output_cm_mv"] == (505.0, 525.0)
        assert found["output_cm_margin_mv"] == 5.0
        assert found["misses"] == ["output CM"]


def test_xcc_rows_list_every_missed_limit_and_misses_counts_them():
    result = {"crossing": "ss_cold", "xcc": {"cm0.34": sweep(misses=["compression", "output CM"]),
                                             "cm0.38": sweep()}}
    row = crossings.xcc_rows([result])[0]
    assert row[-1] == "compression * and output CM *"
    # two xcc misses, and the ctle, start-up and block cells that were never run
    assert crossings.misses([result | {"rx_input": {"return_loss_db": 12.0}}], []) == 2 + 4 + 7
    assert crossings.xcc_rows([{"crossing": "ss_cold"}])[0][1:] == ["failed"] * 8


def test_xcc_worst_passes_a_failed_run_on_and_refuses_no_run():
    assert "failed" in crossings.xcc_worst({"cm0.34": sweep(), "cm0.38": {"failed": "ngspice stopped"}})
    with pytest.raises(CrossingError):
        crossings.xcc_worst({})


def test_summary_number_reads_by_position_and_refuses_garble():
    summary = {"tap_mv": "0:0.07 8:18.68 16:37.03", "gain_stage_db": "10M:3.56 6G:3.22"}
    assert crossings.summary_number(summary, "tap_mv", 2) == pytest.approx(37.03)
    assert crossings.summary_number(summary, "gain_stage_db") == pytest.approx(3.56)
    with pytest.raises(CrossingError):
        crossings.summary_number(summary, "summer_db")
    with pytest.raises(CrossingError):
        crossings.summary_number(summary, "tap_mv", 5)
    with pytest.raises(CrossingError):
        crossings.summary_number({"tap_mv": "0:x"}, "tap_mv")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_rst_table_aligns_columns_and_refuses_a_short_row():
    text = crossings.rst_table(("Crossing", "Eye (mV)"), [["ss_cold", "45.1"], ["ss_review", "9.0 *"]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "=========  ========"
    assert lines[3] == "ss_cold    45.1"
    assert lines[4] == "ss_review  9.0 *"
    with pytest.raises(CrossingError):
        crossings.rst_table(("Crossing", "Eye (mV)"), [["ss_cold"]])


def test_mark_stars_a_miss_only():
    assert crossings.mark(12.254, True) == "12.25"
    assert crossings.mark(7.9, False) == "7.90 *"


def test_lane_rows_star_errors_short_runs_and_a_small_eye():
    good = {"crossing": "ss_cold", "channel": "long", "errors": 0, "bits": 520, "summer_eye_mv": 61.2,
            "code_ctle": 55, "code_tap": 0, "code_thr": 51, "energy_pj": 0.301, "cpu_s": 950.0,
            "height_error_pct": 19.9, "width_error_pct": 2.0}
    bad = good | {"crossing": "ss_review", "errors": 3, "bits": 400, "summer_eye_mv": 20.9, "height_error_pct": 20.1}
    rows = crossings.lane_rows([good, bad, {"crossing": "ff_hot_low", "channel": "long", "failed": "ngspice"}])
    assert rows[0] == ["ss_cold", "long", "0", "520", "61.2", "19.9", "2.0", "55, 0, 51", "0.301", "950"]
    assert rows[1][2:7] == ["3 *", "400 *", "20.9 *", "20.1 *", "2.0"]
    assert rows[2][2:] == ["failed"] * 8
    assert crossings.misses([], [good]) == 0
    assert crossings.misses([], [good, bad]) == 4


def test_decks_rows_read_each_row_the_right_way():
    result = {"crossing": "ss_review", "rx_input": {"return_loss_db": 7.5},
              "ctle": {"peaking_low_db": 2.5, "peaking_high_db": 11.0},
              "startup": {"vcm_settle_us": 4250.0, "vcm_end_error_mv": 12.0, "vcm_final_v": 0.45}}
    assert crossings.decks_rows([result])[0] == ["ss_review", "7.50 *", "2.50 *", "11.00 *", "4.25 *", "0.450"]
    result = result | {"rx_input": {"return_loss_db": 12.0}, "ctle": {"peaking_low_db": 0.5, "peaking_high_db": 15.0},
                       "startup": {"vcm_settle_us": 4250.0, "vcm_end_error_mv": 2.0, "vcm_final_v": 0.45}}
    assert crossings.decks_rows([result])[0] == ["ss_review", "12.00", "0.50", "15.00", "4.25", "0.450"]
    assert crossings.decks_rows([{"crossing": "ss_cold"}])[0][1:] == ["failed"] * 5


def test_load_refuses_an_empty_folder(tmp_path):
    with pytest.raises(CrossingError):
        crossings.load(tmp_path)
