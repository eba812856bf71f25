# ------------------------------------------------------------------------------
# benches.py: figures of the sp, startup, main and wake benches
# ------------------------------------------------------------------------------

import math
import os

import numpy as np

from rfmeas import band, oppoint, sparams, startup, tran, wake, wrdata
from rfmeas.errors import MeasError

# ---- sp bench ----------------------------------------------------------------
SP_OP           = "sp_op.dat"
SP_OP_NAMES     = ("iref_ua", "i1_ma", "i3_ma", "r1_design", "r3_design")
SP_LOG          = ("sp_p1_log.dat", "sp_p2_log.dat")   # port 1 driven, port 2 driven
SP_LIN          = ("sp_p1_lin.dat", "sp_p2_lin.dat")
SP_PORTS        = (sparams.SCALE, sparams.PORT1, sparams.PORT2)
SP_LIN_MIN_ROWS = 3                                    # for the group delay
SP_ZVDD         = "sp_zvdd.dat"                        # v(vdd) for 1 A into vdd

# ---- startup bench -----------------------------------------------------------
STARTUP_FILE  = "startup.dat"
STARTUP_NAMES = ("time", "iref", "isupply")

# ---- main bench --------------------------------------------------------------
MAIN_FILE      = "main.dat"
MAIN_NAMES     = ("time", "vout", "vsrc")
MAIN_IREF      = "iref"                                # optional column, A
F0             = band.F_MID                            # Hz
BURST_T0       = 3.000e-6                              # s, start of the 0.5 ns rise
BURST_FALL     = 3.0045e-6                             # s, start of the 0.5 ns fall
BURST_T1       = 3.005e-6                              # s, end
GAIN_WINDOW    = (3.002e-6, BURST_FALL)                # 10 periods on the flat top
RING_WINDOW    = (BURST_T1 + 2e-9, BURST_T1 + 4e-9)
RING_REFERENCE = GAIN_WINDOW
IREF_WINDOW    = (2.5e-6, BURST_T0)                    # bias settled, no burst yet

# ---- wake bench --------------------------------------------------------------
WAKE_FILE  = "wake.dat"
WAKE_NAMES = ("time",) + wake.COLUMNS


def _file(folder, name):
    return os.path.join(folder, name)


def sp_figures(folder):
    """sp bench figures, once the operating point passes its windows.

    gd_var_ps is (max - min) / 2 of the S21 group delay over the band; mu_min is
    the least mu of both sweeps; i1_ratio and i3_ratio are the copy ratios over
    their design values.
    """
    op = wrdata.read(_file(folder, SP_OP), names=SP_OP_NAMES)
    rows = op["iref_ua"].size
    if rows != 1:
        raise MeasError(f"{SP_OP}: {rows} rows, an operating point has one")
    iref_ua, i1_ma, i3_ma, r1_design, r3_design = (float(op[k][0]) for k in SP_OP_NAMES)
    oppoint.check(iref_ua, i1_ma, i3_ma)
    if not (r1_design > 0 and r3_design > 0):
        raise MeasError(f"{SP_OP}: design copy ratios {r1_design:g} and {r3_design:g} must be positive")

    log = sparams.network(*(wrdata.read(_file(folder, n), names=SP_PORTS) for n in SP_LOG))
    lin = sparams.network(
        *(wrdata.read(_file(folder, n), names=SP_PORTS, min_rows=SP_LIN_MIN_ROWS) for n in SP_LIN))
    f, s = lin.f, lin.s
    lo, hi = band.BAND_LO, band.BAND_HI

    zvdd = wrdata.read(_file(folder, SP_ZVDD), names=(sparams.SCALE, "v(vdd)"))
    zvdd_max, _ = band.worst(zvdd[sparams.SCALE], np.abs(zvdd["v(vdd)"]), band.STAB_LO, band.STAB_HI, "max")

    gd = sparams.group_delay(f, s[:, 1, 0])
    mu_log, _ = band.worst(log.f, sparams.mu(log.s), band.STAB_LO, band.STAB_HI, "min")
    mu_lin, _ = band.worst(f, sparams.mu(s), lo, hi, "min")
    return {
        "s11_max_db": band.worst(f, band.db20(s[:, 0, 0]), lo, hi, "max")[0],
        "s21_min_db": band.worst(f, band.db20(s[:, 1, 0]), lo, hi, "min")[0],
        "s21_4g_db": float(band.value_at(f, band.db20(s[:, 1, 0]), band.F_MID)),
        "gd_var_ps": sparams.gd_variation(f, gd, lo, hi) * 1e12,
        "mu_min": min(mu_log, mu_lin),
        "s22_max_db": band.worst(f, band.db20(s[:, 1, 1]), lo, hi, "max")[0],
        "iref_ua": iref_ua,
        "i1_ma": i1_ma,
        "i3_ma": i3_ma,
        "zvdd_max_ohm": zvdd_max,
        "i1_ratio": i1_ma * 1e3 / iref_ua / r1_design,
        "i3_ratio": i3_ma * 1e3 / iref_ua / r3_design,
    }


def startup_figures(folder, vdd):
    """startup bench figures (startup.figures)."""
    tr = wrdata.read(_file(folder, STARTUP_FILE), names=STARTUP_NAMES, min_rows=2)
    return startup.figures(tr["time"], tr["iref"], tr["isupply"], vdd)


def main_figures(folder):
    """main bench figures; iref_ua only when main.dat has an iref column.

    Transducer gain, 50 ohm to 50 ohm: gain_db = 20 log10(2 |Vout(f0)| / |Vsrc(f0)|).
    ring_db: half peak-to-peak of vout in RING_WINDOW over that in RING_REFERENCE.
    """
    tr = wrdata.read(_file(folder, MAIN_FILE), names=MAIN_NAMES, min_rows=2)
    t = tr["time"]
    vout = tran.fundamental(t, tr["vout"], F0, *GAIN_WINDOW)
    vsrc = tran.fundamental(t, tr["vsrc"], F0, *GAIN_WINDOW)
    if not abs(vsrc) > 0:
        raise MeasError("main: the source has no 4 GHz component in the gain window")
    if not abs(vout) > 0:
        raise MeasError("main: the output has no 4 GHz component, no gain in dB")
    out = {
        "gain_db": 20.0 * math.log10(2.0 * abs(vout) / abs(vsrc)),
        "ring_db": tran.ring_ratio_db(t, tr["vout"], RING_WINDOW, RING_REFERENCE),
    }
    if MAIN_IREF in tr:
        out["iref_ua"] = tran.window_mean(t, tr[MAIN_IREF], *IREF_WINDOW) * 1e6
    return out


def wake_figures(folder):
    """wake bench figures (wake.figures)."""
    tr = wrdata.read(_file(folder, WAKE_FILE), names=WAKE_NAMES, min_rows=2)
    return wake.figures(tr)


def check_finite(figures):
    """The figures, or MeasError naming those that are not finite."""
    bad = [k for k, v in figures.items() if not np.isfinite(v)]
    if bad:
        raise MeasError("figures without a finite value: " + ", ".join(bad))
    return figures
