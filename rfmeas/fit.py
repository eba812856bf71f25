# ------------------------------------------------------------------------------
# fit.py: model parameters from the block simulations
# ------------------------------------------------------------------------------
"""Parameters of model/snare_band.va from the block runs, and its compression figures.

The model's small-signal chain at frequency f, with s = j 2 pi f:

    Z_in  = rin + s lin + 1 / (s cin)
    i_out = gm v_in / ((1 + s / (2 pi fp1)) (1 + s / (2 pi fp2)))
    v_out = i_out / (1 / R_L + 1 / (rout + s lout) + s cout)

and i_out passes through Rapp's AM-AM, x / (1 + |x / isat|^(2p))^(1 / (2p)).
Each pole is fitted to its stage's gain from the band's low edge through the first
ROLL_OFF_DB of its roll-off above f0. A searched parameter that ends at a bound of
its search is not identified, and the fit refuses it.

In power-down a state s, 0 down and 1 up, scales i_out and the supply current:

    tau ds/dt = u - s,  u = (1 - tanh((V_pd - V_dd / 2) / vpd_soft)) / 2
    I_dd      = iq_pd + s (iq - iq_pd) + k |i_out|

with tau = tau_wake for pd low and tau_sleep for pd high, fitted to the stages'
I1 + I3 in a block run of the bias and the two stages.
"""

import math

import numpy as np

from rfmeas import tran, wake, wrdata
from rfmeas.band import BAND_LO, F_TOL, db20, value_at
from rfmeas.errors import MeasError

R0 = 50.0                    # ohm, source and load
CIN_BLOCK = 1e-9             # F, series C of an inductive input: -j0.04 ohm at 4 GHz
POLE_RANGE = (0.5e9, 1e12)   # Hz, searched
ROLL_OFF_DB = 6.0            # dB under the gain at f0, where a pole's fit stops
RAPP_P_RANGE = (0.3, 20.0)   # Rapp smoothness searched
BOUND_TOL = 0.01             # a result within 1% of a search bound sits at it
THETA = (np.arange(256) + 0.5) * np.pi / 256  # midpoints over half a period

# ---- block files ------------------------------------------------------------------
DRIVER_OP = "driver_op.dat"        # iq, iref, i1, i3 at the operating point
DRIVER_AC = "driver_ac.dat"        # v(rfin) v(d3): 1 V EMF behind 50 ohm at rfin
POWER_AC = "power_ac.dat"          # v(d3) v(rfout): 1 V at d3, 50 ohm load
POWER_OUT = "power_out.dat"        # v(rfout): 1 V EMF behind 50 ohm at rfout, d3 at AC ground
DRIVER_TRAN = "driver_tran_{}.dat"  # time, v(rfin), v(d3), i(vdd): one an input level
POWER_TRAN = "power_tran_{}.dat"    # time, v(d3), v(rfout), i(vdd): d3 as the driver gave it
HARMONICS = 3                       # of d3 that the power stage is driven with
CASCADE_TOL = 0.01                  # the power stage's d3 fundamental against the driver's


def read_run(path, names, f0, window, harmonics=1):
    """Harmonics 1..harmonics (complex, phase at t = 0) of each named trace, and mean supply current."""
    run = wrdata.read(path, names=("time", *names, "i(vdd)"), min_rows=2)
    t = run["time"]
    tones = [[tran.fundamental(t, run[n], h * f0, *window) for h in range(1, harmonics + 1)] for n in names]
    return tones, -tran.window_mean(t, run["i(vdd)"], *window)


def driver_harmonics(folder, levels, f0, window):
    """d3's harmonics at each of the driver block's input levels: the power stage's drive."""
    return [read_run(f"{folder}/{DRIVER_TRAN.format(k)}", ("v(d3)",), f0, window, HARMONICS)[0][0]
            for k in range(levels)]


