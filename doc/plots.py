#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: the datasheet's plots from run outputs
# ------------------------------------------------------------------------------
"""The datasheet's curves over the five corners, drawn as small PNGs.

Run by `make datasheet` from the project's root; it needs matplotlib, which the
measurement code and its tests do not.
"""

import argparse
import csv
import io
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402
from PIL import Image  # noqa: E402

from rfmeas import MeasError, band, sparams, tran, wake, wrdata  # noqa: E402
from rfmeas.benches import STARTUP_NAMES, WAKE_NAMES  # noqa: E402
from rfmeas.startup import T_END  # noqa: E402

# ---- corners and their lines ---------------------------------------------------
# Colour gives the temperature, the dash the process.
CORNERS = {
    # name       colour       dash
    "tt":      ("black",     "-"),
    "ss_cold": ("tab:blue",  "--"),
    "ss_hot":  ("tab:red",   "--"),
    "ff_cold": ("tab:blue",  ":"),
    "ff_hot":  ("tab:red",   ":"),
}

# ---- page ----------------------------------------------------------------------
DPI = 100              # 8 in wide: 800 px
WIDTH = 8.0            # in
LINE_WIDTH = 1.2       # pt
BAND_SHADE = "0.9"     # grey of the 3.1-4.8 GHz band
PALETTE = 48           # colours of the saved picture
STYLE = {"font.size": 9, "axes.grid": True, "grid.color": "0.85", "grid.linewidth": 0.5,
         "legend.frameon": False, "savefig.dpi": DPI}

# ---- inputs --------------------------------------------------------------------
LIN_STEP = 25e6        # Hz, the sp bench's linear band sweep
SPAN_SP = (1e9, 10e9)  # Hz, the S-parameter plot
MU_FREQ_TICKS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)  # GHz
MU_TICKS = (1, 2, 5, 10, 20)
COMPRESSION_HEADER = ["corner", "freq_ghz", "s21_db", "op1db_dbm", "psat_dbm",
                      "pae_p1db_pct", "status"]
COMPRESSION_OK = "met"  # any other status is marked as a miss
WAKE_LEAD = 10e-9      # s, shown before pd falls
WAKE_FLOOR_DB = -30    # dB, foot of the envelope panel


# ---- readers -------------------------------------------------------------------
def read_touchstone(folder):
    """{corner: skrf.Network} of build/touchstone/snare_band_<corner>.s2p."""
    networks = {}
    for corner in CORNERS:
        path = Path(folder) / f"snare_band_{corner}.s2p"
        if not path.is_file():
            raise MeasError(f"{path}: missing (run make touchstone)")
        try:
            networks[corner] = skrf.Network(str(path))
        except Exception as exc:  # skrf raises many kinds on a bad file
            raise MeasError(f"{path}: not a Touchstone file skrf can read ({exc})") from None
    return networks


def read_startup(folder):
    """{corner: (time, iref)} of build/startup/startup_<corner>.dat."""
    traces = {}
    for corner in CORNERS:
        run = wrdata.read(Path(folder) / f"startup_{corner}.dat", names=STARTUP_NAMES, min_rows=2)
        traces[corner] = (run["time"], run["iref"])
    return traces


def read_wake(folder):
    """{corner: {time, COLUMNS}} of build/wake/wake_<corner>.dat."""
    return {corner: wrdata.read(Path(folder) / f"wake_{corner}.dat", names=WAKE_NAMES, min_rows=2)
            for corner in CORNERS}


def number(text, path, line):
    """A cell of the sweep: a float, NaN when empty (a miss without a value)."""
    if not text.strip():
        return math.nan
    try:
        return float(text)
    except ValueError:
        raise MeasError(f"{path}: line {line}: '{text}' is not a number") from None


