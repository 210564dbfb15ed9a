import math

import numpy as np
from scipy import signal
from scipy.optimize import brentq


class LoopGainError(ValueError):
    pass


def open_loop_gain(frequency, icp, kvco, r, c1, c2, n):
    """|L(j 2 pi f)| of the pump, second-order filter, ring and divider.

    icp in A, kvco in Hz/V; the phase detector gives icp / (2 pi) per radian.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return np.abs(icp * kvco * impedance / (n * s))


def check_parameters(icp, kvco, r, c1, c2, n):
    values = {"icp": icp, "kvco": kvco, "r": r, "c1": c1, "c2": c2, "n": n}
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise LoopGainError(f"loop parameters must be positive and finite: {', '.join(bad)}")


def unity_gain_hz(icp, kvco, r, c1, c2, n):
    """Frequency at which the open-loop gain falls to 1."""
    check_parameters(icp, kvco, r, c1, c2, n)

    low, high = 1e3, 1e10
    excess = lambda f: math.log(float(open_loop_gain(f, icp, kvco, r, c1, c2, n)))
    if excess(low) <= 0 or excess(high) >= 0:
        raise LoopGainError(f"open-loop gain does not cross 1 between {low:.0e} and {high:.0e} Hz")
    return brentq(excess, low, high, xtol=1.0, rtol=1e-9)


def phase_margin_deg(icp, kvco, r, c1, c2, n):
    """Phase margin at the unity-gain frequency (continuous time)."""
    fc = unity_gain_hz(icp, kvco, r, c1, c2, n)
    omega = 2 * math.pi * fc
    series = c1 * c2 / (c1 + c2)
    return math.degrees(math.atan(omega * r * c1) - math.atan(omega * r * series))


def step_error(times, step, icp, kvco, r, c1, c2, n):
    """Continuous-time phase error after a phase step at time 0, in the unit of step."""
    series = c1 * c2 / (c1 + c2)
    gain = np.array([icp * kvco * r * c1, icp * kvco])
    poles = np.polymul([n * (c1 + c2) * r * series, n * (c1 + c2)], [1, 0, 0])
    _, error = signal.step((poles, np.polyadd(poles, gain)), T=np.asarray(times, dtype=float))
    return step * error


def settling_cycles(step, icp, kvco, r, c1, c2, n, f_ref, bound, window=10, fewest=20, most=80):
    """Fewest reference cycles after a phase step at which the continuous-time error stays within bound at
    every reference edge of the last window cycles."""
    edges = np.arange(1, most + 1) / f_ref
    error = np.abs(step_error(edges, step, icp, kvco, r, c1, c2, n))
    for cycles in range(max(fewest, window), most + 1):
        if np.max(error[cycles - window:cycles]) <= bound:
            return cycles
    raise LoopGainError(f"the phase error stays above {bound:.3g} over {window} cycles up to {most} cycles")


def lock_point(times, error, icp, kvco, r, c1, c2, n, last=5):
    """Phase error to which a run after a phase step settles: its mean error over the last reference edges less
    the mean continuous-time tail of the step there. times run from the step's edge (time 0) and error[0] is
    the step. Returns (lock point, mean error, mean tail), in the unit of error."""
    times, error = np.asarray(times, dtype=float), np.asarray(error, dtype=float)
    if times.ndim != 1 or times.shape != error.shape:
        raise LoopGainError("edge times and phase errors must be equal-length lists")
    if times.size < last + 1 or last < 1:
        raise LoopGainError(f"{times.size} edges, a lock point over the last {last} needs {last + 1} or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error))):
        raise LoopGainError("edge times and phase errors must be finite")
    if times[0] != 0 or np.any(np.diff(times) <= 0):
        raise LoopGainError("edge times must start at the step (0) and rise")
    if not np.allclose(np.diff(times), times[1], rtol=1e-3, atol=0):
        raise LoopGainError("edge times must be one period apart; an edge is missing")
    if error[0] == 0:
        raise LoopGainError("the first error, the step, is zero")
    check_parameters(icp, kvco, r, c1, c2, n)
    tail = step_error(times, error[0], icp, kvco, r, c1, c2, n)[-last:]
    settled = float(np.mean(error[-last:]))
    return settled - float(np.mean(tail)), settled, float(np.mean(tail))