def read_blocks(folder, levels, f0, window):
    """The block runs of one corner as arrays; MeasError for any missing or bad file.

    levels is the number of input levels; the power stage ran once a level, driven
    at d3 with the waveform that the driver gave there (HARMONICS harmonics).
    """
    path = lambda name: f"{folder}/{name}"  # noqa: E731
    op = wrdata.read(path(DRIVER_OP), names=("iq", "iref", "i1", "i3"))
    driver = wrdata.read(path(DRIVER_AC), names=("frequency", "v(rfin)", "v(d3)"), min_rows=3)
    power = wrdata.read(path(POWER_AC), names=("frequency", "v(d3)", "v(rfout)"), min_rows=3)
    out = wrdata.read(path(POWER_OUT), names=("frequency", "v(rfout)"), min_rows=3)
    if not (np.array_equal(driver["frequency"], power["frequency"])
            and np.array_equal(driver["frequency"], out["frequency"])):
        raise MeasError("block runs: the three .ac sweeps have different frequency points")
    for name, vector in (("v(rfin)", driver["v(rfin)"]), ("v(d3)", power["v(d3)"]),
                         ("v(rfout)", out["v(rfout)"])):
        if not np.iscomplexobj(vector):
            raise MeasError(f"block runs: {name} is real, not from an .ac run")

    vin, idd, power_out = [], [], []
    for k in range(levels):
        (rfin_k, d3_k), idd_k = read_run(path(DRIVER_TRAN.format(k)), ("v(rfin)", "v(d3)"), f0, window)
        (d3_power, out_k), _ = read_run(path(POWER_TRAN.format(k)), ("v(d3)", "v(rfout)"), f0, window)
        if abs(abs(d3_power[0]) / abs(d3_k[0]) - 1) > CASCADE_TOL:
            raise MeasError(f"level {k}: the power stage's d3 ({abs(d3_power[0]):.4g} V) is not "
                            f"the driver's ({abs(d3_k[0]):.4g} V)")
        vin.append(abs(rfin_k[0]))
        idd.append(idd_k)
        power_out.append(abs(out_k[0]))
    return {
        "iq": float(op["iq"][0]), "iref": float(op["iref"][0]),
        "i1": float(op["i1"][0]), "i3": float(op["i3"][0]),
        "f": driver["frequency"],
        "zin": R0 * driver["v(rfin)"] / (1.0 - driver["v(rfin)"]),
        "a1": driver["v(d3)"] / driver["v(rfin)"],
        "a2": power["v(rfout)"] / power["v(d3)"],
        "zout": R0 * out["v(rfout)"] / (1.0 - out["v(rfout)"]),
        "vin": np.array(vin), "idd": np.array(idd), "out": np.array(power_out),
    }


# ---- input port and output admittance ---------------------------------------------
def input_port(zin, f0):
    """(rin, lin, cin): series R, L, C with impedance zin at f0."""
    if not zin.real > 0:
        raise MeasError(f"input resistance {zin.real:.4g} ohm at {f0:.4g} Hz is not positive")
    w = 2 * math.pi * f0
    if zin.imag + 1.0 / (w * CIN_BLOCK) >= 0:
        return zin.real, (zin.imag + 1.0 / (w * CIN_BLOCK)) / w, CIN_BLOCK
    return zin.real, 0.0, -1.0 / (w * zin.imag)


def output_port(zout, f0):
    """(rout, lout, cout): series R, L with zout at f0 when it is inductive, else R with shunt C."""
    w = 2 * math.pi * f0
    if not zout.real > 0:
        raise MeasError(f"output resistance {zout.real:.4g} ohm at {f0:.4g} Hz is not positive")
    if zout.imag >= 0:
        return zout.real, zout.imag / w, 0.0
    y = 1.0 / zout
    return 1.0 / y.real, 0.0, y.imag / w


