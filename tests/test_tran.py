# ------------------------------------------------------------------------------
# test_tran.py: tests of the transient figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from rfmeas import MeasError, wrdata
from rfmeas.tran import (envelope, fundamental, half_peak_to_peak, period_means, ring_ratio_db,
                         window_mean)

F0 = 4e9
A = 0.37


def uneven_time(t_end=3e-9, seed=1234):
    """Uneven time points, 0.5-1.5 ps apart (about 250 a period at 4 GHz), fixed seed."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(t_end / 0.5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 12, endpoint=False))
def test_cosine_amplitude_and_phase_on_uneven_points(phase):
    t = uneven_time()
    x = fundamental(t, A * np.cos(2 * np.pi * F0 * t + phase), F0, 0.1e-9, 2.6e-9)
    assert abs(x) == pytest.approx(A, rel=1e-3)
    assert np.angle(x * np.exp(-1j * phase)) == pytest.approx(0.0, abs=1e-3)


def test_partial_period_is_trimmed_and_dc_and_harmonics_rejected():
    t = uneven_time()
    v = 0.5 + A * np.cos(2 * np.pi * F0 * t + 1.0) + 0.2 * np.cos(4 * np.pi * F0 * t)
    x = fundamental(t, v, F0, 0.1e-9, 2.77e-9)  # 10.68 periods: 10 are used
    assert abs(x) == pytest.approx(A, rel=1e-3)


def test_sparse_uneven_points_still_within_a_tenth_of_a_percent():
    """About 120 points a period, the coarsest an RF transient step gives."""
    t = uneven_time(seed=99)[::2]
    x = fundamental(t, A * np.sin(2 * np.pi * F0 * t), F0, 0.0, 2.5e-9)
    assert abs(x) == pytest.approx(A, rel=1e-3)


def test_fewer_than_two_periods_raise():
    t = uneven_time()
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasError, match="at least 2"):
        fundamental(t, v, F0, 0.1e-9, 0.1e-9 + 1.9 / F0)
    assert abs(fundamental(t, v, F0, 0.1e-9, 0.1e-9 + 2.0 / F0)) == pytest.approx(1, rel=1e-3)


def test_window_outside_the_trace_raises():
    t = uneven_time()
    with pytest.raises(MeasError, match="outside the trace"):
        fundamental(t, np.cos(2 * np.pi * F0 * t), F0, 2e-9, 4e-9)


def test_burst_source_from_ngspice(deck_run):
    """The main bench's -20 dBm burst: 63.2456 mV peak on ngspice's own time points."""
    d = wrdata.read(deck_run("main_burst.sp") / "main.dat")
    assert np.ptp(np.diff(d["time"][d["time"] > 3.002e-6])) > 1e-13  # uneven steps
    x = fundamental(d["time"], d["vsrc"], F0, 3.002e-6, 3.0045e-6)
    assert abs(x) == pytest.approx(np.sqrt(8 * 50 * 10e-6), rel=1e-3)


def test_envelope_follows_each_period():
    """A tone stepped from 1 to 0.25 at a period's edge, on uneven points."""
    t = uneven_time(t_end=5e-9)
    amp = np.where(t < 2e-9, 1.0, 0.25)
    v = 0.3 + amp * A * np.cos(2 * np.pi * F0 * t + 0.4)
    env = envelope(t, v, F0, 0.5e-9, 12)
    assert env[:6] == pytest.approx(A, rel=2e-3)
    assert env[7:] == pytest.approx(0.25 * A, rel=2e-3)  # the step's own period mixes both


def test_envelope_window_outside_the_trace_raises():
    t = uneven_time()
    with pytest.raises(MeasError, match="outside the trace"):
        envelope(t, np.cos(2 * np.pi * F0 * t), F0, 1e-9, 12)
    with pytest.raises(MeasError, match="at least 1"):
        envelope(t, np.cos(2 * np.pi * F0 * t), F0, 1e-9, 0)


def test_period_means_remove_the_tone():
    t = uneven_time()
    v = 2.0 + np.sin(2 * np.pi * F0 * t) + np.where(t < 1.5e-9, 0.0, 1.0)
    means = period_means(t, v, F0, 0.5e-9, 8)
    assert means == pytest.approx([2, 2, 2, 2, 3, 3, 3, 3], abs=2e-3)
    assert period_means(t, v, F0, 0.5e-9, 8).sum() / 8 == pytest.approx(
        window_mean(t, v, 0.5e-9, 2.5e-9), rel=1e-12)


def test_window_mean_weighs_by_time():
    t = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    v = np.array([1.0, 1.0, 5.0, 1.0, 1.0])  # a 0.2 s spike of area 0.4
    assert window_mean(t, v, 0.0, 3.0) == pytest.approx((3.0 + 0.4) / 3.0)


def test_ring_ratio():
    t = uneven_time(t_end=12e-9)
    amp = np.where(t < 5e-9, 1.0, 0.01)
    v = amp * np.cos(2 * np.pi * F0 * t)
    assert half_peak_to_peak(t, v, 1e-9, 4e-9) == pytest.approx(1.0, rel=1e-3)
    assert ring_ratio_db(t, v, (7e-9, 9e-9), (1e-9, 4e-9)) == pytest.approx(-40.0, abs=0.02)


def test_ring_ratio_floor_and_dead_reference():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5e-9, np.cos(2 * np.pi * F0 * t), 0.0)
    assert ring_ratio_db(t, v, (7e-9, 9e-9), (1e-9, 4e-9)) == -150.0
    assert ring_ratio_db(t, v, (7e-9, 9e-9), (1e-9, 4e-9), floor_db=-90) == -90.0
    with pytest.raises(MeasError, match="flat"):
        ring_ratio_db(t, v, (1e-9, 4e-9), (7e-9, 9e-9))
