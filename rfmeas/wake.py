# ------------------------------------------------------------------------------
# wake.py: wake-up and sleep figures of the power-down pin
# ------------------------------------------------------------------------------

import math

import numpy as np

from rfmeas import band, tran
from rfmeas.errors import MeasError

# ---- stimulus ----------------------------------------------------------------
F0          = band.F_MID    # Hz, the tone
T_RAMP      = 1e-6          # s, supply 0 -> vdd; pd edges are looked for after it
T_WAKE      = 3.00005e-6    # s, pd's falling 50% point in the deck
T_SLEEP     = 3.12005e-6    # s, pd's rising 50% point
EDGE_SLACK  = 1e-9          # s, a found edge this far from its place at most
PD_SWING    = 1.0           # V, least high-to-low swing that counts as an edge
PD_QUIET    = 0.1           # of the swing: the rising edge begins here

# ---- windows -----------------------------------------------------------------
WAKE_WINDOW   = 120e-9      # s, pd low
SLEEP_WINDOW  = 50e-9       # s, after pd rises
SETTLED_SPAN  = 10e-9       # s, end of the wake window: the settled values
STANDBY_SPAN  = 100e-9      # s, before pd falls: the power-down values

# ---- bands -------------------------------------------------------------------
WAKE_BAND_DB  = 1.0         # dB, output amplitude about its settled value
SETTLED_DB    = 0.1         # dB, most change between the settled span's halves
SLEEP_SHARE   = 0.1         # of the active supply current
LINE_BAND     = 10e-3       # V, cascode line about its final value
# 0 dB transducer gain: a -20 dBm available tone gives 31.6 mV peak on 50 ohm
DEAD_AMPLITUDE = math.sqrt(2 * 50 * 1e-5)   # V

COLUMNS = ("vout", "vpd", "ivdd", "vg1", "vg3", "vcas", "vcas3")
NAMES   = ("wake_ns", "pd_current_ma", "active_current_ma", "sleep_ns",
           "vg1_drift_mv", "vg3_drift_mv", "vcas_settle_ns", "vcas3_settle_ns")


def crossings(t, v, level):
    """(falling, rising) times of v through level, linearly interpolated."""
    above = v >= level
    k = np.flatnonzero(above[:-1] != above[1:])
    times = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return times[above[k]], times[~above[k]]


def edges(t, vpd):
    """(t_fall, t_quiet, t_rise): pd's fall and rise at 50%, and the rise at 10%.

    The 50% level sits halfway between pd's extremes after the ramp. The wake
    window ends at t_quiet, where the rise begins, so that a line that follows
    pd is judged before pd moves.
    """
    late = t >= T_RAMP
    if np.count_nonzero(late) < 2:
        raise MeasError(f"wake: the trace ends at {t[-1]:.6g} s, within the supply ramp")
    t, vpd = t[late], vpd[late]
    high, low = float(vpd.max()), float(vpd.min())
    if high - low < PD_SWING:
        raise MeasError(f"wake: pd has no edge (it spans {low:.3g}-{high:.3g} V after the ramp)")
    falls, rises = crossings(t, vpd, low + 0.5 * (high - low))
    if falls.size != 1 or rises.size != 1 or not rises[0] > falls[0]:
        raise MeasError(f"wake: pd falls {falls.size} and rises {rises.size} times after the "
                        f"ramp; one fall near {T_WAKE:.6g} s, then one rise near {T_SLEEP:.6g} s")
    for found, place, what in ((falls[0], T_WAKE, "falls"), (rises[0], T_SLEEP, "rises")):
        if abs(found - place) > EDGE_SLACK:
            raise MeasError(f"wake: pd {what} at {found:.6g} s, not within "
                            f"{EDGE_SLACK:.3g} s of {place:.6g} s")
    _, starts = crossings(t, vpd, low + PD_QUIET * (high - low))
    starts = starts[(starts > falls[0]) & (starts <= rises[0])]
    if starts.size != 1:
        raise MeasError(f"wake: pd rises {starts.size} times through 10% before its 50% point")
    return float(falls[0]), float(starts[0]), float(rises[0])


