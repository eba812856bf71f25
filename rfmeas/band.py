# ------------------------------------------------------------------------------
# band.py: band limits, worst-case picks, decibels
# ------------------------------------------------------------------------------

import numpy as np

from rfmeas.errors import MeasError

BAND_LO  = 3.1e9     # Hz, UWB low band
BAND_HI  = 4.8e9     # Hz
F_MID    = 4.0e9     # Hz, spot frequency
STAB_LO  = 0.1e9     # Hz, mu span
STAB_HI  = 20e9      # Hz
F_TOL    = 1.0       # Hz, so that 3.09999999e9 is on the band edge
DB_FLOOR = -200.0    # dB, an exact zero stays finite


def db20(x, floor_db=DB_FLOOR):
    """20 log10 |x|, never below floor_db."""
    mag = np.abs(np.asarray(x))
    with np.errstate(divide="ignore"):
        return np.maximum(20.0 * np.log10(mag), floor_db)


def in_band(freq, lo, hi, tol=F_TOL):
    """Mask of lo - tol <= f <= hi + tol."""
    freq = np.asarray(freq, dtype=float)
    return (freq >= lo - tol) & (freq <= hi + tol)


def covers(freq, lo, hi, tol=F_TOL):
    """MeasError unless the grid reaches both band edges."""
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0 or freq.min() > lo + tol or freq.max() < hi - tol:
        span = f"{freq.min():.6g}-{freq.max():.6g} Hz" if freq.size else "no points"
        raise MeasError(f"sweep ({span}) does not cover the band {lo:.6g}-{hi:.6g} Hz")


def worst(freq, values, lo, hi, pick, tol=F_TOL):
    """(value, frequency) of the max or min of values over lo..hi.

    The order of the grid does not matter; of equal values the lowest frequency wins.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.shape != values.shape or freq.ndim != 1:
        raise MeasError(f"worst: {freq.shape} frequencies for {values.shape} values")
    if np.iscomplexobj(values):
        raise MeasError("worst: complex values have no order; take the magnitude or dB first")
    if pick not in ("max", "min"):
        raise ValueError(f"pick must be 'max' or 'min', not {pick!r}")
    covers(freq, lo, hi, tol)
    mask = in_band(freq, lo, hi, tol)
    f_in, v_in = freq[mask], values[mask].astype(float)
    if np.isnan(v_in).any():
        raise MeasError(f"worst: NaN within {lo:.6g}-{hi:.6g} Hz")
    key = -v_in if pick == "max" else v_in
    best = np.lexsort((f_in, key))[0]  # ties to the lowest frequency
    return float(v_in[best]), float(f_in[best])


def value_at(freq, values, f0, tol=F_TOL):
    """The value at the grid point f0, never interpolated."""
    freq = np.asarray(freq, dtype=float)
    hits = np.flatnonzero(np.abs(freq - f0) <= tol)
    if hits.size == 0:
        raise MeasError(f"the grid has no point at {f0:.6g} Hz")
    return np.asarray(values)[hits[0]]