def read_compression(path):
    """{corner: rows sorted by frequency}, each row (freq_ghz, op1db_dbm, pae_pct, ok)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise MeasError(f"{path}: cannot be read ({exc.strerror})") from None
    rows = [(n + 1, text) for n, text in enumerate(lines)
            if text.strip() and not text.lstrip().startswith("#")]
    if not rows or next(csv.reader([rows[0][1]])) != COMPRESSION_HEADER:
        raise MeasError(f"{path}: the header must be {','.join(COMPRESSION_HEADER)}")

    sweep = {corner: [] for corner in CORNERS}
    for n, text in rows[1:]:
        cells = next(csv.reader([text]))
        if len(cells) != len(COMPRESSION_HEADER):
            raise MeasError(f"{path}: line {n} has {len(cells)} cells, "
                            f"the header {len(COMPRESSION_HEADER)}")
        corner, status = cells[0], cells[6].strip()
        if corner not in sweep:
            raise MeasError(f"{path}: line {n}: unknown corner '{corner}'")
        freq = number(cells[1], path, n)
        if math.isnan(freq):
            raise MeasError(f"{path}: line {n} has no frequency")
        sweep[corner].append((freq, number(cells[3], path, n), number(cells[5], path, n),
                              status == COMPRESSION_OK))
    for corner, points in sweep.items():
        if not points:
            raise MeasError(f"{path}: no row at {corner}")
        points.sort()
    return sweep


# ---- plots ---------------------------------------------------------------------
def figure(rows, height):
    """A figure of rows axes sharing x, 800 px wide."""
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=(WIDTH, height), layout="constrained",
                             squeeze=False)
    return fig, list(axes[:, 0])


def shade_band(ax):
    """The 3.1-4.8 GHz band behind the curves."""
    ax.axvspan(band.BAND_LO / 1e9, band.BAND_HI / 1e9, color=BAND_SHADE, lw=0, zorder=0)


def line(ax, corner, x, y, **extra):
    """One corner's curve in its colour and dash."""
    colour, dash = CORNERS[corner]
    ax.plot(x, y, color=colour, ls=dash, lw=LINE_WIDTH, label=corner, **extra)


def save(fig, out, name):
    """Write out/name.png with the corners' legend above the axes, and report its size.

    The picture is cut to a palette of PALETTE colours, which keeps it to tens of kB.
    """
    handles, labels = fig.axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, ncol=len(labels), loc="outside upper center")
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    plt.close(fig)
    path = Path(out) / f"{name}.png"
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    width, height = (fig.get_size_inches() * DPI).round().astype(int)
    print(f"wrote {path}: {width} x {height} px, {path.stat().st_size / 1024:.0f} kB")


def cover(freq, lo, hi):
    """The points from the last at or below lo to the first at or above hi.

    The log sweep's grid drifts off the decades (10.02 GHz, not 10), so the curve
    runs to the axis edge only with one point beyond each end.
    """
    first = max(np.searchsorted(freq, lo, side="right") - 1, 0)
    last = min(np.searchsorted(freq, hi, side="left"), freq.size - 1)
    return slice(first, last + 1)


def plot_sparams(networks, out):
    """|S11|, |S21|, |S22| in dB over 1-10 GHz."""
    fig, axes = figure(3, 6.0)
    for ax, (i, j), label in zip(axes, ((1, 0), (0, 0), (1, 1)), ("|S21|", "|S11|", "|S22|")):
        shade_band(ax)
        for corner, net in networks.items():
            span = cover(net.f, *SPAN_SP)
            line(ax, corner, net.f[span] / 1e9, band.db20(net.s[span, i, j]))
        ax.set_ylabel(f"{label} (dB)")
    axes[-1].set_xlim(SPAN_SP[0] / 1e9, SPAN_SP[1] / 1e9)
    axes[-1].set_xlabel("frequency (GHz)")
    save(fig, out, "sparams")


def band_points(freq):
    """Mask of the linear sweep's points: 3.1-4.8 GHz on the 25 MHz grid."""
    steps = (freq - band.BAND_LO) / LIN_STEP
    on_grid = np.abs(steps - np.round(steps)) * LIN_STEP <= band.F_TOL
    return on_grid & band.in_band(freq, band.BAND_LO, band.BAND_HI)


def plot_group_delay(networks, out):
    """S21 group delay over the band, in ps, from the linear sweep's points."""
    fig, (ax,) = figure(1, 3.2)
    for corner, net in networks.items():
        lin = band_points(net.f)
        line(ax, corner, net.f[lin] / 1e9, sparams.group_delay(net.f[lin], net.s[lin, 1, 0]) * 1e12)
    ax.set_xlim(band.BAND_LO / 1e9, band.BAND_HI / 1e9)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 group delay (ps)")
    save(fig, out, "group_delay")


def plot_mu(networks, out):
    """Edwards-Sinsky mu over 0.1-20 GHz, both axes logarithmic, mu = 1 drawn."""
    fig, (ax,) = figure(1, 3.2)
    shade_band(ax)
    ax.axhline(1.0, color="0.4", lw=0.8)
    for corner, net in networks.items():
        line(ax, corner, net.f / 1e9, sparams.mu(net.s))
    ax.set_xscale("log")
    ax.set_yscale("log")
    for axis, ticks in ((ax.xaxis, MU_FREQ_TICKS), (ax.yaxis, MU_TICKS)):
        axis.set_major_locator(FixedLocator(ticks))
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())
    ax.set_xlim(band.STAB_LO / 1e9, band.STAB_HI / 1e9)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("stability factor mu")
    save(fig, out, "mu")