def settle(t, deviation, tolerance, t0):
    """Time from t0 after which deviation stays within tolerance, or None if it ends outside.

    The last exit is interpolated between the samples on either side of it.
    """
    outside = deviation > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    k = np.flatnonzero(outside)[-1]
    share = (deviation[k] - tolerance) / (deviation[k] - deviation[k + 1])
    return max(0.0, float(t[k] + share * (t[k + 1] - t[k]) - t0))


def wake_time(t, vout, t_fall, t_quiet):
    """pd falling to the output's 4 GHz amplitude within 1 dB of settled, in s.

    Settled is the mean amplitude over the wake window's last 10 ns. A dead output
    (under 0 dB gain), one still moving there (its halves SETTLED_DB apart) or one
    that ends out of the band gets the whole window.
    """
    periods = math.floor((t_quiet - t_fall) * F0 + tran.PERIOD_SLACK)
    amplitude = tran.envelope(t, vout, F0, t_fall, periods)
    centres = t_fall + (np.arange(periods) + 0.5) / F0

    starts = t_fall + np.arange(periods) / F0
    last = amplitude[starts >= t_quiet - SETTLED_SPAN - tran.PERIOD_SLACK / F0]
    settled = float(last.mean())
    if settled < DEAD_AMPLITUDE:
        return WAKE_WINDOW
    half = last.size // 2
    if abs(float(band.db20(last[half:].mean() / last[:half].mean()))) > SETTLED_DB:
        return WAKE_WINDOW

    deviation = np.abs(band.db20(amplitude / settled))
    found = settle(centres, deviation, WAKE_BAND_DB, t_fall)
    return WAKE_WINDOW if found is None else found


def sleep_time(t, isupply, t_rise, active):
    """pd rising to the supply current, a period's mean, under 10% of active, in s."""
    periods = math.floor(SLEEP_WINDOW * F0 + tran.PERIOD_SLACK)
    current = tran.period_means(t, isupply, F0, t_rise, periods)
    if not active > 0:
        return SLEEP_WINDOW
    centres = t_rise + (np.arange(periods) + 0.5) / F0
    found = settle(centres, current / active, SLEEP_SHARE, t_rise)
    return SLEEP_WINDOW if found is None else found


def line_settle(t, v, t_fall, t_quiet):
    """pd falling to a line, a period's mean, within 10 mV of final, in s; the window if never.

    Period means, because a cascode line carries tens of mV of the tone on its
    bypass capacitor; final is their mean over the wake window's last 10 ns.
    """
    periods = math.floor((t_quiet - t_fall) * F0 + tran.PERIOD_SLACK)
    level = tran.period_means(t, v, F0, t_fall, periods)
    starts = t_fall + np.arange(periods) / F0
    final = float(level[starts >= t_quiet - SETTLED_SPAN - tran.PERIOD_SLACK / F0].mean())
    centres = starts + 0.5 / F0
    found = settle(centres, np.abs(level - final), LINE_BAND, t_fall)
    return WAKE_WINDOW if found is None else found


def figures(trace):
    """The wake bench's figures, NAMES in order, from {time, COLUMNS} arrays.

    The supply current is printed positive: ivdd is ngspice's i(vdd), negative
    while the supply delivers.
    """
    t = np.asarray(trace["time"], dtype=float)
    t_fall, t_quiet, t_rise = edges(t, np.asarray(trace["vpd"], dtype=float))
    isupply = -np.asarray(trace["ivdd"], dtype=float)
    standby = (t_fall - STANDBY_SPAN, t_fall)
    settled = (t_quiet - SETTLED_SPAN, t_quiet)

    active = tran.window_mean(t, isupply, *settled)
    out = {
        "wake_ns": wake_time(t, trace["vout"], t_fall, t_quiet) * 1e9,
        "pd_current_ma": tran.window_mean(t, isupply, *standby) * 1e3,
        "active_current_ma": active * 1e3,
        "sleep_ns": sleep_time(t, isupply, t_rise, active) * 1e9,
    }
    for line in ("vg1", "vg3"):
        active_level = tran.window_mean(t, trace[line], *settled)
        standby_level = tran.window_mean(t, trace[line], *standby)
        out[f"{line}_drift_mv"] = abs(active_level - standby_level) * 1e3
    for line in ("vcas", "vcas3"):
        out[f"{line}_settle_ns"] = line_settle(t, trace[line], t_fall, t_quiet) * 1e9
    return out
