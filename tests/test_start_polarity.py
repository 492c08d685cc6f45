# ----------------------------------------------------------------------------
# test_start_polarity.py    runs starting on a one and on a zero
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import start_polarity as polarity


def run(errors, mean):
    return {"errors": errors, "pad_offset_mv": mean}


def test_window_is_kept_or_inverted_to_start_on_the_asked_bit():
    bits = np.array([1, 0, 0, 1, 1])
    assert list(polarity.polarity_bits(bits, 1)) == [1, 0, 0, 1, 1]
    assert list(polarity.polarity_bits(bits, 0)) == [0, 1, 1, 0, 0]
    assert list(polarity.polarity_bits(1 - bits, 1)) == [1, 0, 0, 1, 1]


@pytest.mark.parametrize("bits, first", [([], 1), ([0, 2, 1], 0), ([1, 0], 2), ([1, 0], True)])
def test_bad_window_or_start_is_refused(bits, first):
    with pytest.raises(polarity.PolarityError):
        polarity.polarity_bits(np.array(bits), first)


def test_equal_errors_and_centred_pads_pass():
    assert polarity.compare({0: run(0, 0.4), 1: run(0, -0.6)}) == []


@pytest.mark.parametrize("one, zero", [(0, 3), (3, 0)])
def test_unequal_error_counts_fail_in_either_order(one, zero):
    faults = polarity.compare({1: run(one, 0.0), 0: run(zero, 0.0)})
    assert len(faults) == 1 and f"{one} errors starting on a one" in faults[0]


@pytest.mark.parametrize("mean", [5.5, -5.5])
def test_charged_coupling_capacitor_fails_at_either_sign(mean):
    assert len(polarity.compare({1: run(0, mean), 0: run(0, 0.0)})) == 1
    assert len(polarity.compare({1: run(0, 0.0), 0: run(0, mean)})) == 1
    assert polarity.compare({1: run(0, 4.9), 0: run(0, -4.9)}) == []


def test_a_missing_run_is_refused():
    with pytest.raises(polarity.PolarityError):
        polarity.compare({1: run(0, 0.0)})
