# ------------------------------------------------------------------------------
# sparams.py: two-port, group delay and mu from .ac runs
# ------------------------------------------------------------------------------

import numpy as np
import skrf

from rfmeas.band import worst
from rfmeas.errors import MeasError

Z0        = 50.0          # ohm
SCALE     = "frequency"
PORT1     = "v(p1)"
PORT2     = "v(p2)"
FREQ_RTOL = 1e-9          # one grid within 1 ppb or 1 Hz
FREQ_ATOL = 1.0


def _port_voltages(run, label):
    """(frequency, V1, V2) of one run; both voltages complex."""
    for name in (SCALE, PORT1, PORT2):
        if name not in run:
            raise MeasError(f"{label}: no vector '{name}'")
    v1, v2 = run[PORT1], run[PORT2]
    if not (np.iscomplexobj(v1) and np.iscomplexobj(v2)):
        raise MeasError(f"{label}: port voltages are real, not from an .ac run")
    return np.asarray(run[SCALE], dtype=float), v1, v2


def s_matrix(run1, run2):
    """(frequency, S of shape (points, 2, 2)) from the two runs.

    Each port in turn is driven by 1 V AC behind Z0, the other terminated in Z0, so
    the incident wave is 1/2 and V = a + b:
        run 1 (port 1 driven):  S11 = 2 V1 - 1,   S21 = 2 V2
        run 2 (port 2 driven):  S22 = 2 V2' - 1,  S12 = 2 V1'
    """
    f1, v1, v2 = _port_voltages(run1, "port 1 run")
    f2, w1, w2 = _port_voltages(run2, "port 2 run")
    if f1.shape != f2.shape or not np.allclose(f1, f2, rtol=FREQ_RTOL, atol=FREQ_ATOL):
        raise MeasError(
            f"the two .ac runs have different frequency points ({f1.size} and {f2.size} points)")
    s = np.empty((f1.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * v1 - 1.0
    s[:, 1, 0] = 2.0 * v2
    s[:, 1, 1] = 2.0 * w2 - 1.0
    s[:, 0, 1] = 2.0 * w1
    return f1, s


def network(run1, run2, z0=Z0):
    """The two-port of the two runs as an skrf.Network."""
    freq, s = s_matrix(run1, run2)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0)


def group_delay(freq, s21):
    """gd = -d(unwrapped phase of s21) / d(omega), in s.

    The grid must be fine enough that the phase moves by less than pi between points.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape or freq.size < 3:
        raise MeasError("group delay needs at least 3 points of frequency and S21")
    if np.any(np.diff(freq) <= 0):
        raise MeasError("group delay needs a strictly rising frequency grid")
    if np.any(s21 == 0):
        raise MeasError("group delay: S21 is exactly zero at a point, its phase is undefined")
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2.0 * np.pi * freq)


def gd_variation(freq, gd, lo, hi):
    """(max - min) / 2 of gd over lo..hi."""
    return (worst(freq, gd, lo, hi, "max")[0] - worst(freq, gd, lo, hi, "min")[0]) / 2.0


def delta(s):
    """Delta = S11 S22 - S12 S21, for s of shape (points, 2, 2)."""
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def mu(s):
    """Edwards-Sinsky stability factor; mu > 1 is unconditional stability.

        mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)

    Where the denominator vanishes, mu is +inf for |S11| < 1 and 0 otherwise.
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    num = 1.0 - np.abs(s11) ** 2
    den = np.abs(s22 - delta(s) * np.conj(s11)) + np.abs(s12 * s21)
    out = np.where(num > 0, np.inf, 0.0)
    np.divide(num, den, out=out, where=den > 0)
    return out
