# ----------------------------------------------------------------------------
# test_datasheet_plots.py    measurements of the datasheet plot scripts
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy import special

from benches import loss_sweep, margin_scan, training_trace
from channel import ladder
from benches import spice
from model.bitmodel import Blocks, Receiver, stat_eye
from model.bitmodel.stateye import Eye, point, with_noise
from model.bitmodel.synthetic import ideal_blocks

LEVEL = 0.1
BIN   = 1e-4


@pytest.fixture(scope="module")
def ideal():
    return Receiver(Blocks.from_dict(ideal_blocks(level=LEVEL)))


# ----------------------------------------------------------------------------
# Margin against phase
# ----------------------------------------------------------------------------

def lopsided(peak_at, left_slope, right_slope):
    phases = np.round(np.arange(-1.0, 1.0001, 0.01), 10)
    margins = np.where(phases < peak_at, 100 - left_slope * (peak_at - phases), 100 - right_slope * (phases - peak_at))
    return phases, margins


def test_width_above_reads_both_unequal_edges():
    width, low, high = margin_scan.width_above(*lopsided(0.1, 400, 200), 20)
    assert low == pytest.approx(-0.1, abs=1e-9)
    assert high == pytest.approx(0.5, abs=1e-9)
    assert width == pytest.approx(0.6, abs=1e-9)


def test_width_above_follows_a_mirrored_eye():
    width, low, high = margin_scan.width_above(*lopsided(-0.1, 200, 400), 20)
    assert (low, high) == (pytest.approx(-0.5, abs=1e-9), pytest.approx(0.1, abs=1e-9))
    assert width == pytest.approx(0.6, abs=1e-9)


def test_width_above_narrows_with_the_level():
    phases, margins = lopsided(0.0, 200, 200)
    assert margin_scan.width_above(phases, margins, 20)[0] == pytest.approx(0.8, abs=1e-9)
    assert margin_scan.width_above(phases, margins, 60)[0] == pytest.approx(0.4, abs=1e-9)


def test_width_above_is_zero_where_the_centre_is_under_the_level():
    phases, margins = lopsided(0.3, 200, 200)
    assert margin_scan.width_above(phases, margins - 90, 15) == (0.0, None, None)


@pytest.mark.parametrize("case", ["open", "nan", "length", "falling", "no_zero", "level"])
def test_width_above_refuses_what_it_cannot_read(case):
    phases, margins = lopsided(0.0, 200, 200)
    level = 20.0
    if case == "open":
        margins = np.full(phases.size, 50.0)
    elif case == "nan":
        margins[50] = np.nan
    elif case == "length":
        margins = margins[:-1]
    elif case == "falling":
        phases = phases[::-1]
    elif case == "no_zero":
        phases = phases + 2
    elif case == "level":
        level = float("nan")
    with pytest.raises(margin_scan.ScanError):
        margin_scan.width_above(phases, margins, level)


# ----------------------------------------------------------------------------
# Error rate
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level, expected", [(0.01, special.ndtr(-1)), (-0.01, special.ndtr(1)),
                                             (0.02, special.ndtr(-2))])
def test_tail_below_of_a_gaussian(level, expected):
    first, masses = with_noise(*point(level, BIN), 0.01, BIN)
    assert margin_scan.tail_below(first, masses, BIN) == pytest.approx(expected, rel=2e-3)


def test_tail_below_counts_a_point_at_zero_half():
    assert margin_scan.tail_below(-1, np.array([0.2, 0.6, 0.2]), BIN) == pytest.approx(0.5)
    assert margin_scan.tail_below(3, np.array([1.0]), BIN) == 0.0
    assert margin_scan.tail_below(-5, np.array([1.0]), BIN) == 1.0


@pytest.mark.parametrize("masses", [[], [0.5, np.nan, 0.5], [1.2, -0.2], [0.3, 0.3]])
def test_tail_below_refuses_a_garbled_distribution(masses):
    with pytest.raises(margin_scan.ScanError):
        margin_scan.tail_below(-1, np.array(masses, dtype=float), BIN)


@pytest.mark.parametrize("noise", [0.04, 0.05])
def test_error_rate_at_the_centre_of_a_clean_eye_is_the_noise_tail(ideal, noise):
    eye = Eye(ideal, 50, 0, None)
    expected = special.ndtr(-LEVEL / noise)
    assert margin_scan.bit_error_rate(eye, 0.0, noise, 0.0) == pytest.approx(expected, rel=0.02)
    assert margin_scan.bit_error_rate(eye, 0.0, noise, 300e-15) == pytest.approx(expected, rel=0.02)


def test_scan_agrees_with_the_statistical_eye(ideal):
    codes = {"ctle": 50, "tap": 0}
    found = margin_scan.scan(ideal, codes)
    reference = stat_eye(ideal, 50, 0)
    centre = int(np.argmin(np.abs(found["phases"])))
    assert 1e3 * found["margins"][centre] == pytest.approx(reference["margin_mv"], abs=0.05)
    assert 1e3 * found["margins"][centre] == pytest.approx(2e3 * (LEVEL - 7.03 * 1.5e-3), abs=0.1)
    width = margin_scan.width_above(found["phases"], found["margins"], 0.0)[0]
    assert width / ideal.unit == pytest.approx(reference["margin_ui"], abs=0.005)
    assert found["rates"][centre] < 1e-12 < found["rates"][0]


# ----------------------------------------------------------------------------
# Training steps
# ----------------------------------------------------------------------------

CYCLES = {"trim": 483, "ctle": 14267, "final": 2000, "frontend": 2500}


