# ------------------------------------------------------------------------------
# test_power_down.py: power-down fit on a synthesised block run
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rfmeas import MeasError, fit

# ---- a block run with known time constants ---------------------------------------
T_AFTER = 1e-6                 # s, supply ramp
T_FALL = 3e-6                  # s, pd's 50% fall
T_RISE = 3.2e-6                # s, pd's 50% rise
EDGE = 100e-12                 # s
TAU_WAKE = 14e-9               # s
TAU_SLEEP = 3e-9               # s
ACTIVE = 35e-3                 # A, I1 + I3
IQ_PD = 0.9e-3                 # A, supply current in power-down
VDD = 1.8                      # V
T = np.arange(0, 3.26e-6, 0.1e-9)

# wake: pd falling to I1 + I3 within 1 dB, read as a gain
ONE_DB = -math.log(1 - 10 ** (-1 / 20))


def pd_wave(t, fall=T_FALL, rise=T_RISE):
    """pd high from the ramp on, one 100 ps fall and one 100 ps rise, 50% at fall and rise."""
    ramp = np.clip(t / T_AFTER, 0, 1)
    down = np.clip((t - fall + EDGE / 2) / EDGE, 0, 1) - np.clip((t - rise + EDGE / 2) / EDGE, 0, 1)
    return VDD * ramp * (1 - down)


def stage_current(t, tau_wake=TAU_WAKE, tau_sleep=TAU_SLEEP, down=0.0):
    """One pole up from pd's fall, one pole down from its rise."""
    up = np.where(t > T_FALL, 1 - np.exp(-np.clip(t - T_FALL, 0, None) / tau_wake), 0.0)
    at_rise = 1 - math.exp(-(T_RISE - T_FALL) / tau_wake)
    up = np.where(t > T_RISE, at_rise * np.exp(-np.clip(t - T_RISE, 0, None) / tau_sleep), up)
    return down + (ACTIVE - down) * up


def fitted(stages, vpd=None):
    vpd = pd_wave(T) if vpd is None else vpd
    return fit.power_down(T, vpd, stages, IQ_PD + stages, T_AFTER)


# ---- recovery -------------------------------------------------------------------------
def test_time_constants_and_standby_current_are_fitted_back():
    got = fitted(stage_current(T))
    assert got["tau_wake"] == pytest.approx(TAU_WAKE, rel=0.01)
    assert got["tau_sleep"] == pytest.approx(TAU_SLEEP, rel=0.02)
    assert got["iq_pd"] == pytest.approx(IQ_PD, rel=1e-6)
    assert got["active"] == pytest.approx(ACTIVE, rel=1e-6)


def test_block_wake_is_one_db_of_the_rise():
    got = fitted(stage_current(T))
    assert got["wake_s"] == pytest.approx(ONE_DB * TAU_WAKE, rel=0.01)


def test_edges_are_found_at_half_swing():
    t_fall, t_quiet, t_rise = fit.pd_edges(T, pd_wave(T), T_AFTER)
    assert t_fall == pytest.approx(T_FALL, abs=1e-12)
    assert t_rise == pytest.approx(T_RISE, abs=1e-12)
    assert T_RISE - EDGE <= t_quiet < T_RISE   # the 10% point, on a 0.1 ns grid


# ---- refusals -------------------------------------------------------------------------
def test_stages_that_never_wake_fail():
    with pytest.raises(MeasError, match="never wake"):
        fitted(np.full(T.size, 1e-6))


def test_stages_that_never_sleep_fail():
    with pytest.raises(MeasError, match="never sleep"):
        fitted(stage_current(T, down=0.3 * ACTIVE))


def test_stages_still_rising_at_the_end_of_the_window_fail():
    with pytest.raises(MeasError, match="still moves"):
        fitted(stage_current(T, tau_wake=150e-9))


def test_stages_that_stay_up_after_pd_rises_fail():
    with pytest.raises(MeasError, match="does not fall"):
        fitted(stage_current(T, tau_sleep=1e-3))


def test_pd_that_never_rises_fails():
    with pytest.raises(MeasError, match="never rises"):
        fitted(stage_current(T), pd_wave(T, rise=1.0))


def test_pd_without_an_edge_fails():
    with pytest.raises(MeasError, match="no edge"):
        fitted(stage_current(T), np.full(T.size, VDD))
