# ------------------------------------------------------------------------------
# test_sparams.py: tests of S-parameters, group delay and mu
# ------------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from rfmeas import MeasError, wrdata
from rfmeas.band import db20
from rfmeas.band import BAND_HI, BAND_LO
from rfmeas.sparams import delta, gd_variation, group_delay, mu, network, s_matrix


def two_port(folder, sweep):
    """skrf Network of a test deck's run folder; sweep is 'lin' or 'log'."""
    return network(wrdata.read(folder / f"sp_p1_{sweep}.dat"),
                   wrdata.read(folder / f"sp_p2_{sweep}.dat"))


# ---- matched through ---------------------------------------------------------
@pytest.mark.parametrize("sweep", ["lin", "log"])
def test_through(deck_run, sweep):
    net = two_port(deck_run("through.sp"), sweep)
    s = net.s
    assert net.z0[0, 0] == 50
    assert np.all(db20(s[:, 0, 0]) < -100) and np.all(db20(s[:, 1, 1]) < -100)
    np.testing.assert_allclose(db20(s[:, 1, 0]), 0.0, atol=1e-9)
    np.testing.assert_allclose(db20(s[:, 0, 1]), 0.0, atol=1e-9)
    np.testing.assert_allclose(group_delay(net.f, s[:, 1, 0]), 0.0, atol=1e-15)
    # |S12 S21| = 1 alone fills the denominator: a lossless through never exceeds mu = 1
    np.testing.assert_allclose(mu(s), 1.0, atol=1e-9)


# ---- 6 dB attenuator ---------------------------------------------------------
@pytest.mark.parametrize("sweep", ["lin", "log"])
def test_attenuator(deck_run, sweep):
    s = two_port(deck_run("atten6db.sp"), sweep).s
    np.testing.assert_allclose(db20(s[:, 1, 0]), -6.02, atol=0.05)
    np.testing.assert_allclose(db20(s[:, 1, 0]), -20 * np.log10(2), atol=1e-6)
    np.testing.assert_allclose(s[:, 0, 1], s[:, 1, 0], atol=1e-12)  # reciprocal
    assert np.all(db20(s[:, 0, 0]) < -40) and np.all(db20(s[:, 1, 1]) < -40)
    # Delta = -0.25, mu = 1 / 0.25
    np.testing.assert_allclose(delta(s), -0.25, atol=1e-9)
    np.testing.assert_allclose(mu(s), 4.0, rtol=1e-9)


# ---- delay line --------------------------------------------------------------
@pytest.mark.parametrize("sweep", ["lin", "log"])
def test_delay_line(deck_run, sweep):
    net = two_port(deck_run("delay100ps.sp"), sweep)
    s21 = net.s[:, 1, 0]
    gd = group_delay(net.f, s21)
    np.testing.assert_allclose(gd, 100e-12, atol=1e-12)
    # conjugate: a phase advance
    np.testing.assert_allclose(group_delay(net.f, np.conj(s21)), -100e-12, atol=1e-12)
    # skrf's group delay agrees
    np.testing.assert_allclose(gd, net.s21.group_delay[:, 0, 0].real, rtol=1e-9)
    np.testing.assert_allclose(mu(net.s), 1.0, atol=1e-9)
    assert gd_variation(net.f, gd, BAND_LO, BAND_HI) < 1e-12


def test_gd_variation_is_half_the_spread_in_band():
    f = np.array([3.0e9, 3.1e9, 4.0e9, 4.8e9, 5.0e9])
    gd = np.array([900e-12, 100e-12, 160e-12, 120e-12, -50e-12])
    assert gd_variation(f, gd, BAND_LO, BAND_HI) == pytest.approx(30e-12)


def test_log_sweep_of_the_delay_line_wraps_the_phase(deck_run):
    """Up to 20 GHz the 100 ps line turns 4 pi: the delay holds only if unwrapped."""
    net = two_port(deck_run("delay100ps.sp"), "log")
    assert np.ptp(np.angle(net.s[:, 1, 0])) > 6.0
    assert net.f[-1] == 20e9


def test_runs_on_different_grids_raise(deck_run):
    folder = deck_run("atten6db.sp")
    with pytest.raises(MeasError, match="different frequency points"):
        network(wrdata.read(folder / "sp_p1_lin.dat"), wrdata.read(folder / "sp_p2_log.dat"))


def test_real_port_voltages_raise():
    f = np.array([1e9, 2e9])
    run = {"frequency": f, "v(p1)": np.zeros(2), "v(p2)": np.zeros(2)}
    with pytest.raises(MeasError, match="not from an .ac run"):
        s_matrix(run, run)


def test_group_delay_refuses_bad_grids():
    with pytest.raises(MeasError, match="at least 3"):
        group_delay([1e9, 2e9], [1, 1j])
    with pytest.raises(MeasError, match="rising"):
        group_delay([1e9, 3e9, 2e9], [1, 1j, -1])


# ---- mu on hand-made two-ports -----------------------------------------------
def s_of(s11, s12, s21, s22):
    """A one-point S array of shape (1, 2, 2)."""
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_mu_hand_made_stable():
    # Delta = 0.25 - 0.2 = 0.05; |S22 - Delta S11*| = |0.5 - 0.025| = 0.475;
    # |S12 S21| = 0.2; mu = 0.75 / 0.675 = 10/9.
    assert mu(s_of(0.5, 0.1, 2.0, 0.5))[0] == pytest.approx(10 / 9, rel=1e-12)


def test_mu_hand_made_complex_unstable():
    # Delta = 0.6j (-0.3) - 0.2j 3 = -0.78j; Delta S11* = (-0.78j)(-0.6j) = -0.468;
    # |S22 - Delta S11*| = |-0.3 + 0.468| = 0.168; |S12 S21| = 0.6;
    # mu = (1 - 0.36) / 0.768 = 5/6.
    assert mu(s_of(0.6j, 0.2j, 3.0, -0.3))[0] == pytest.approx(5 / 6, rel=1e-12)


def test_mu_without_transmission():
    # denominator zero: an isolated lossless input is not strictly stable
    assert mu(s_of(0.3, 0, 0, 0))[0] == np.inf
    assert mu(s_of(1.0, 0, 0, 0))[0] == 0.0


def test_mu_agrees_with_skrf_rollet_test():
    """skrf has no mu; its Rollet K is there. mu > 1 iff K > 1 and |Delta| < 1."""
    rng = np.random.default_rng(2024)
    n = 2000
    s = (rng.uniform(0, 1.2, (n, 2, 2)) * np.exp(2j * np.pi * rng.uniform(0, 1, (n, 2, 2))))
    s[:, 1, 0] *= 3  # gain, so both outcomes occur
    net = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, n + 1) * 1e6, unit="hz"), s=s)
    m = mu(s)
    rollet = (net.stability > 1) & (np.abs(delta(s)) < 1)
    clear = np.abs(m - 1) > 1e-9
    assert np.array_equal((m > 1)[clear], rollet[clear])
    assert 0 < np.count_nonzero(m > 1) < n
