# ------------------------------------------------------------------------------
# test_band.py: tests of band picks
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rfmeas import MeasError
from rfmeas.band import BAND_HI, BAND_LO, db20, value_at, worst

FREQ = np.array([3.1e9, 3.5e9, 4.0e9, 4.8e9, 5.5e9])
VALUES = np.array([-12.0, -9.0, -15.0, -11.0, 3.0])   # the 5.5 GHz point lies outside


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_pick_is_independent_of_order(order):
    f, v = (FREQ, VALUES) if order == "rising" else (FREQ[::-1], VALUES[::-1])
    assert worst(f, v, BAND_LO, BAND_HI, "max") == (-9.0, 3.5e9)
    assert worst(f, v, BAND_LO, BAND_HI, "min") == (-15.0, 4.0e9)


def test_pick_on_a_shuffled_grid():
    order = np.random.default_rng(7).permutation(FREQ.size)
    assert worst(FREQ[order], VALUES[order], BAND_LO, BAND_HI, "max") == (-9.0, 3.5e9)


def test_edges_inclusive_within_one_hertz():
    f = np.array([3.1e9 - 0.5, 3.1e9 - 2.0, 4.0e9, 4.8e9 + 0.5, 4.8e9 + 2.0])
    v = np.array([5.0, 9.0, 1.0, 6.0, 9.0])
    assert worst(f, v, BAND_LO, BAND_HI, "max") == (6.0, 4.8e9 + 0.5)
    assert worst(f, v, BAND_LO, BAND_HI, "min") == (1.0, 4.0e9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_tie_goes_to_the_lowest_frequency(order):
    f = np.array([3.1e9, 3.6e9, 4.2e9, 4.8e9])[order]
    v = np.array([1.0, 7.0, 7.0, 2.0])[order]
    assert worst(f, v, BAND_LO, BAND_HI, "max") == (7.0, 3.6e9)


def test_a_grid_short_of_the_band_raises():
    with pytest.raises(MeasError, match="does not cover"):
        worst(FREQ[:3], VALUES[:3], BAND_LO, BAND_HI, "max")


def test_nan_in_band_raises():
    v = VALUES.copy()
    v[1] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        worst(FREQ, v, BAND_LO, BAND_HI, "min")


def test_value_at_needs_the_grid_point():
    assert value_at(FREQ, VALUES, 4.0e9) == -15.0
    assert value_at(FREQ, VALUES, 4.0e9 + 0.9) == -15.0
    with pytest.raises(MeasError, match="no point at 4.1e"):
        value_at(FREQ, VALUES, 4.1e9)


def test_db20_has_a_floor():
    assert db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert db20(0.0) == -200.0
    assert db20(0.0, floor_db=-120) == -120.0
