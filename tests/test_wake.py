# ------------------------------------------------------------------------------
# test_wake.py: tests of the wake bench's figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import parse_figures, run_cli
from rfmeas import MeasError, benches, wake, wrdata
from rfmeas.cli import main
from test_cli import assert_refused

DECK = "wake_clean.sp"
T_FALL = 3.00005e-6
T_RISE = 3.12005e-6

# ---- the stand-in's figures --------------------------------------------------
WAKE_NS   = 10 * math.log(0.98 / (1 - 10 ** (-1 / 20)))
SLEEP_NS  = 5 * math.log(60 / (0.1 * 60.6 - 0.6))
VCAS_NS   = 5 * math.log(110)
VCAS3_NS  = 3 * math.log(80)


@pytest.fixture(scope="module")
def clean_read(deck_run):
    return wrdata.read(deck_run(DECK) / benches.WAKE_FILE, names=benches.WAKE_NAMES)


@pytest.fixture
def clean(clean_read):
    """{time, COLUMNS} of the stand-in deck, a fresh copy for each test."""
    return {name: values.copy() for name, values in clean_read.items()}


def write(folder, trace, names=benches.WAKE_NAMES):
    """trace's columns as a wrdata file in folder, as ngspice writes it."""
    columns = np.column_stack([trace[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{x: .15e}" for x in row) for row in columns]
    (folder / benches.WAKE_FILE).write_text("\n".join(lines) + "\n")
    return folder


def figures_of(trace):
    """Figures of a trace edited in memory; the file's own checks are tested apart."""
    return wake.figures(trace)


def after(trace, t0):
    return trace["time"] > t0


# ---- a clean wake ------------------------------------------------------------
def test_clean_wake_from_ngspice(deck_run):
    status, out = run_cli("wake", env={"SIGNOFF_DIR": str(deck_run(DECK))})
    assert status == 0, out
    fig = parse_figures(out)
    assert list(fig) == list(wake.NAMES)
    assert fig["wake_ns"] == pytest.approx(WAKE_NS, abs=0.05)
    assert fig["pd_current_ma"] == pytest.approx(0.6, rel=1e-4)
    assert fig["active_current_ma"] == pytest.approx(60.6, rel=1e-4)
    assert fig["sleep_ns"] == pytest.approx(SLEEP_NS, abs=0.05)
    assert fig["vg1_drift_mv"] == pytest.approx(5.0, abs=0.01)
    assert fig["vg3_drift_mv"] == pytest.approx(12.0, abs=0.01)
    assert fig["vcas_settle_ns"] == pytest.approx(VCAS_NS, abs=0.02)
    assert fig["vcas3_settle_ns"] == pytest.approx(VCAS3_NS, abs=0.02)


def test_edges_found_from_pd(clean):
    t_fall, t_quiet, t_rise = wake.edges(clean["time"], clean["vpd"])
    assert t_fall == pytest.approx(T_FALL, abs=1e-13)
    assert t_quiet == pytest.approx(3.12001e-6, abs=1e-13)
    assert t_rise == pytest.approx(T_RISE, abs=1e-13)


def test_output_already_awake_gives_zero(clean):
    """A tone that pd never gated is within the band from the fall."""
    t = clean["time"]
    clean["vout"] = 0.178 * np.sin(2 * np.pi * wake.F0 * t)
    assert figures_of(clean)["wake_ns"] == 0.0


# ---- settling -----------------------------------------------------------------
def test_settle_interpolates_the_last_exit():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert wake.settle(t, np.array([5.0, 0.0, 3.0, 0.0, 0.5]), 1.0, 0.0) == pytest.approx(8 / 3)
    assert wake.settle(t, np.array([0.0, 0.2, 0.9, 0.1, 1.0]), 1.0, 0.0) == 0.0
    assert wake.settle(t, np.array([5.0, 0.0, 0.0, 0.0, 1.5]), 1.0, 0.0) is None
    assert wake.settle(t, np.array([5.0, 0.0, 0.0, 0.0, 1.5]), 2.0, 0.5) == pytest.approx(0.1)


# ---- outputs that never settle -----------------------------------------------
@pytest.mark.parametrize("shape", ["still rising", "ringing", "rising at the end"])
def test_unsettled_output_gives_the_window(clean, shape):
    """Still moving over the last 10 ns, or (ringing) steady on average but out of band."""
    x = np.clip(clean["time"] - T_FALL, 0.0, None)
    gain = {"still rising": 0.2 + x / 120e-9,
            "ringing": 1 + 0.5 * np.sin(2 * np.pi * x / 2.5e-9),
            "rising at the end": 1 + 9 * np.exp((x - 119.96e-9) / 1e-9)}[shape]
    clean["vout"] = clean["vout"] * gain
    assert figures_of(clean)["wake_ns"] == pytest.approx(120.0)


@pytest.mark.parametrize("scale", [0.1, 0.0])
def test_dead_output_gives_the_window(clean, scale):
    """Under 0 dB gain (17.8 mV, or nothing) the output is dead, though flat."""
    clean["vout"] = clean["vout"] * scale
    fig = figures_of(clean)
    assert fig["wake_ns"] == pytest.approx(120.0)
    assert fig["sleep_ns"] == pytest.approx(SLEEP_NS, abs=0.05)


def test_late_wake_is_measured_not_clipped(clean):
    """An output that wakes 90 ns late still gives its time."""
    t = clean["time"]
    clean["vout"] = np.where(t < T_FALL + 90e-9, 0.01, 1.0) * clean["vout"]
    assert figures_of(clean)["wake_ns"] == pytest.approx(90.0, abs=0.3)


# ---- supply current ----------------------------------------------------------
def test_current_that_never_falls_gives_the_sleep_window(clean):
    clean["ivdd"][after(clean, T_RISE)] = -60.6e-3
    fig = figures_of(clean)
    assert fig["sleep_ns"] == pytest.approx(50.0)
    assert fig["active_current_ma"] == pytest.approx(60.6, rel=1e-4)


def test_supply_current_printed_positive(clean):
    """ngspice's i(vdd) is negative while the supply delivers."""
    fig = figures_of(clean)
    assert fig["pd_current_ma"] > 0 and fig["active_current_ma"] > 0


def test_power_down_that_draws_the_active_current(clean):
    """A slip that keeps the power stage on shows in pd_current_ma, with a figure."""
    t = clean["time"]
    clean["ivdd"] = np.where(t < T_FALL, -45e-3, clean["ivdd"])
    assert figures_of(clean)["pd_current_ma"] == pytest.approx(45.0, rel=1e-4)


# ---- bias lines --------------------------------------------------------------
def test_drift_is_unsigned(clean):
    clean["vg1"] = clean["vg1"] - np.where(after(clean, T_FALL), 30e-3, 0.0)
    assert figures_of(clean)["vg1_drift_mv"] == pytest.approx(25.0, abs=0.01)


def test_line_still_moving_gives_the_window(clean):
    x = np.clip(clean["time"] - T_FALL, 0.0, None)
    clean["vcas"] = 1.1 * (1 - np.exp(-x / 200e-9))
    fig = figures_of(clean)
    assert fig["vcas_settle_ns"] == pytest.approx(120.0)
    assert fig["vcas3_settle_ns"] == pytest.approx(VCAS3_NS, abs=0.02)


def test_line_ripple_at_the_tone_is_averaged(clean):
    """26 mV peak to peak of 4 GHz on the line's bypass leaves its settling as it was."""
    clean["vcas3"] = clean["vcas3"] + 13e-3 * np.sin(2 * np.pi * wake.F0 * clean["time"] + 0.3)
    assert figures_of(clean)["vcas3_settle_ns"] == pytest.approx(VCAS3_NS, abs=0.02)


def test_line_that_never_moves_settles_at_once(clean):
    clean["vcas3"] = np.full_like(clean["vcas3"], 0.8)
    assert figures_of(clean)["vcas3_settle_ns"] == 0.0


# ---- refusals ----------------------------------------------------------------
def test_missing_column_is_refused(tmp_path, capsys, clean):
    write(tmp_path, clean, names=benches.WAKE_NAMES[:-1])
    assert_refused(main(["wake", str(tmp_path)]), capsys.readouterr().out, "vcas3")


def test_missing_file_is_refused(tmp_path, capsys):
    assert_refused(main(["wake", str(tmp_path)]), capsys.readouterr().out, "missing", "wake.dat")


def test_truncated_file_is_refused(tmp_path, capsys, clean):
    text = (write(tmp_path, clean) / benches.WAKE_FILE).read_text()
    (tmp_path / benches.WAKE_FILE).write_text(text[: len(text) * 2 // 3 + 5])
    assert_refused(main(["wake", str(tmp_path)]), capsys.readouterr().out, "truncated")


def test_garbled_file_is_refused(tmp_path, capsys, clean):
    lines = (write(tmp_path, clean) / benches.WAKE_FILE).read_text().splitlines(keepends=True)
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-0", "#-0", 1)
    (tmp_path / benches.WAKE_FILE).write_text("".join(lines))
    assert_refused(main(["wake", str(tmp_path)]), capsys.readouterr().out, "garbled")


@pytest.mark.parametrize("t_end", [3.15e-6, 3.1e-6, 2.5e-6])
def test_trace_cut_short_is_refused(clean, t_end):
    """Cut at a line end the file reads; the windows or the rise are missing."""
    keep = clean["time"] <= t_end
    with pytest.raises(MeasError):
        figures_of({k: v[keep] for k, v in clean.items()})


def test_trace_that_starts_late_is_refused(clean):
    keep = clean["time"] >= 2.96e-6
    with pytest.raises(MeasError, match="outside the trace"):
        figures_of({k: v[keep] for k, v in clean.items()})


@pytest.mark.parametrize("level", [0.0, 1.8])
def test_pd_without_an_edge_is_refused(tmp_path, capsys, clean, level):
    clean["vpd"] = np.where(clean["time"] >= wake.T_RAMP, level, clean["vpd"])
    assert_refused(main(["wake", str(write(tmp_path, clean))]), capsys.readouterr().out,
                   "no edge")


def test_pd_edge_out_of_place_is_refused(clean):
    t = clean["time"]
    clean["vpd"] = np.interp(t - 5e-9, t, clean["vpd"])
    with pytest.raises(MeasError, match="not within"):
        figures_of(clean)


def test_pd_that_bounces_is_refused(clean):
    t = clean["time"]
    glitch = (t > 3.06e-6) & (t < 3.061e-6)
    clean["vpd"] = np.where(glitch, 1.8, clean["vpd"])
    with pytest.raises(MeasError, match="falls 2 and rises 2"):
        figures_of(clean)