def test_step_spans_count_back_from_the_end():
    spans = training_trace.step_spans(CYCLES, 19255)
    assert spans == {"trim": (6, 488), "ctle": (489, 14755), "final": (14756, 16755), "frontend": (16756, 19255)}


def test_step_spans_keep_the_sequencer_order_for_any_counts():
    spans = training_trace.step_spans({"trim": 100, "ctle": 10, "final": 1000, "frontend": 1}, 1200)
    assert [spans[name][0] for name in training_trace.STEPS] == [90, 190, 200, 1200]


@pytest.mark.parametrize("case", ["missing", "zero", "short_end", "text"])
def test_step_spans_refuse_bad_counts(case):
    cycles = dict(CYCLES)
    end = 19255
    if case == "missing":
        del cycles["final"]
    elif case == "zero":
        cycles["trim"] = 0
    elif case == "short_end":
        end = 19000
    elif case == "text":
        cycles["ctle"] = "14267"
    with pytest.raises(training_trace.TraceError):
        training_trace.step_spans(cycles, end)


def test_trace_columns_hold_the_last_codes_to_the_end():
    rows = [[1, 0, 0, 32, 32, 32, 32], [5, 48, 0, 32, 16, 16, 48]]
    columns = training_trace.trace_columns(rows, 40)
    assert columns["cycle"] == [1, 5, 40]
    assert columns["ctle"] == [0, 48, 48]
    assert columns["ofs_err"] == [32, 48, 48]


@pytest.mark.parametrize("rows", [[], [[1, 0, 0, 32]], [[1, 0, 0, 64, 32, 32, 32]], [[5, 0, 0, 32, 32, 32, 32],
                                                                                      [3, 0, 0, 32, 32, 32, 32]]])
def test_trace_columns_refuse_a_garbled_trace(rows):
    with pytest.raises(training_trace.TraceError):
        training_trace.trace_columns(rows, 40)


# ----------------------------------------------------------------------------
# Channel loss
# ----------------------------------------------------------------------------

def stored(values, frequency):
    return {"freq_hz": frequency.tolist(), "re": np.real(values).tolist(), "im": np.imag(values).tolist()}


def test_response_loss_reads_against_the_flat_band():
    frequency = np.arange(10e6, 20e9, 100e6)
    values = 0.5 * 10 ** (-1.5 * frequency / 1e9 / 20) * np.exp(-2j * np.pi * frequency * 1e-9)
    assert loss_sweep.response_loss_db(stored(values, frequency)) == pytest.approx(1.5 * (6 - 0.01), abs=1e-6)
    assert loss_sweep.response_loss_db(stored(2 * values, frequency)) == pytest.approx(1.5 * (6 - 0.01), abs=1e-6)


def test_response_loss_sees_a_halved_top_and_a_rise():
    frequency = np.arange(10e6, 20e9, 100e6)
    halved = np.where(frequency > 3e9, 0.25, 0.5)
    rising = np.where(frequency > 3e9, 1.0, 0.5)
    assert loss_sweep.response_loss_db(stored(halved, frequency)) == pytest.approx(6.0206, abs=1e-3)
    assert loss_sweep.response_loss_db(stored(rising, frequency)) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("case", ["missing", "nan", "text", "length", "outside"])
def test_response_loss_refuses_a_garbled_response(case):
    frequency = np.arange(10e6, 20e9, 100e6)
    curve = stored(np.full(frequency.size, 0.5 + 0j), frequency)
    at = 6e9
    if case == "missing":
        del curve["im"]
    elif case == "nan":
        curve["re"][40] = float("nan")
    elif case == "text":
        curve["re"][40] = "half"
    elif case == "length":
        curve["im"] = curve["im"][:-1]
    elif case == "outside":
        at = 30e9
    with pytest.raises(loss_sweep.SweepError):
        loss_sweep.response_loss_db(curve, at)


def test_swept_ladder_at_16_db_is_the_long_route(tmp_path):
    path, name = loss_sweep.swept_deck(16, tmp_path)
    body = path.read_text().split(f".subckt {name}", 1)[1].replace(name, "channel_long")
    reference = (spice.ROOT / "spice" / "channel_long.sp").read_text().split(".subckt channel_long", 1)[1]
    assert body == reference
    assert name not in ladder.ROUTES


@pytest.mark.parametrize("loss", [2.0, 8.0, 20.0])
def test_swept_ladder_meets_its_loss_in_ngspice(tmp_path, loss):
    path, name = loss_sweep.swept_deck(loss, tmp_path)
    assert loss_sweep.deck_loss(path, name, tmp_path) == pytest.approx(loss, abs=0.05)


def test_swept_routes_keep_the_long_route_length_and_scale_its_loss_tangent():
    route = loss_sweep.swept_route(8)
    long_route = ladder.ROUTES["long"]
    assert (route.delay, route.sections, route.section) == (long_route.delay, long_route.sections,
                                                            long_route.section)
    assert route.tan_delta == pytest.approx(long_route.tan_delta / 2)
    for loss in (0, -3, 41, float("nan")):
        with pytest.raises(loss_sweep.SweepError):
            loss_sweep.swept_route(loss)


def test_channel_response_refuses_a_deck_without_its_channel(monkeypatch, tmp_path):
    monkeypatch.setattr(loss_sweep.characterise, "frontend_deck", lambda *args: (["* nokit", ".end"], []))
    with pytest.raises(loss_sweep.SweepError):
        loss_sweep.channel_response("long", tmp_path / "nokit.sp", "nokit", tmp_path, tmp_path / "h", tmp_path / "c",
                                    0.7)
