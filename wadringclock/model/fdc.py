import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import get_window


class FdcError(ValueError):
    pass


@dataclass
class Run:
    y: np.ndarray            # quantizer output, -1, 0 or +1 (LSB)
    q: np.ndarray            # sampled integrator over K_p K_v T_s, in LSB
    input_lsb: float         # phi_hat / (K_v T_s Delta), what the mean of y should read
    overloads: int           # samples with |q| >= 3/2 LSB


def quantize(q):
    """Three-level mid-tread quantizer with thresholds at +-1/2 LSB."""
    return 0 if abs(q) < 0.5 else (1 if q > 0 else -1)


def run(samples, m=8, v_h=1.0, phi=None, gamma_scale=1.0, late=0):
    """Galton's mechanisation (A Practical Second-Order Delta-Sigma Frequency-to-Digital Converter, section
    "The Proposed Mechanization") as event equations, with T_s = 1 and Delta = 1.

    The input's rising edges t_k set the flip-flop and the carry edges tau_n clear it. The count that carry n
    starts lasts M - v[n] master periods, v[n] = 2 y[n] - y[n-1], where y[n] is sampled at that carry. With late
    = 1 it uses v[n-1] instead, one sample later. Over a carry interval the integrator gains
    d[n] = V_h (tau_n - t_n) - gamma A_p T_p, and gamma A_p T_p = gamma_scale V_h delta_min / 2.
    """
    if samples < 1 or m < 1 or v_h <= 0 or late not in (0, 1):
        raise FdcError("samples and M must be positive, V_h positive and late 0 or 1")
    k_v = 1.0 / m                       # 1 / (Delta M T_s)
    k_p = v_h                           # V_h T_s
    phi = 0.29985 * k_v if phi is None else phi
    period = 1.0 / (1.0 + phi)          # delta_n = T_s (1 - phi_hat) with phi_hat = phi delta_n
    phi_hat = phi * period
    beta = 0.4 * k_v
    gamma_charge = gamma_scale * v_h * (1 - beta) / 2

    # first input edge half a period before the first carry
    first_edge = -period / 2
    tau = 0.0
    integrator = 0.0
    history = [0] * 3                   # y[n-1], y[n-2], y[n-3]
    y = np.zeros(samples, dtype=int)
    q = np.zeros(samples)
    for n in range(samples):
        v = 2 * history[late] - history[late + 1]
        previous = tau
        tau = previous + (m - v) / m

        # flip-flop set by the first input edge after the last carry
        edge = first_edge + period * (math.floor((previous - first_edge) / period) + 1)
        high = tau - edge if edge < tau else 0.0

        integrator += v_h * high - gamma_charge
        q[n] = integrator / (k_p * k_v)
        y[n] = quantize(q[n])
        history = [y[n]] + history[:2]
    return Run(y=y, q=q, input_lsb=phi_hat / k_v, overloads=int(np.sum(np.abs(q) >= 1.5)))


# FDC OF THE PLL

class PllFdc:
    """The PLL's FDC carry by carry: the ring clocks the divider, the reference sets the flip-flop and y = +1
    means the ring is fast. The divider is released so that its first carry falls half a reference period after
    a reference edge, with the integrator reset. The integrator is kept in LSB, one ring period of I_h = N I_unit
    on C_int, and the gamma charge lasts the carry's high time of floor(N/2) ring periods."""

    def __init__(self, n, ring_hz, f_ref=50e6, late=0):
        if not 9 <= n <= 23 or ring_hz <= 0 or f_ref <= 0 or late not in (0, 1):
            raise FdcError("N from 9 to 23, positive frequencies and late 0 or 1")
        self.n, self.late = n, late
        self.t_ring, self.t_ref = 1.0 / ring_hz, 1.0 / f_ref
        self.carry = 0.5 * self.t_ref
        self.integrator = 0.0
        self.history = [0, 0, 0]            # y[n], y[n-1], y[n-2]

    def modulus(self):
        """N + 2 y[n] - y[n-1], or one sample later with late = 1."""
        return self.n + 2 * self.history[self.late] - self.history[self.late + 1]

    def step(self):
        """Count one modulus, integrate its charge and sample y at the carry that ends it."""
        previous = self.carry
        self.carry = previous + self.modulus() * self.t_ring
        edge = self.t_ref * (math.floor(previous / self.t_ref) + 1)
        high = self.carry - edge if edge < self.carry else 0.0
        self.integrator += self.n * (high - (self.n // 2) * self.t_ring) / self.t_ref
        y = -quantize(self.integrator)
        self.history = [y] + self.history[:2]
        return y

    def samples(self, count):
        return np.array([self.step() for _ in range(count)])


def sinc2_weights(ratio=64):
    """Triangular weights of a sinc^2 decimator, summing to ratio^2."""
    box = np.ones(ratio, dtype=int)
    return np.convolve(box, box)


def reading(y):
    """Sinc^2 reading of the last 127 samples in 1/4096 count."""
    weights = sinc2_weights()
    if len(y) < weights.size:
        raise FdcError(f"a reading needs {weights.size} samples, got {len(y)}")
    return int(np.dot(weights, np.asarray(y)[-weights.size:][::-1]))


def reading_error(n, ring_hz, f_ref=50e6, samples=128):
    """A 128-sample reading from reset less the ring's count above N, in count."""
    y = PllFdc(n, ring_hz, f_ref).samples(samples)
    return reading(y) / 4096 - (ring_hz / f_ref - n)


# SPECTRUM

def error_psd(result, segment=8192, segments=5):
    """Averaged Hanning periodograms of y less its input, two-sided, per rad/sample, on [0, pi]."""
    error = result.y - result.input_lsb
    if error.size < segment * segments:
        raise FdcError(f"{error.size} samples for {segments} segments of {segment}")
    error = error[-segment * segments:]
    window = get_window("hann", segment, fftbins=True)
    power = np.zeros(segment // 2 + 1)
    for index in range(segments):
        piece = error[index * segment:(index + 1) * segment] * window
        power += np.abs(np.fft.rfft(piece)) ** 2
    power /= segments * np.sum(window**2) * 2 * np.pi
    omega = np.linspace(0, np.pi, power.size)
    return omega, power


def in_band_power(omega, power, ratio):
    """Quantization error power over -pi/ratio to pi/ratio."""
    band = omega <= np.pi / ratio
    if np.count_nonzero(band) < 4:
        raise FdcError(f"too few bins below pi/{ratio}")
    return 2 * float(np.trapezoid(power[band], omega[band]))


def slope(omega, power, ratios):
    """Fall of the in-band error in dB per doubling of the oversampling ratio, fitted over ratios."""
    ratios = np.asarray(ratios, dtype=float)
    decibels = 10 * np.log10([in_band_power(omega, power, ratio) for ratio in ratios])
    fitted = np.polyfit(np.log2(ratios), decibels, 1)[0]
    return -float(fitted)


def galton_figure(ratios=(4, 8, 16, 32, 64), settle=1000):
    """Galton's test case, M = 8, V_h = 1 and input 0.29985 K_v T_s Delta, with five Hanning periodograms of
    8192 points."""
    result = run(settle + 5 * 8192)
    omega, power = error_psd(result)
    return result, slope(omega, power, ratios)


def gamma_zero_excursion(samples=8192):
    """Largest |q| in LSB with no gamma charge."""
    return float(np.max(np.abs(run(samples, gamma_scale=0.0).q)))
