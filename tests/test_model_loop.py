import math

import numpy as np
import pytest

from wadringclock.model import loop as model
from wadringclock.model.loop import Loop, LoopError

R, C1, C2 = 10e3, 32e-12, 2e-12
N, KVCO, F_REF = 20, 600e6, 50e6


def balanced_loop(c2=C2):
    """Unity gain at 1 / sqrt(tau_z tau_p), where the phase margin is largest: A = w_c^2 / sqrt(b + 1)."""
    tau_z, tau_p = R * C1, R * C1 * c2 / (C1 + c2)
    omega = 1 / math.sqrt(tau_z * tau_p)
    gain = omega**2 * math.sqrt(1 + (omega * tau_p) ** 2) / math.sqrt(1 + (omega * tau_z) ** 2)
    icp = gain * N * (C1 + c2) / KVCO
    return Loop(icp=icp, kvco=KVCO, n=N, r=R, c1=C1, c2=c2), omega / (2 * math.pi)


def unity_gain_closed_form(loop):
    """|L| = 1: tau_p^2 x^3 + x^2 - A^2 tau_z^2 x - A^2 = 0 in x = w^2."""
    a = loop.gain
    roots = np.roots([loop.tau_p**2, 1.0, -(a * loop.tau_z) ** 2, -a**2])
    x = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root))
    return math.sqrt(x) / (2 * math.pi)


# OPEN LOOP

def test_continuous_unity_gain_and_margin_at_the_balanced_point():
    loop, f_c = balanced_loop()
    assert model.unity_gain(loop, "continuous") == pytest.approx(f_c, rel=1e-5)
    b = C1 / C2
    expected = math.degrees(math.atan(math.sqrt(b + 1)) - math.atan(1 / math.sqrt(b + 1)))
    assert model.phase_margin(loop, f_c, "continuous") == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(62.74, abs=0.01)


@pytest.mark.parametrize("scale", [0.5, 1.0, 2.0])
def test_unity_gain_against_the_closed_form(scale):
    base, _ = balanced_loop()
    loop = Loop(icp=base.icp * scale, kvco=KVCO, n=N, r=R, c1=C1, c2=C2)
    assert model.unity_gain(loop, "continuous") == pytest.approx(unity_gain_closed_form(loop), rel=1e-5)


def test_double_current_moves_unity_gain():
    base, f_c = balanced_loop()
    double = Loop(icp=2 * base.icp, kvco=KVCO, n=N, r=R, c1=C1, c2=C2)
    assert model.unity_gain(double, "continuous") > 1.7 * f_c


def test_delay_form_loses_half_a_reference_period():
    loop, f_c = balanced_loop()
    loss = 360 * f_c / F_REF / 2
    continuous = model.phase_margin(loop, f_c, "continuous")
    assert model.phase_margin(loop, f_c, "delayed") == pytest.approx(continuous - loss, abs=0.01)


def test_sampled_form_is_the_z_transform_of_the_sampled_impulse_response():
    loop, _ = balanced_loop()
    t = loop.t_ref
    k = np.arange(1, 4000)
    h = loop.gain * (k * t + (loop.tau_z - loop.tau_p) * (1 - np.exp(-k * t / loop.tau_p)))
    numerator, denominator = loop.sampled_coefficients()
    for z in (1.05 * np.exp(0.3j), 1.2 * np.exp(2.0j)):
        series = t * np.sum(h * z ** (-k.astype(float)))
        w = 1 / z
        closed = np.polyval(numerator[::-1], w) / np.polyval(denominator[::-1], w)
        assert closed == pytest.approx(series, rel=1e-9)


def test_sampled_form_meets_continuous_well_below_the_reference():
    loop, _ = balanced_loop()
    assert loop.sampled(10e3) == pytest.approx(loop.continuous(10e3), rel=2e-3)


def test_unknown_form_and_bad_values_fail():
    loop, _ = balanced_loop()
    with pytest.raises(LoopError, match="no open-loop form"):
        loop.open_loop(1e6, "exact")
    with pytest.raises(LoopError, match="positive"):
        Loop(icp=-1e-5, kvco=KVCO, n=N, r=R, c1=C1, c2=C2)
    with pytest.raises(LoopError, match="positive"):
        Loop(icp=float("nan"), kvco=KVCO, n=N, r=R, c1=C1, c2=C2)