def output_admittance(f, rout, lout, cout):
    """The model's output admittance at frequencies f."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1.0 / (rout + s * lout) + s * cout


# ---- poles --------------------------------------------------------------------------
def inside(name, value, bounds):
    """value, or MeasError if it sits at a bound of its search."""
    lo, hi = bounds
    if not lo * (1 + BOUND_TOL) < value < hi / (1 + BOUND_TOL):
        raise MeasError(f"{name} = {value:.4g} sits at the fit's bound ({lo:.4g} to {hi:.4g}): not identified")
    return value


def pole_shape_db(f, fp, f0):
    """20 log10 |H(f) / H(f0)| of one real pole at fp."""
    return -10.0 * np.log10((1.0 + (f / fp) ** 2) / (1.0 + (f0 / fp) ** 2))


def roll_off_span(f, gain, f0):
    """Mask of f from the band's low edge to where |gain| is ROLL_OFF_DB under its value at f0.

    A single real pole follows the first few dB of a stage's roll-off; further up the
    driver falls at third order (the LG1-Cgs1 resonance), which would pull its pole
    into the band.
    """
    f = np.asarray(f, dtype=float)
    drop = 20.0 * np.log10(np.abs(gain) / abs(value_at(f, gain, f0)))
    past = np.flatnonzero((f > f0) & (drop <= -ROLL_OFF_DB))
    if past.size == 0:
        fall = max(0.0, -drop[f > f0].min())
        raise MeasError(f"the gain falls only {fall:.2f} dB from {f0 / 1e9:g} GHz "
                        f"to {f.max() / 1e9:g} GHz: no {ROLL_OFF_DB:g} dB of roll-off to fit a pole to")
    return (f >= BAND_LO - F_TOL) & (f <= f[past].min() + F_TOL)


def pole(f, gain, f0):
    """The pole that best fits |gain| over its roll-off span, normalised at f0, in dB."""
    span = roll_off_span(f, gain, f0)
    f = np.asarray(f, dtype=float)[span]
    target = 20.0 * np.log10(np.abs(gain[span]) / abs(value_at(f, gain[span], f0)))

    def cost(fp):
        return np.sum((pole_shape_db(f, fp, f0) - target) ** 2)

    grid = np.geomspace(*POLE_RANGE, 400)
    k = int(np.argmin([cost(fp) for fp in grid]))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
    for _ in range(60):  # golden section on log fp around the best grid point
        a = lo * (hi / lo) ** 0.382
        b = lo * (hi / lo) ** 0.618
        if cost(a) < cost(b):
            hi = b
        else:
            lo = a
    return float(math.sqrt(lo * hi))


def pole_factor(f0, fp):
    """|1 + j f0 / fp|."""
    return math.hypot(1.0, f0 / fp)


# ---- Rapp AM-AM ---------------------------------------------------------------------
def rapp(x, isat, p):
    """Rapp's AM-AM of an instantaneous current x."""
    return x / (1.0 + np.abs(x / isat) ** (2 * p)) ** (1.0 / (2 * p))


def rapp_fundamental(amplitude, isat, p):
    """Peak fundamental of rapp(a sin theta) for each amplitude a (describing function)."""
    a = np.asarray(amplitude, dtype=float)[..., None]
    return 2.0 * np.mean(rapp(a * np.sin(THETA), isat, p) * np.sin(THETA), axis=-1)


