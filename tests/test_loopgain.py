import math

import numpy as np
import pytest

from wadringclock import loopgain
from wadringclock.loopgain import LoopGainError

DESIGN = {"icp": 61e-6, "kvco": 438e6, "r": 10e3, "c1": 32e-12, "c2": 2e-12, "n": 20}


# UNITY GAIN

def test_unity_gain_of_pure_integrator_pair():
    # with R = 0 the loop is icp kvco / (n C s^2), which crosses 1 at sqrt(icp kvco / (n C)) / (2 pi)
    icp, kvco, c1, c2, n = 50e-6, 500e6, 30e-12, 1e-15, 20
    expected = math.sqrt(icp * kvco / (n * (c1 + c2))) / (2 * math.pi)
    assert loopgain.unity_gain_hz(icp, kvco, 1e-9, c1, c2, n) == pytest.approx(expected, rel=1e-6)


def test_unity_gain_above_the_zero_follows_icp_r():
    # well above the zero and below the pole the gain is icp kvco r b / ((b + 1) n 2 pi f)
    icp, kvco, r, c1, c2, n = 50e-6, 500e6, 10e3, 1e-9, 1e-15, 20
    expected = icp * kvco * r / (n * 2 * math.pi)
    assert loopgain.unity_gain_hz(icp, kvco, r, c1, c2, n) == pytest.approx(expected, rel=1e-3)
    assert loopgain.unity_gain_hz(2 * icp, kvco, r, c1, c2, n) == pytest.approx(2 * expected, rel=1e-3)


def test_design_values_give_about_two_megahertz():
    fc = loopgain.unity_gain_hz(**DESIGN)
    assert 1.9e6 < fc < 2.3e6
    assert 50 < loopgain.phase_margin_deg(**DESIGN) < 70


# BAD INPUT

@pytest.mark.parametrize("name, value", [("icp", 0.0), ("kvco", -438e6), ("c1", float("nan")), ("n", 0)])
def test_bad_parameter_fails(name, value):
    with pytest.raises(LoopGainError, match=name):
        loopgain.unity_gain_hz(**{**DESIGN, name: value})


# STEP RESPONSE

def test_step_error_of_undamped_loop_is_a_cosine():
    # with R = 0 the error is step cos(w t), w^2 = icp kvco / (n C)
    icp, kvco, c1, c2, n = 50e-6, 500e6, 30e-12, 1e-15, 20
    omega = math.sqrt(icp * kvco / (n * (c1 + c2)))
    times = np.linspace(0, 4 * 2 * math.pi / omega, 400)
    expected = 2e-9 * np.cos(omega * times)
    assert loopgain.step_error(times, 2e-9, icp, kvco, 1e-9, c1, c2, n) == pytest.approx(expected, abs=2e-12)


def test_step_error_starts_at_the_step_and_settles():
    times = np.linspace(0, 5e-6, 2001)
    error = loopgain.step_error(times, -2e-9, **DESIGN)
    assert error[0] == pytest.approx(-2e-9, rel=1e-6)
    assert abs(error[-1]) < 2e-12
    assert error.max() > 0


# SETTLING LENGTH

def test_settling_cycles_is_the_first_window_within_the_bound():
    step, f_ref = 1.1e-9, 50e6
    cycles = loopgain.settling_cycles(step, **DESIGN, f_ref=f_ref, bound=50e-12)
    edges = np.arange(1, cycles + 1) / f_ref
    error = np.abs(loopgain.step_error(edges, step, **DESIGN))
    assert np.max(error[-10:]) <= 50e-12
    assert np.max(error[-11:-1]) > 50e-12


def test_settling_cycles_grows_with_the_step_and_a_slower_zero():
    base = loopgain.settling_cycles(1.1e-9, **DESIGN, f_ref=50e6, bound=50e-12)
    assert loopgain.settling_cycles(2.2e-9, **DESIGN, f_ref=50e6, bound=50e-12) > base
    slower = dict(DESIGN, c1=2 * DESIGN["c1"])
    assert loopgain.settling_cycles(1.1e-9, **slower, f_ref=50e6, bound=50e-12) > base


def test_settling_cycles_out_of_reach_fails():
    with pytest.raises(LoopGainError):
        loopgain.settling_cycles(1.1e-9, **DESIGN, f_ref=50e6, bound=1e-15, most=40)


# LOCK POINT

def settling(lock_point, wander=(2e-12, -1e-12, -2e-12, 1e-12, 0.0), cycles=40, step=1.1e-9):
    times = np.arange(cycles + 1) / 50e6
    error = loopgain.step_error(times, step, **DESIGN) + lock_point
    error[0] = step
    error[-len(wander):] += wander
    return times, error


@pytest.mark.parametrize("lock_point", [49e-12, -30e-12, 0.0])
def test_lock_point_is_the_last_error_less_the_step_tail(lock_point):
    times, error = settling(lock_point)
    tail = float(np.mean(loopgain.step_error(times, 1.1e-9, **DESIGN)[-5:]))
    # the tail must be large enough that leaving it out, or taking it with the wrong sign, shows
    assert abs(tail) > 5e-12
    point, settled, found = loopgain.lock_point(times, error, **DESIGN)
    assert found == pytest.approx(tail, abs=1e-16)
    assert settled == pytest.approx(lock_point + tail, abs=1e-16)
    assert point == pytest.approx(lock_point, abs=0.01e-12)


def test_lock_point_over_fewer_edges_sees_the_wander():
    times, error = settling(49e-12)
    point, _, _ = loopgain.lock_point(times, error, **DESIGN, last=1)
    assert point == pytest.approx(49e-12, abs=0.01e-12)
    point, _, _ = loopgain.lock_point(times, error, **DESIGN, last=2)
    assert point == pytest.approx(49e-12 + 0.5e-12, abs=0.01e-12)


@pytest.mark.parametrize("garble, message", [
    ("nan", "finite"),
    ("missing edge", "one period apart"),
    ("late start", "start at the step"),
    ("short", "needs 6 or more"),
    ("no step", "is zero"),
    ("unequal", "equal-length"),
    ("bad gain", "kvco"),
])
def test_lock_point_fails_on_garbled_runs(garble, message):
    times, error = settling(49e-12)
    values = dict(DESIGN)
    if garble == "nan":
        error[-2] = np.nan
    elif garble == "missing edge":
        times, error = np.delete(times, 20), np.delete(error, 20)
    elif garble == "late start":
        times = times + 20e-9
    elif garble == "short":
        times, error = times[:5], error[:5]
    elif garble == "no step":
        error[0] = 0.0
    elif garble == "unequal":
        error = error[:-1]
    elif garble == "bad gain":
        values["kvco"] = -values["kvco"]
    with pytest.raises(LoopGainError, match=message):
        loopgain.lock_point(times, error, **values)
