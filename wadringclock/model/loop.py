import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.signal import lfilter


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop with the filter R + C1 in parallel with C2."""
    icp: float          # pump current, A
    kvco: float         # ring gain, Hz/V
    n: int
    r: float
    c1: float
    c2: float
    f_ref: float = 50e6

    def __post_init__(self):
        values = (self.icp, self.kvco, self.n, self.r, self.c1, self.c2, self.f_ref)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise LoopError(f"loop values must be finite and positive: {values}")

    # CONSTANTS

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def tau_z(self):
        return self.r * self.c1

    @property
    def tau_p(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    @property
    def gain(self):
        """A = Icp Kvco / (N (C1 + C2)), in 1/s^2."""
        return self.icp * self.kvco / (self.n * (self.c1 + self.c2))

    # OPEN-LOOP GAIN

    def continuous(self, f):
        """L(s) = A (1 + s tau_z) / (s^2 (1 + s tau_p))."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.gain * (1 + s * self.tau_z) / (s**2 * (1 + s * self.tau_p))

    def delayed(self, f):
        """L(s) exp(-s T_ref / 2), the reference sampling as half a period of delay."""
        f = np.asarray(f, dtype=float)
        return self.continuous(f) * np.exp(-1j * np.pi * f / self.f_ref)

    def sampled_coefficients(self):
        """L(z) = B(w) / D(w) in w = 1/z, from the charge of each reference period.

        The phase error e[n] puts a charge Icp T e[n] / 2 pi on the filter, so L(z) is T times the
        z-transform of h(kT), k >= 1, where h(t) = A (t + (tau_z - tau_p)(1 - exp(-t / tau_p))) is the
        impulse response of L(s).
        """
        t = self.t_ref
        p = math.exp(-t / self.tau_p)
        d = self.tau_z - self.tau_p
        numerator = t * self.gain * np.array([0.0, t + d * (1 - p), -(t * p + d * (1 - p))])
        denominator = np.array([1.0, -(2 + p), 1 + 2 * p, -p])
        return numerator, denominator

    def sampled(self, f):
        numerator, denominator = self.sampled_coefficients()
        w = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / self.f_ref)
        return np.polyval(numerator[::-1], w) / np.polyval(denominator[::-1], w)

    def open_loop(self, f, form="sampled"):
        forms = {"sampled": self.sampled, "delayed": self.delayed, "continuous": self.continuous}
        if form not in forms:
            raise LoopError(f"no open-loop form {form!r}; use one of {sorted(forms)}")
        return forms[form](f)

    # CLOSED LOOP

    def closed_loop(self, f, form="sampled"):
        """Output phase over N times reference phase, L / (1 + L)."""
        gain = self.open_loop(f, form)
        return gain / (1 + gain)

    def error_transfer(self, f, form="sampled"):
        """1 / (1 + L), which shapes the ring's own phase noise."""
        return 1 / (1 + self.open_loop(f, form))


@dataclass
class Response:
    unity_gain_hz: float
    phase_margin_deg: float
    closed_loop_3db_hz: float
    peaking_db: float


# FREQUENCY RESPONSE

def _grid(loop, points=4000):
    return np.geomspace(1e3, 0.4999 * loop.f_ref, points)


def unity_gain(loop, form="sampled"):
    frequencies = _grid(loop)
    magnitude = np.log(np.abs(loop.open_loop(frequencies, form)))
    above = np.nonzero(magnitude > 0)[0]
    if above.size == 0 or magnitude[0] <= 0 or above[-1] + 1 >= frequencies.size:
        raise LoopError("open-loop gain does not cross unity below half the reference frequency")
    last = above[-1]
    return brentq(lambda f: np.log(np.abs(loop.open_loop(f, form))), frequencies[last], frequencies[last + 1],
                  xtol=1e-3)


def phase_margin(loop, f_c, form="sampled"):
    """180 degrees plus the unwrapped phase of L at f_c."""
    frequencies = np.geomspace(1e3, f_c, 2000)
    phase = np.unwrap(np.angle(loop.open_loop(frequencies, form)))
    return 180.0 + math.degrees(phase[-1])


def closed_loop_3db(loop, form="sampled"):
    frequencies = _grid(loop)
    magnitude = np.abs(loop.closed_loop(frequencies, form))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise LoopError("closed loop does not fall 3 dB below half the reference frequency")
    first = below[0]
    return brentq(lambda f: np.abs(loop.closed_loop(f, form)) - 1 / math.sqrt(2), frequencies[first - 1],
                  frequencies[first], xtol=1e-3)


def peaking(loop, form="sampled"):
    return float(np.max(20 * np.log10(np.abs(loop.closed_loop(_grid(loop), form)))))


def response(loop, form="sampled"):
    f_c = unity_gain(loop, form)
    return Response(unity_gain_hz=f_c, phase_margin_deg=phase_margin(loop, f_c, form),
                    closed_loop_3db_hz=closed_loop_3db(loop, form), peaking_db=peaking(loop, form))


# PHASE STEP

def phase_step(loop, step_s, cycles):
    """Phase error (divider edge minus reference edge, s) at each reference edge after the reference moves early
    by step_s, from the sampled loop: E(z) = D / (D + B) applied to the step."""
    if cycles < 1:
        raise LoopError("a step response needs one cycle or more")
    numerator, denominator = loop.sampled_coefficients()
    error = lfilter(denominator, denominator + np.append(numerator, 0.0), np.full(cycles, float(step_s)))
    return np.arange(cycles) * loop.t_ref, error


def agreement(model_error, transistor_error, step_s):
    """Largest difference of two phase-step responses at the same reference edges, in % of the step."""
    model_error = np.asarray(model_error, dtype=float)
    transistor_error = np.asarray(transistor_error, dtype=float)
    if model_error.size == 0 or model_error.shape != transistor_error.shape:
        raise LoopError(f"responses of {model_error.size} and {transistor_error.size} edges cannot be compared")
    if not (np.all(np.isfinite(model_error)) and np.all(np.isfinite(transistor_error))) or step_s == 0:
        raise LoopError("responses must be finite and the step non-zero")
    return 100.0 * float(np.max(np.abs(model_error - transistor_error))) / abs(step_s)
