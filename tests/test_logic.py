# ----------------------------------------------------------------------------
# test_logic.py    logic bench parts on inputs of known answer
# ----------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402
import simulate  # noqa: E402
import train  # noqa: E402
import word_driver  # noqa: E402
from benches import measure  # noqa: E402

def needs_icarus(test):
    """The logic tests need Icarus; where it is missing they fail rather than skip."""
    def checked(*args, **kwargs):
        assert shutil.which("iverilog") is not None, "Icarus Verilog is not on the PATH"
        return test(*args, **kwargs)
    checked.__name__ = test.__name__
    checked.__wrapped__ = test
    return checked


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

@needs_icarus
def test_reset_test_finds_no_unknown_output(tmp_path):
    unknown, checks = logic_bench.reset_test(tmp_path)
    assert unknown == 0
    assert checks > 500


@needs_icarus
def test_reset_test_counts_an_unreset_code(tmp_path):
    # Deliberate test bug, in a copy: the even offset code resets to x, so its
    # six bits stay unknown from reset release until a start, both at the
    # ofs_even output and in the read data of the CODES_OFFSET register.
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    training = copy / "rx_training.sv"
    text = training.read_text()
    assert text.count("ofs_even     <= MID_CODE;") == 1
    training.write_text(text.replace("ofs_even     <= MID_CODE;", "ofs_even     <= 'x;"))
    unknown, _ = logic_bench.reset_test(tmp_path / "run", sorted(copy.glob("*.sv")))
    assert unknown == 12


def test_reset_test_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate.shutil, "which", lambda tool: None)
    with pytest.raises(simulate.SimulationError):
        logic_bench.reset_test(tmp_path)


@needs_icarus
def test_reset_test_fails_on_garbled_source(tmp_path):
    broken = tmp_path / "rx_logic.sv"
    broken.write_text("module rx_logic (input logic clk\n")
    with pytest.raises(simulate.SimulationError):
        logic_bench.reset_test(tmp_path / "run", [broken])


# ----------------------------------------------------------------------------
# Driver helpers
# ----------------------------------------------------------------------------

def test_prbs15_matches_the_lane_pattern():
    assert np.array_equal(np.array(word_driver.prbs15(40000)), measure.prbs15(40000))


def test_probe_fields_decode_from_their_bits():
    raw = 53 | 3 << 6 | 61 << 12 | 35 << 18 | 25 << 24 | 34 << 30 | 1 << 38 | 1 << 40 | 2 << 43 | 47 << 46 | 4 << 64
    state = word_driver.decode(raw)
    assert (state["ctle"], state["tap"], state["thr"]) == (53, 3, 61)
    assert (state["ofs_even"], state["ofs_odd"], state["ofs_err"]) == (35, 25, 34)
    assert state["done"] == 1 and state["busy"] == 0
    assert state["ctle_fail"] == 1 and state["offset_fail"] == 0
    assert (state["step"], state["best_score"], state["state"]) == (2, 47, 4)


class LinearDacs:
    """Trim balance 2 mV * (31.5 - c); the error slicer 5 mV above it at code 32."""

    def trim_balance(self, code):
        return 2e-3 * (31.5 - code)

    def error_balance(self, threshold, trim):
        return 5e-3 + self.trim_balance(trim) - self.trim_balance(32)


def test_trim_targets_follow_the_offset_sign():
    assert word_driver.trim_targets(LinearDacs(), {}) == {"ofs_even": 31, "ofs_odd": 31, "ofs_err": 34}
    raised = word_driver.trim_targets(LinearDacs(), {"even": 8e-3, "odd": -8e-3})
    assert (raised["ofs_even"], raised["ofs_odd"]) == (35, 27)
    swapped = word_driver.trim_targets(LinearDacs(), {"even": -8e-3, "odd": 8e-3})
    assert (swapped["ofs_even"], swapped["ofs_odd"]) == (27, 35)


def test_trim_target_beyond_range_sits_at_an_end():
    assert word_driver.trim_targets(LinearDacs(), {"even": 0.1})["ofs_even"] == 63
    assert word_driver.trim_targets(LinearDacs(), {"even": -0.1})["ofs_even"] == 0


def test_residual_offsets_follow_the_front_end_and_the_trim():
    # Trim codes 31 put both balance points at +1 mV, so a +8 mV front end
    # leaves 7 mV, and four codes lower (+9 mV) leave -1 mV
    codes = {"ofs_even": 31, "ofs_odd": 27}
    residual = word_driver.residual_offsets(LinearDacs(), codes, {"frontend": 8e-3, "odd": -8e-3})
    assert residual["even"] == pytest.approx(7.0)
    assert residual["odd"] == pytest.approx(7.0)
    corrected = word_driver.residual_offsets(LinearDacs(), {"ofs_even": 27, "ofs_odd": 31}, {"frontend": 8e-3})
    assert corrected["even"] == pytest.approx(-1.0)
    assert corrected["odd"] == pytest.approx(7.0)


def test_residual_offsets_swap_with_the_front_end_sign():
    codes = {"ofs_even": 36, "ofs_odd": 36}
    raised = word_driver.residual_offsets(LinearDacs(), codes, {"frontend": 12e-3})
    lowered = word_driver.residual_offsets(LinearDacs(), codes, {"frontend": -12e-3})
    assert raised["even"] == pytest.approx(21.0)
    assert lowered["even"] == pytest.approx(-3.0)


def test_residual_offsets_refuse_missing_codes():
    with pytest.raises(ValueError):
        word_driver.residual_offsets(LinearDacs(), {"ofs_even": 31}, {})
    with pytest.raises(ValueError):
        word_driver.residual_offsets(LinearDacs(), {"ofs_even": 31, "ofs_odd": "31"}, {})
    with pytest.raises(ValueError):
        word_driver.residual_offsets(LinearDacs(), None, {})


# ----------------------------------------------------------------------------
# Training runner inputs
# ----------------------------------------------------------------------------

def test_train_refuses_missing_figures(tmp_path):
    with pytest.raises(FileNotFoundError):
        train.train(tmp_path / "none.json", "long", tmp_path)


def test_train_refuses_garbled_figures_and_mode(tmp_path):
    garbled = tmp_path / "figures.json"
    garbled.write_text("{ not json")
    with pytest.raises(json.JSONDecodeError):
        train.train(garbled, "long", tmp_path)
    garbled.write_text("{}")
    with pytest.raises(ValueError):
        train.train(garbled, "medium", tmp_path)


@needs_icarus
def test_train_stops_on_figures_the_model_refuses(tmp_path):
    empty = tmp_path / "figures.json"
    empty.write_text("{}")
    with pytest.raises(train.TrainingError):
        train.train(empty, "long", tmp_path / "run")
