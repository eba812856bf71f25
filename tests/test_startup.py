# ------------------------------------------------------------------------------
# test_startup.py: tests of the start-up figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rfmeas import MeasError, wrdata
from rfmeas.startup import figures, last_rise, t_cross


def deck_figures(deck_run, deck, vdd):
    """Start-up figures of a test deck's startup.dat at supply vdd."""
    d = wrdata.read(deck_run(deck) / "startup.dat")
    return figures(d["time"], d["iref"], d["isupply"], vdd)


def test_dead_reference_fails_by_definition(deck_run):
    d = wrdata.read(deck_run("startup_dead.sp") / "startup.dat")
    # the trap: leakage that follows the ramp holds 90% of its own final from 9 us,
    # before the crossing at 10 us, so a plain settling rule would print 0
    assert last_rise(d["time"], d["iref"], 0.9 * 2e-6) < 10e-6
    fig = figures(d["time"], d["iref"], d["isupply"], 1.62)
    assert fig["iref_ua"] == pytest.approx(2.0, rel=1e-6)
    assert fig["settle_us"] == pytest.approx(20 - 10, abs=1e-9)
    fig = figures(d["time"], d["iref"], d["isupply"], 1.98)
    assert fig["settle_us"] == pytest.approx(20 - 10 * 1.62 / 1.98, abs=1e-9)


def test_ramp_that_ends_at_1v62(deck_run):
    fig = deck_figures(deck_run, "startup_settle.sp", 1.62)
    assert fig["t_cross_us"] == pytest.approx(10.0, abs=1e-12)
    assert fig["settle_us"] == pytest.approx(0.3, abs=1e-3)
    assert fig["iref_ua"] == pytest.approx(100.0, rel=1e-6)
    assert fig["power_mw"] == pytest.approx(1.62 * 1.62, rel=1e-6)


def test_last_rise_counts_after_an_overshoot(deck_run):
    fig = deck_figures(deck_run, "startup_ring.sp", 1.98)
    assert fig["t_cross_us"] == pytest.approx(10 * 1.62 / 1.98, abs=1e-9)
    assert fig["settle_us"] == pytest.approx(9.2 - 10 * 1.62 / 1.98, abs=1e-3)
    assert fig["power_mw"] == pytest.approx(1.98 * 1.98, rel=1e-6)


def synthetic(rise_us, end_level=100e-6):
    """A reference stepping to 100 uA at rise_us, on 10 ns steps to 20 us; 1 mA supply."""
    t = np.linspace(0, 20e-6, 2001)
    i = np.where(t >= rise_us * 1e-6, 100e-6, 0.0)
    i[t > 19.99e-6] = end_level
    return t, i, -1e-3 * np.ones_like(t)


def test_settled_before_the_crossing_gives_zero():
    t, i, isup = synthetic(6.0)
    fig = figures(t, i, isup, 1.98)
    assert fig["settle_us"] == 0.0
    assert fig["power_mw"] == pytest.approx(1.98)


def test_never_below_the_level():
    t = np.linspace(0, 20e-6, 101)
    assert last_rise(t, np.full_like(t, 1e-4), 0.9e-4) == 0.0


def test_ending_below_the_level_is_not_settled():
    """A reference that drops under 90% at the very end never held its value."""
    t, i, isup = synthetic(10.5, end_level=50e-6)
    fig = figures(t, i, isup, 1.62)
    assert fig["iref_ua"] > 90.0
    assert fig["settle_us"] == pytest.approx(10.0)


def test_bad_supply_and_short_trace_raise():
    t, i, isup = synthetic(11.0)
    with pytest.raises(MeasError, match="never reaches"):
        t_cross(1.5)
    with pytest.raises(MeasError, match="before"):
        figures(t[:1500], i[:1500], isup[:1500], 1.8)
