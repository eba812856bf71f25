# ------------------------------------------------------------------------------
# test_fit.py: model fit on synthesised block runs
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rfmeas import MeasError, fit

CASES = Path(__file__).parent / "cases"
F0 = 4e9
WINDOW = (4e-9, 8e-9)

# ---- known parameters --------------------------------------------------------------
KNOWN = {"rin": 47.0, "cin": 6e-12, "a1": 3.0, "fp1": 7e9, "g2": 0.09, "fp2": 8e9,
         "rout": 90.0, "cout": 0.2e-12, "isat": 0.03, "p": 1.8, "iq": 0.035, "k": -0.2}
VIN = np.geomspace(0.01, 0.6, 12)   # V at rfin
FREQ = np.linspace(0.1e9, 20e9, 200)  # Hz, the block runs' grid

# Tolerances stated for the fit: exact forms within 0.1%, searched ones as below.
TOL_EXACT = 1e-3
TOL_POLE = 0.02
TOL_ISAT = 0.03
TOL_P = 0.08
TOL_K = 0.02


def write(path, names, columns):
    """A wrdata file: scale and vectors, a complex vector as two columns under one name."""
    header, data = [], []
    for name, column in zip(names, columns):
        if np.iscomplexobj(column):
            header += [name, name]
            data += [column.real, column.imag]
        else:
            header.append(name)
            data.append(np.asarray(column, dtype=float))
    rows = np.column_stack(data)
    lines = [" ".join(header)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sine_run(path, names, amplitudes, supply):
    t = np.arange(0, 8e-9 + 1e-15, 2.5e-12)
    columns = [t] + [a * np.sin(2 * np.pi * F0 * t) for a in amplitudes] + [np.full(t.size, -supply)]
    write(path, ("time", *names, "i(vdd)"), columns)


def synthesise(folder, known=KNOWN):
    """The block files of a chain built from known."""
    f = FREQ
    s = 2j * np.pi * f
    zin = known["rin"] + 1 / (s * known["cin"])
    vin = zin / (zin + 50)
    a1 = known["a1"] / (1 + s / (2 * np.pi * known["fp1"]))
    load = 1 / 50 + 1 / known["rout"] + s * known["cout"]
    a2 = known["g2"] / (1 + s / (2 * np.pi * known["fp2"])) / load
    zout = 1 / (1 / known["rout"] + s * known["cout"])
    write(folder / fit.DRIVER_OP, ("index", "iq", "iref", "i1", "i3"),
          [np.zeros(1), *(np.full(1, v) for v in (known["iq"], 64e-6, 6e-3, 28e-3))])
    write(folder / fit.DRIVER_AC, ("frequency", "v(rfin)", "v(d3)"), [f, vin, a1 * vin])
    write(folder / fit.POWER_AC, ("frequency", "v(d3)", "v(rfout)"), [f, np.ones(f.size) + 0j, a2])
    write(folder / fit.POWER_OUT, ("frequency", "v(rfout)"), [f, zout / (zout + 50)])

    w0 = 2j * np.pi * F0
    a1_0 = abs(known["a1"] / (1 + w0 / (2 * np.pi * known["fp1"])))
    g2_0 = abs(known["g2"] / (1 + w0 / (2 * np.pi * known["fp2"])))
    load0 = abs(1 / 50 + 1 / known["rout"] + w0 * known["cout"])
    out_current = fit.rapp_fundamental(g2_0 * a1_0 * VIN, known["isat"], known["p"])
    for k, v in enumerate(VIN):
        supply = known["iq"] + known["k"] * 2 / math.pi * out_current[k]
        sine_run(folder / fit.DRIVER_TRAN.format(k), ("v(rfin)", "v(d3)"), (v, a1_0 * v), supply)
        sine_run(folder / fit.POWER_TRAN.format(k), ("v(d3)", "v(rfout)"),
                 (a1_0 * v, out_current[k] / load0), known["iq"])


@pytest.fixture
def blocks(tmp_path):
    synthesise(tmp_path)
    return tmp_path


def fitted(folder):
    return fit.parameters(fit.read_blocks(folder, VIN.size, F0, WINDOW), F0)


# ---- recovery -------------------------------------------------------------------------
def test_known_parameters_are_fitted_back(blocks):
    got = fitted(blocks)
    assert got["rin"] == pytest.approx(KNOWN["rin"], rel=TOL_EXACT)
    assert got["cin"] == pytest.approx(KNOWN["cin"], rel=TOL_EXACT)
    assert got["lin"] == 0
    assert got["rout"] == pytest.approx(KNOWN["rout"], rel=TOL_EXACT)
    assert got["lout"] == 0
    assert got["cout"] == pytest.approx(KNOWN["cout"], rel=TOL_EXACT)
    assert got["fp1"] == pytest.approx(KNOWN["fp1"], rel=TOL_POLE)
    assert got["fp2"] == pytest.approx(KNOWN["fp2"], rel=TOL_POLE)
    assert got["gm"] == pytest.approx(KNOWN["a1"] * KNOWN["g2"], rel=TOL_POLE)
    assert got["isat"] == pytest.approx(KNOWN["isat"], rel=TOL_ISAT)
    assert got["p"] == pytest.approx(KNOWN["p"], rel=TOL_P)
    assert got["iq"] == pytest.approx(KNOWN["iq"], rel=TOL_EXACT)
    assert got["k"] == pytest.approx(KNOWN["k"], rel=TOL_K)


def test_inductive_input_takes_series_l():
    rin, lin, cin = fit.input_port(50 + 20j, F0)
    w = 2 * math.pi * F0
    assert rin == 50
    assert w * lin - 1 / (w * cin) == pytest.approx(20, rel=1e-9)


def test_inductive_output_takes_series_l():
    rout, lout, cout = fit.output_port(100 + 25j, F0)
    assert (rout, cout) == (100, 0)
    assert 1 / fit.output_admittance(F0, rout, lout, cout) == pytest.approx(100 + 25j, rel=1e-12)


def test_pole_fit_stops_after_the_first_roll_off():
    gain = 1 / (1 + 1j * FREQ / 6e9) ** 3
    span = fit.roll_off_span(FREQ, gain, F0)
    top = FREQ[span].max()
    assert FREQ[span].min() == pytest.approx(3.1e9)
    drop = 20 * np.log10(np.abs(gain) / abs(gain[np.argmin(abs(FREQ - F0))]))
    assert drop[FREQ == top][0] <= -fit.ROLL_OFF_DB < drop[FREQ < top][-1]


def test_compression_point_is_interpolated():
    pavail = np.arange(-20.0, 11.0)
    gain = 15 - np.clip(pavail + 5, 0, None) * 0.25   # 1 dB down at -1 dBm available
    pout = pavail + gain
    op1db, psat, pae = fit.compression(pavail, pout, np.full(pavail.size, 1e-4), np.full(pavail.size, 0.06))
    assert op1db == pytest.approx(-1 + 14, abs=1e-9)
    assert psat == pytest.approx(pout.max())
    assert pae == pytest.approx(100 * (10 ** 1.3 * 1e-3 - 1e-4) / 0.06, rel=1e-9)


# ---- refusals -------------------------------------------------------------------------
def test_flat_stage_has_no_pole_to_fit():
    with pytest.raises(MeasError, match="no 6 dB of roll-off"):
        fit.pole(FREQ, np.full(FREQ.size, 2.0 + 0j), F0)


def test_pole_at_the_search_bound_fails(tmp_path):
    synthesise(tmp_path, {**KNOWN, "fp1": 0.2e9})
    with pytest.raises(MeasError, match="fp1 = .* sits at the fit's bound"):
        fitted(tmp_path)


def test_hard_limiter_puts_rapp_p_at_its_bound():
    linear = np.geomspace(0.001, 0.1, 12)
    with pytest.raises(MeasError, match="p = .* sits at the fit's bound"):
        fit.fit_rapp(linear, np.minimum(linear, 0.02))


def test_garbled_block_file_fails(blocks):
    shutil.copy(CASES / "bad_garbled.dat", blocks / fit.POWER_AC)
    with pytest.raises(MeasError, match="garbled"):
        fitted(blocks)


def test_missing_drive_level_fails(blocks):
    (blocks / fit.POWER_TRAN.format(3)).unlink()
    with pytest.raises(MeasError, match="missing"):
        fitted(blocks)


def test_no_compression_in_sweep_fails():
    pavail = np.arange(-20.0, 0.0)
    with pytest.raises(MeasError, match="no 1 dB point"):
        fit.compression(pavail, pavail + 15, np.zeros(pavail.size), np.ones(pavail.size))


def test_power_stage_at_another_level_fails(blocks):
    sine_run(blocks / fit.POWER_TRAN.format(5), ("v(d3)", "v(rfout)"), (0.5, 0.5), KNOWN["iq"])
    with pytest.raises(MeasError, match="is not the driver's"):
        fitted(blocks)


def test_driver_harmonics_are_read_with_phase(blocks):
    tones = fit.driver_harmonics(blocks, VIN.size, F0, WINDOW)
    assert len(tones) == VIN.size and len(tones[0]) == fit.HARMONICS
    assert np.angle(tones[0][0]) == pytest.approx(-np.pi / 2, abs=1e-6)   # a sine is cos - 90 deg
    assert abs(tones[0][1]) < 1e-9