def plot_compression(sweep, out):
    """OP1dB and PAE at OP1dB over the band; a miss with a value is marked x."""
    fig, axes = figure(2, 4.6)
    for ax, column, label in zip(axes, (1, 2), ("OP1dB (dBm)", "PAE at OP1dB (%)")):
        misses = []
        for corner, points in sweep.items():
            freq = np.array([p[0] for p in points])
            value = np.array([p[column] for p in points])
            ok = np.array([p[3] for p in points])
            line(ax, corner, freq, np.where(ok, value, np.nan), marker=".", ms=4)
            misses += [(corner, f, v) for f, v in zip(freq[~ok], value[~ok])]

        # misses last, so that the legend lists the corners first
        for k, (corner, f, v) in enumerate(misses):
            ax.plot(f, v, "x", color=CORNERS[corner][0], ms=6, label="miss" if k == 0 else None)
        ax.set_ylabel(label)
    axes[-1].set_xlim(band.BAND_LO / 1e9 - 0.05, band.BAND_HI / 1e9 + 0.05)
    axes[-1].set_xlabel("frequency (GHz)")
    save(fig, out, "compression")


def plot_startup(traces, out):
    """I_ref from zero supply, in uA against us."""
    fig, (ax,) = figure(1, 3.2)
    for corner, (time, iref) in traces.items():
        line(ax, corner, time * 1e6, iref * 1e6)
    ax.set_xlim(0, T_END * 1e6)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("I_ref (uA)")
    save(fig, out, "startup")


def plot_wake(traces, out):
    """pd, the 4 GHz envelope and the supply current around pd's fall, per period.

    The envelope is in dB from its mean over the wake window's last 10 ns, the
    settled value that the wake_ns figure is judged against.
    """
    fig, axes = figure(3, 6.0)
    axes[1].axhspan(-wake.WAKE_BAND_DB, wake.WAKE_BAND_DB, color=BAND_SHADE, lw=0, zorder=0)
    for corner, trace in traces.items():
        time = trace["time"]
        t_fall, t_quiet, _ = wake.edges(time, trace["vpd"])
        start = t_fall - WAKE_LEAD
        periods = math.floor((t_quiet - start) * wake.F0 + tran.PERIOD_SLACK)
        centres = (start + (np.arange(periods) + 0.5) / wake.F0 - t_fall) * 1e9

        shown = (time >= start) & (time <= t_quiet)
        amplitude = tran.envelope(time, trace["vout"], wake.F0, start, periods)
        settled = amplitude[-round(wake.SETTLED_SPAN * wake.F0):].mean()
        current = tran.period_means(time, -trace["ivdd"], wake.F0, start, periods)
        line(axes[0], corner, (time[shown] - t_fall) * 1e9, trace["vpd"][shown])
        line(axes[1], corner, centres, band.db20(amplitude / settled))
        line(axes[2], corner, centres, current * 1e3)
    axes[0].set_ylabel("pd (V)")
    axes[1].set_ylabel("4 GHz output (dB)")
    axes[1].set_ylim(WAKE_FLOOR_DB, 3)
    axes[2].set_ylabel("supply current (mA)")
    axes[-1].set_xlim(-WAKE_LEAD * 1e9, wake.WAKE_WINDOW * 1e9)
    axes[-1].set_xlabel("time from pd falling (ns)")
    save(fig, out, "wake")


# ---- command -------------------------------------------------------------------
PLOTS = ("sparams", "group_delay", "mu", "startup", "wake", "compression")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    parser.add_argument("plots", nargs="*",
                        help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--touchstone", default="build/touchstone", help="folder of the .s2p files")
    parser.add_argument("--startup", default="build/startup", help="folder of the startup traces")
    parser.add_argument("--wake", default="build/wake", help="folder of the wake traces")
    parser.add_argument("--compression", default="results/compression_sweep.csv",
                        help="the compression sweep")
    parser.add_argument("--out", default="doc/img", help="folder of the PNGs")
    args = parser.parse_args(argv)
    wanted = args.plots or PLOTS
    unknown = sorted(set(wanted) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    plt.rcParams.update(STYLE)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        if {"sparams", "group_delay", "mu"} & set(wanted):
            networks = read_touchstone(args.touchstone)
        for name in wanted:
            if name == "sparams":
                plot_sparams(networks, args.out)
            elif name == "group_delay":
                plot_group_delay(networks, args.out)
            elif name == "mu":
                plot_mu(networks, args.out)
            elif name == "startup":
                plot_startup(read_startup(args.startup), args.out)
            elif name == "wake":
                plot_wake(read_wake(args.wake), args.out)
            else:
                plot_compression(read_compression(args.compression), args.out)
    except MeasError as exc:
        print(f"error: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
