# ------------------------------------------------------------------------------
# tran.py: transient figures: DFT, means, ring-down
# ------------------------------------------------------------------------------

import math

import numpy as np

from rfmeas.band import db20
from rfmeas.errors import MeasError

# ngspice's time steps are uneven: every figure works on the time axis
MIN_PERIODS    = 2
MIN_PER_PERIOD = 64       # after resampling
PERIOD_SLACK   = 1e-6     # periods, so that 9.9999999 counts as 10
RING_FLOOR_DB  = -150.0   # dB, a dead-flat window


def _check_trace(t, v):
    """t and v as float arrays of one shape, t strictly rising."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasError(f"trace: {t.shape} time points for {v.shape} values")
    if np.any(np.diff(t) <= 0):
        raise MeasError("trace: time does not rise strictly")
    return t, v


def _check_window(t, t0, t1, what):
    """MeasError unless t0 < t1 and the trace spans [t0, t1]."""
    if not t1 > t0:
        raise MeasError(f"{what}: empty window {t0:.6g}-{t1:.6g} s")
    if t[0] > t0 or t[-1] < t1:
        raise MeasError(
            f"{what}: window {t0:.6g}-{t1:.6g} s lies outside the trace {t[0]:.6g}-{t[-1]:.6g} s")


def fundamental(t, v, f0, t0, t1):
    """Complex peak amplitude of v at f0, by DFT over the whole periods in [t0, t1].

    v is resampled linearly onto N uniform points t_k, M >= 64 a period:
        X = (2 / N) sum_k v(t_k) exp(-j 2 pi f0 t_k)
    The phase is referred to t = 0, so two traces compare directly.
    """
    t, v = _check_trace(t, v)
    if not f0 > 0:
        raise MeasError(f"fundamental: frequency {f0!r} is not positive")
    periods = math.floor((t1 - t0) * f0 + PERIOD_SLACK)
    if periods < MIN_PERIODS:
        raise MeasError(
            f"fundamental: window {t0:.6g}-{t1:.6g} s holds {max(periods, 0)} whole periods "
            f"of {f0:.6g} Hz, at least {MIN_PERIODS} needed")
    t_end = t0 + periods / f0
    _check_window(t, t0, min(t_end, t1), "fundamental")
    native = np.count_nonzero((t >= t0) & (t <= t_end))
    per_period = max(MIN_PER_PERIOD, math.ceil(native / periods))
    n = periods * per_period
    tk = t0 + np.arange(n) / (per_period * f0)
    vk = np.interp(tk, t, v)
    return complex(2.0 / n * np.sum(vk * np.exp(-2j * np.pi * f0 * tk)))


def envelope(t, v, f0, t0, periods):
    """Peak amplitude of v at f0 in each of `periods` whole periods from t0.

    Each period is one DFT, on the resampled points of fundamental:
        |X_p| = (2 / M) |sum_k v(t_pk) exp(-j 2 pi f0 t_pk)|,  k = 0 .. M - 1
    """
    t, v = _check_trace(t, v)
    if not f0 > 0:
        raise MeasError(f"envelope: frequency {f0!r} is not positive")
    if periods < 1:
        raise MeasError(f"envelope: {periods} periods, at least 1 needed")
    t_end = t0 + periods / f0
    _check_window(t, t0, t_end, "envelope")
    native = np.count_nonzero((t >= t0) & (t <= t_end))
    per_period = max(MIN_PER_PERIOD, math.ceil(native / periods))
    tk = t0 + np.arange(periods * per_period) / (per_period * f0)
    xk = np.interp(tk, t, v) * np.exp(-2j * np.pi * f0 * tk)
    return np.abs(2.0 / per_period * xk.reshape(periods, per_period).sum(axis=1))


def period_means(t, v, f0, t0, periods):
    """Mean of v over each of `periods` whole periods of f0 from t0, by trapezoids."""
    t, v = _check_trace(t, v)
    if not f0 > 0:
        raise MeasError(f"period means: frequency {f0!r} is not positive")
    if periods < 1:
        raise MeasError(f"period means: {periods} periods, at least 1 needed")
    edges = t0 + np.arange(periods + 1) / f0
    _check_window(t, t0, edges[-1], "period means")
    inner = (t > t0) & (t < edges[-1])
    tw = np.union1d(t[inner], edges)
    vw = np.interp(tw, t, v)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw))))
    return np.diff(np.interp(edges, tw, area)) * f0


def window_mean(t, v, t0, t1):
    """(1 / (t1 - t0)) integral v dt over [t0, t1], by trapezoids."""
    t, v = _check_trace(t, v)
    _check_window(t, t0, t1, "mean")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    vw = np.interp(tw, t, v)
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t1 - t0))


def half_peak_to_peak(t, v, t0, t1):
    """(max - min) / 2 of v over [t0, t1]."""
    t, v = _check_trace(t, v)
    _check_window(t, t0, t1, "peak-to-peak")
    inner = (t > t0) & (t < t1)
    vw = np.concatenate((np.interp([t0, t1], t, v), v[inner]))
    return float(vw.max() - vw.min()) / 2.0


def ring_ratio_db(t, v, window, reference, floor_db=RING_FLOOR_DB):
    """20 log10 of v's half peak-to-peak in window over that in reference, floored."""
    ring = half_peak_to_peak(t, v, *window)
    ref = half_peak_to_peak(t, v, *reference)
    if not ref > 0:
        raise MeasError("ring ratio: the reference window is flat, no burst to compare with")
    return float(db20(ring / ref, floor_db))