def test_no_crossing_fails():
    loop = Loop(icp=1e-12, kvco=1.0, n=N, r=R, c1=C1, c2=C2)
    with pytest.raises(LoopError, match="unity"):
        model.unity_gain(loop)


# CLOSED LOOP

def test_closed_loop_3db_of_the_second_order_loop():
    """With C2 near zero, L / (1 + L) = (2 zeta w_n s + w_n^2) / (s^2 + 2 zeta w_n s + w_n^2)."""
    base, _ = balanced_loop()
    loop = Loop(icp=base.icp, kvco=KVCO, n=N, r=R, c1=C1, c2=1e-18)
    omega_n = math.sqrt(loop.gain)
    zeta = loop.gain * loop.tau_z / (2 * omega_n)
    x = 1 + 2 * zeta**2
    expected = omega_n * math.sqrt(x + math.sqrt(x**2 + 1)) / (2 * math.pi)
    assert model.closed_loop_3db(loop, "continuous") == pytest.approx(expected, rel=1e-4)


def test_peaking_is_positive_and_low_frequencies_pass():
    loop, _ = balanced_loop()
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-4)
    assert 0.5 < model.peaking(loop) < 3.0


# PHASE STEP

def pulse_loop(loop, step, cycles, dt=0.5e-12):
    """Tri-state PFD and pump with real pulse widths into R, C1, C2 and the ring, stepped in time."""
    t_ref = loop.t_ref
    reference = [(k + 1) * t_ref - step for k in range(cycles)]
    divider = []
    v1 = v2 = phase = 0.0
    up = down = False
    index, next_edge, t = 0, 1.0, 0.0
    while t < cycles * t_ref:
        if index < cycles and t >= reference[index]:
            up, down = (False, False) if down else (True, False)
            index += 1
        if phase >= next_edge:
            divider.append(t - (phase - next_edge) * loop.n / (loop.n * loop.f_ref + loop.kvco * v2))
            next_edge += 1
            up, down = (False, False) if up else (False, True)
        current = loop.icp * (up - down)
        phase += (loop.n * loop.f_ref + loop.kvco * v2) / loop.n * dt
        v2, v1 = v2 + (current - (v2 - v1) / loop.r) / loop.c2 * dt, v1 + (v2 - v1) / (loop.r * loop.c1) * dt
        t += dt
    return np.array(divider[:cycles - 1]) - np.array(reference[:cycles - 1])


@pytest.mark.parametrize("step, dt", [(40e-12, 0.5e-12), (2e-9, 1e-12), (-2e-9, 1e-12)])
def test_phase_step_matches_a_pulse_level_loop(step, dt):
    loop, _ = balanced_loop()
    _, error = model.phase_step(loop, step, 39)
    assert np.max(np.abs(error - pulse_loop(loop, step, 40, dt))) < 0.02 * abs(step)


def test_phase_step_sign_and_settling():
    loop, _ = balanced_loop()
    _, error = model.phase_step(loop, 2e-9, 2000)
    assert error[0] == pytest.approx(2e-9)
    assert error[1] < error[0]
    assert np.min(error) < 0                       # the tail pays back the first excursion
    assert abs(np.sum(error)) < 1e-3 * 2e-9 * 2000
    assert abs(error[-1]) < 1e-15


# AGREEMENT

@pytest.mark.parametrize("first, second", [([1.0, 0.5, 0.1], [1.0, 0.4, 0.15]), ([1.0, 0.4, 0.15], [1.0, 0.5, 0.1])])
def test_agreement_is_largest_difference_over_the_step(first, second):
    assert model.agreement(np.array(first) * 1e-9, np.array(second) * 1e-9, -1e-9) == pytest.approx(10.0)


def test_agreement_rejects_garbled_responses():
    with pytest.raises(LoopError, match="cannot be compared"):
        model.agreement([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(LoopError, match="finite"):
        model.agreement([1.0, np.nan], [1.0, 2.0], 1.0)
    with pytest.raises(LoopError, match="cannot be compared"):
        model.agreement([], [], 1.0)
