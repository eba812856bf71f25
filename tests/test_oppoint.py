# ------------------------------------------------------------------------------
# test_oppoint.py: tests of the operating-point windows
# ------------------------------------------------------------------------------

import pytest

from rfmeas import MeasError
from rfmeas.oppoint import I1_MA, I3_MA, IREF_UA, check


def test_unbiased_chain_is_refused_naming_all_three():
    with pytest.raises(MeasError) as err:
        check(0.01, 0.0, 0.0)
    text = str(err.value)
    assert "unbiased" in text
    for name in ("iref_ua = 0.01", "i1_ma = 0", "i3_ma = 0"):
        assert name in text


def test_windows_are_inclusive_and_name_only_the_miss():
    check(IREF_UA[0], I1_MA[1], I3_MA[0])
    check(100.0, 6.5, 23.5)
    with pytest.raises(MeasError) as err:
        check(100.0, 6.5, 150.0)
    assert "i3_ma" in str(err.value) and "iref_ua" not in str(err.value)


def test_a_halved_copy_still_gives_figures():
    # I3 halved at ss_cold is for the i3_ratio row to judge
    check(37.0, 3.6, 7.0)


def test_nan_is_outside_every_window():
    with pytest.raises(MeasError, match="iref_ua"):
        check(float("nan"), 6.5, 23.5)
