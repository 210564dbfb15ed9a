import math
from dataclasses import dataclass

import numpy as np

from wadringclock.model.params import ParameterError

BOLTZMANN = 1.380649e-23
F_LOW, F_HIGH = 10e3, 25e6
POINTS = 3000

# Both pump switches conduct only for the PFD's reset pulse in lock. We take the design's upper reset delay,
# because no bench measures the pulse width in lock yet.
RESET_PULSE_S = 200e-12

# assumed, not measured: no bench gives the divider's own noise
DIVIDER_FLOOR_DBC_HZ = -150.0


@dataclass
class Jitter:
    total_s: float
    shares_s: dict          # rms jitter of each source alone


def phase_psd(l_dbc_hz):
    """One-sided phase noise S_phi in rad^2/Hz from single-sideband L(f) in dBc/Hz."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc_hz, dtype=float) / 10.0)


def integrate(frequencies, psd):
    """Phase variance in rad^2 over the grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.shape != psd.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("phase noise must be finite and non-negative at every frequency")
    return float(np.trapezoid(psd, frequencies))


def grid():
    return np.geomspace(F_LOW, F_HIGH, POINTS)


# FREE-RUNNING RING

def ring_l(ring_noise, frequencies):
    """Free-running L(f) in dBc/Hz at 1 GHz, straight in log f between the measured offsets and along the end
    segments beyond them."""
    if not ring_noise:
        raise ParameterError("ring noise: not in the parameters (no ISF and .noise run of the ring)")
    try:
        offsets = np.asarray(ring_noise["offset_hz"], dtype=float)
        levels = np.asarray(ring_noise["l_dbc_hz"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"ring noise: {error!r}") from error
    if offsets.ndim != 1 or offsets.size < 2 or offsets.shape != levels.shape:
        raise ParameterError("ring noise: needs two or more offsets, each with one level")
    if not np.all(np.isfinite(levels)) or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise ParameterError("ring noise: offsets must be positive and rising, levels finite")
    x = np.log10(offsets)
    at = np.log10(np.asarray(frequencies, dtype=float))
    inside = np.interp(at, x, levels)
    low_slope = (levels[1] - levels[0]) / (x[1] - x[0])
    high_slope = (levels[-1] - levels[-2]) / (x[-1] - x[-2])
    below = levels[0] + low_slope * (at - x[0])
    above = levels[-1] + high_slope * (at - x[-1])
    return np.where(at < x[0], below, np.where(at > x[-1], above, inside))


def device_levels(ring_noise):
    """Each ring device's own free-running L(f) at 1 GHz, as tables that ring_l reads."""
    levels = ring_noise.get("device_l_dbc_hz") if isinstance(ring_noise, dict) else None
    if not levels or not isinstance(levels, dict):
        raise ParameterError("ring noise: no per-device levels in the parameters")
    return {device: {"offset_hz": ring_noise.get("offset_hz"), "l_dbc_hz": values} for device, values in levels.items()}


def device_shares(ring_noise, offset):
    """Each device's fraction of the free-running ring noise at one offset."""
    powers = {device: 10 ** (ring_l(table, [offset])[0] / 10) for device, table in device_levels(ring_noise).items()}
    total = sum(powers.values())
    return {device: power / total for device, power in powers.items()}


def pump_psd(pump, frequencies):
    """Pump output noise with both switches on, A^2/Hz, from its spectrum where measured, else flat.

    Gated by the reset pulse (duty d), a slow noise enters as d^2 S(f) and a fast one as d S, so d S(f) with the
    spectrum falling in f is an upper bound.
    """
    if pump.noise_code <= 0 or pump.noise_a2_per_hz <= 0:
        raise ParameterError("pump: no output noise measured")
    spectrum_f = np.asarray(pump.noise_f_hz, dtype=float)
    spectrum = np.asarray(pump.noise_psd_a2_per_hz, dtype=float)
    if spectrum_f.size == 0:
        return np.full(np.shape(frequencies), pump.noise_a2_per_hz)
    if (spectrum_f.size < 2 or spectrum.shape != spectrum_f.shape or np.any(np.diff(spectrum_f) <= 0)
            or np.any(spectrum_f <= 0) or not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0)):
        raise ParameterError("pump: noise spectrum must have rising positive frequencies and positive levels")
    return 10 ** np.interp(np.log10(frequencies), np.log10(spectrum_f), np.log10(spectrum))


# TRANSFERS TO THE RING'S OUTPUT PHASE

def filter_impedance(loop, f):
    """Z(s) = (1 + s tau_z) / (s (C1 + C2) (1 + s tau_p))."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * loop.tau_z) / (s * (loop.c1 + loop.c2) * (1 + s * loop.tau_p))


def ring_phase_gain(loop, f):
    """2 pi Kvco / s, rad of ring phase per volt of vctrl."""
    return 2 * np.pi * loop.kvco / (2j * np.pi * np.asarray(f, dtype=float))


def resistor_to_vctrl(loop, f):
    """vctrl per volt of noise in series with R: C1 / (C1 + C2) / (1 + s tau_p)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.c1 / (loop.c1 + loop.c2) / (1 + s * loop.tau_p)


def shares(loop, params, pump_code, form="sampled", frequencies=None):
    """Output phase noise of each source at N f_ref, rad^2/Hz on the grid or at the frequencies given."""
    f = grid() if frequencies is None else np.asarray(frequencies, dtype=float)
    error = np.abs(loop.error_transfer(f, form)) ** 2
    closed = np.abs(loop.closed_loop(f, form)) ** 2

    pump_a2 = pump_psd(params.pump, f) * pump_code / params.pump.noise_code * RESET_PULSE_S * loop.f_ref
    resistor_v2 = 4 * BOLTZMANN * (params.temp_c + 273.15) * loop.r

    ring = phase_psd(ring_l(params.ring_noise, f)) * (loop.n * loop.f_ref / 1e9) ** 2
    return f, {
        "ring": ring * error,
        "resistor": resistor_v2 * np.abs(resistor_to_vctrl(loop, f) * ring_phase_gain(loop, f)) ** 2 * error,
        "pump": pump_a2 * np.abs(filter_impedance(loop, f) * ring_phase_gain(loop, f)) ** 2 * error,
        "reference": phase_psd(params.reference_floor_dbc_hz) * loop.n**2 * closed,
        "divider": phase_psd(DIVIDER_FLOOR_DBC_HZ) * loop.n**2 * closed,
    }


def device_jitter(loop, params, form="sampled"):
    """rms jitter of each ring device alone through the closed loop, at the loop's output frequency."""
    f = grid()
    error = np.abs(loop.error_transfer(f, form)) ** 2 * (loop.n * loop.f_ref / 1e9) ** 2
    to_seconds = 1 / (2 * math.pi * loop.n * loop.f_ref)
    return {device: math.sqrt(integrate(f, phase_psd(ring_l(table, f)) * error)) * to_seconds
            for device, table in device_levels(params.ring_noise).items()}


def jitter(loop, params, pump_code, form="sampled"):
    """rms jitter from device noise, an estimate, at the loop's output frequency."""
    f, psds = shares(loop, params, pump_code, form)
    f_out = loop.n * loop.f_ref
    variances = {name: integrate(f, psd) for name, psd in psds.items()}
    to_seconds = lambda variance: math.sqrt(variance) / (2 * math.pi * f_out)
    return Jitter(total_s=to_seconds(sum(variances.values())),
                  shares_s={name: to_seconds(variance) for name, variance in variances.items()})
