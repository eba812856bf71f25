# ------------------------------------------------------------------------------
# startup.py: start-up figures of the reference
# ------------------------------------------------------------------------------

import numpy as np

from rfmeas.errors import MeasError
from rfmeas.tran import window_mean

T_RAMP          = 10e-6   # s, supply 0 -> vdd
T_END           = 20e-6   # s, end of the hold
V_CROSS         = 1.62    # V, settling counts from here
FINAL_T0        = 18e-6   # s, settled values
FINAL_T1        = 20e-6
SETTLE_FRACTION = 0.9
DEAD_IREF       = 25e-6   # A, half the least design I_ref


def t_cross(vdd):
    """T_RAMP V_CROSS / vdd, in s.

    Taken from the ramp, because at 1.62 V the supply reaches V_CROSS only at the
    ramp's end, where a level test may never fire.
    """
    if not vdd >= V_CROSS:
        raise MeasError(f"startup: supply {vdd!r} V never reaches {V_CROSS} V")
    return T_RAMP * V_CROSS / vdd


def last_rise(t, i, level):
    """Time of the last rise of i through level; 0 if never below, None if it ends below."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    below = i < level
    if not below.any():
        return 0.0
    if below[-1]:
        return None
    k = np.flatnonzero(below[:-1] & ~below[1:])[-1]  # i[k] < level <= i[k+1]
    return float(t[k] + (level - i[k]) * (t[k + 1] - t[k]) / (i[k + 1] - i[k]))


def figures(t, iref, isupply, vdd):
    """{t_cross_us, settle_us, iref_ua, power_mw} of the supply ramp.

    settle_us is the last rise of iref through 90% of its final value, less t_cross.
    A dead reference gets the whole hold, so that its leakage cannot pass.
    """
    t = np.asarray(t, dtype=float)
    iref = np.asarray(iref, dtype=float)
    isupply = np.asarray(isupply, dtype=float)
    if t[-1] < T_END - 1e-12:
        raise MeasError(f"startup: trace ends at {t[-1]:.6g} s, before {T_END:.6g} s")
    tc = t_cross(vdd)
    final = window_mean(t, iref, FINAL_T0, FINAL_T1)
    if final < DEAD_IREF:
        settle = T_END - tc
    else:
        t_last = last_rise(t, iref, SETTLE_FRACTION * final)
        settle = T_END - tc if t_last is None else max(0.0, t_last - tc)
    power = vdd * window_mean(t, np.abs(isupply), FINAL_T0, FINAL_T1)
    return {
        "t_cross_us": tc * 1e6,
        "settle_us": settle * 1e6,
        "iref_ua": final * 1e6,
        "power_mw": power * 1e3,
    }