def fit_rapp(linear, measured):
    """(isat, p) that fit measured fundamentals to Rapp of the linear ones, in dB."""
    linear = np.asarray(linear, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if linear.shape != measured.shape or linear.size < 4 or np.any(linear <= 0) or np.any(measured <= 0):
        raise MeasError("Rapp fit: needs four or more positive drive points")
    target = 20.0 * np.log10(measured / linear)

    def cost(isat, p):
        return np.sum((20.0 * np.log10(rapp_fundamental(linear, isat, p) / linear) - target) ** 2)

    top = measured.max()
    isats = top * np.geomspace(0.3, 10.0, 80)
    ps = np.geomspace(*RAPP_P_RANGE, 60)
    costs = np.array([[cost(i, p) for p in ps] for i in isats])
    ki, kp = np.unravel_index(np.argmin(costs), costs.shape)
    isat, p = isats[ki], ps[kp]
    step_i, step_p = isats[1] / isats[0], ps[1] / ps[0]
    for _ in range(40):  # pattern search in log steps, halving, p held in its range
        moved = False
        for di, dp in ((step_i, 1), (1 / step_i, 1), (1, step_p), (1, 1 / step_p)):
            within = RAPP_P_RANGE[0] <= p * dp <= RAPP_P_RANGE[1]
            if within and cost(isat * di, p * dp) < cost(isat, p):
                isat, p, moved = isat * di, p * dp, True
        if not moved:
            step_i, step_p = math.sqrt(step_i), math.sqrt(step_p)
    return float(isat), float(inside("p", p, RAPP_P_RANGE))


def supply_slope(out_current, idd):
    """k in idd = iq + k |i_out|: least squares on the mean supply change, |i_out| mean 2/pi."""
    mean_abs = 2.0 / math.pi * np.asarray(out_current, dtype=float)
    rise = np.asarray(idd, dtype=float) - idd[0]
    return float(np.dot(mean_abs - mean_abs[0], rise) / np.dot(mean_abs - mean_abs[0], mean_abs - mean_abs[0]))


# ---- all parameters -----------------------------------------------------------------
def parameters(blocks, f0):
    """The model's instance parameters from read_blocks' arrays."""
    f = blocks["f"]
    rin, lin, cin = input_port(value_at(f, blocks["zin"], f0), f0)
    rout, lout, cout = output_port(value_at(f, blocks["zout"], f0), f0)
    load = 1.0 / R0 + output_admittance(f, rout, lout, cout)
    g2 = blocks["a2"] * load                                      # stage 2 as a transconductance
    fp1 = inside("fp1", pole(f, blocks["a1"], f0), POLE_RANGE)
    fp2 = inside("fp2", pole(f, g2, f0), POLE_RANGE)
    gm = abs(value_at(f, blocks["a1"], f0)) * abs(value_at(f, g2, f0)) * pole_factor(f0, fp1) * pole_factor(f0, fp2)

    # the two stages' AM-AM in cascade, as the output current's fundamental
    load0 = abs(1.0 / R0 + output_admittance(f0, rout, lout, cout))
    out_current = blocks["out"] * load0
    linear = blocks["vin"] * out_current[0] / blocks["vin"][0]
    top = int(np.argmax(out_current)) + 1  # Rapp never falls: no level past the peak
    isat, p = fit_rapp(linear[:top], out_current[:top])
    return {
        "rin": rin, "lin": lin, "cin": cin, "gm": gm, "fp1": fp1, "fp2": fp2,
        "isat": isat, "p": p, "rout": rout, "lout": lout, "cout": cout,
        "iq": blocks["iq"], "k": supply_slope(out_current, blocks["idd"]),
    }


# ---- compression figures ------------------------------------------------------------
def compression(pavail_dbm, pout_dbm, pin_w, pdc_w):
    """(op1db_dbm, psat_dbm, pae_p1db_pct) of a drive sweep, levels rising.

    The gain Pout - Pavail at the lowest level is the small-signal gain; OP1dB is the
    output where the gain is 1 dB under it, interpolated between levels. PAE is
    (Pout - Pin) / Pdc there, Pin the power delivered at the input.
    """
    pavail = np.asarray(pavail_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pavail.size < 3 or np.any(np.diff(pavail) <= 0):
        raise MeasError("compression: needs three or more rising drive levels")
    gain = pout - pavail
    drop = gain[0] - gain
    past = np.flatnonzero(drop >= 1.0)
    if past.size == 0:
        raise MeasError(f"compression: the gain falls only {drop.max():.2f} dB over the sweep, no 1 dB point")
    k = past[0]
    if k == 0:
        raise MeasError("compression: the lowest drive is already 1 dB compressed")
    share = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    op1db = pout[k - 1] + share * (pout[k] - pout[k - 1])
    watts = lambda dbm: 1e-3 * 10 ** (dbm / 10)  # noqa: E731
    pin = pin_w[k - 1] + share * (pin_w[k] - pin_w[k - 1])
    pdc = pdc_w[k - 1] + share * (pdc_w[k] - pdc_w[k - 1])
    pae = 100.0 * (watts(op1db) - pin) / pdc
    return float(op1db), float(pout.max()), float(pae)


# ---- power-down -----------------------------------------------------------------------
AWAKE_SHARE = 0.5     # of active I1 + I3, most in power-down for stages that wake


def first_crossing(t, y, level, t0):
    """First time at or after t0 where y crosses level, interpolated, or None."""
    after = t >= t0
    t, y = t[after], y[after]
    above = y >= level
    k = np.flatnonzero(above[:-1] != above[1:])
    if k.size == 0:
        return None
    k = k[0]
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def pd_edges(t, vpd, t_after):
    """(t_fall, t_quiet, t_rise) of pd after t_after: its 50% fall and rise, its 10% rise."""
    late = t >= t_after
    t, vpd = t[late], vpd[late]
    if t.size < 2:
        raise MeasError(f"power-down run: the trace ends at or before {t_after:.6g} s")
    high, low = float(vpd.max()), float(vpd.min())
    if high - low < wake.PD_SWING:
        raise MeasError(f"power-down run: pd has no edge (it spans {low:.3g}-{high:.3g} V)")
    falls, rises = wake.crossings(t, vpd, low + 0.5 * (high - low))
    if falls.size != 1 or rises.size > 1 or (rises.size and not rises[0] > falls[0]):
        raise MeasError(f"power-down run: pd falls {falls.size} and rises {rises.size} times; "
                        "one fall, then at most one rise")
    if rises.size == 0:
        return float(falls[0]), float(t[-1]), None
    _, starts = wake.crossings(t, vpd, low + wake.PD_QUIET * (high - low))
    starts = starts[(starts > falls[0]) & (starts <= rises[0])]
    return float(falls[0]), float(starts[0]), float(rises[0])


def power_down(t, vpd, stages, isupply, t_after):
    """tau_wake, tau_sleep, iq_pd and the block's wake time from a block run.

    stages is I1 + I3, isupply the supply current, both positive; pd falls once
    and rises once after t_after. Power-down is the STANDBY_SPAN before pd falls,
    active the SETTLED_SPAN before it rises. wake_s is pd's fall to I1 + I3
    within WAKE_BAND_DB of active, read as a gain, as the wake bench reads the
    output; sleep_s is pd's rise to I1 + I3 under SLEEP_SHARE of active.

    Each time constant puts the model's pole on these points. The stages wake
    after a dead time, while the cascode line charges to a threshold, then rise
    steeply; a pole through the 1 - 1/e point of that step would make the model
    wake late, by a factor of two at ss_cold.
    """
    t = np.asarray(t, dtype=float)
    stages = np.asarray(stages, dtype=float)
    t_fall, t_quiet, t_rise = pd_edges(t, np.asarray(vpd, dtype=float), t_after)
    if t_rise is None:
        raise MeasError("power-down run: pd never rises again")
    down = tran.window_mean(t, stages, t_fall - wake.STANDBY_SPAN, t_fall)
    iq_pd = tran.window_mean(t, isupply, t_fall - wake.STANDBY_SPAN, t_fall)
    active = tran.window_mean(t, stages, t_quiet - wake.SETTLED_SPAN, t_quiet)
    if not active > 0 or down > AWAKE_SHARE * active:
        raise MeasError(f"power-down run: I1 + I3 reaches {active * 1e3:.4g} mA with pd low, against "
                        f"{down * 1e3:.4g} mA in power-down: the stages never wake")
    if down > wake.SLEEP_SHARE * active:
        raise MeasError(f"power-down run: I1 + I3 is {down / active:.1%} of active in power-down: "
                        "the stages never sleep")
    middle = t_quiet - wake.SETTLED_SPAN / 2
    first = tran.window_mean(t, stages, t_quiet - wake.SETTLED_SPAN, middle)
    second = tran.window_mean(t, stages, middle, t_quiet)
    if abs(float(db20(second / first))) > wake.SETTLED_DB:
        raise MeasError("power-down run: I1 + I3 still moves at the end of the wake window")

    window = (t >= t_fall) & (t <= t_quiet)
    deviation = np.abs(db20(np.maximum(stages[window], 0.0) / active))
    wake_s = wake.settle(t[window], deviation, wake.WAKE_BAND_DB, t_fall)
    if wake_s is None:
        raise MeasError(f"power-down run: I1 + I3 ends more than {wake.WAKE_BAND_DB:g} dB from its active value")
    asleep = first_crossing(t, stages, wake.SLEEP_SHARE * active, t_rise)
    if asleep is None or stages[-1] > wake.SLEEP_SHARE * active:
        raise MeasError("power-down run: I1 + I3 does not fall to its power-down value after pd rises")
    sleep_s = asleep - t_rise

    # a pole's step: within WAKE_BAND_DB after tau ln(1 / (1 - g)), g the band's gain
    # floor; under SLEEP_SHARE after tau ln(1 / SLEEP_SHARE)
    floor = 10 ** (-wake.WAKE_BAND_DB / 20)
    return {"tau_wake": wake_s / math.log(1 / (1 - floor)), "tau_sleep": sleep_s / math.log(1 / wake.SLEEP_SHARE),
            "iq_pd": iq_pd, "wake_s": wake_s, "sleep_s": sleep_s, "active": active, "down": down}
