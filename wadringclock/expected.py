"""What the sequencer should find in a given plant, from the plant's own parameters."""

import copy

import numpy as np

from wadringclock.model.params import BANDS, F_REF, TAPS, ParameterError, Ring, tap_volts

COUNT = 4096            # reading units a count
KCAL_RESET = 3076
CODE_RANGE = (12, 127)
V_MID_TAP = 16


def frequency(parameters, band, tap):
    return float(parameters.ring.frequency(band, tap_volts(tap, parameters.vdd)))


def reading(parameters, band, tap, n, f_ref=F_REF):
    """Exact FDC reading of a ring held at a tap, in 1/4096 count."""
    return COUNT * (frequency(parameters, band, tap) / f_ref - n)


def expected_code(parameters, band, tap_a, tap_b, n, m, kcal=KCAL_RESET, f_ref=F_REF):
    """Pump code of the gain calibration; the reading difference takes its sign from the order of the taps."""
    difference = reading(parameters, band, tap_b, n, f_ref) - reading(parameters, band, tap_a, n, f_ref)
    if difference == 0 or tap_a == tap_b:
        raise ParameterError(f"taps {tap_a} and {tap_b} of band {band} read the same")
    return kcal * n * m / (difference if tap_b > tap_a else -difference)


def nearest_band(parameters, n, f_ref=F_REF):
    target = n * f_ref
    return min(range(BANDS), key=lambda band: abs(frequency(parameters, band, V_MID_TAP) - target))


def tap_position(parameters, band, n, f_ref=F_REF):
    """Fractional tap at which the band runs at N*f_ref, or None outside taps 0 to 31."""
    taps = np.linspace(0, TAPS - 1, 32 * (TAPS - 1) + 1)
    offsets = parameters.ring.frequency(band, tap_volts(taps, parameters.vdd)) - n * f_ref
    if np.any(np.diff(offsets) <= 0):
        raise ParameterError(f"band {band} does not rise with the tap")
    if offsets[0] > 0 or offsets[-1] < 0:
        return None
    return float(np.interp(0.0, offsets, taps))


def reshape(parameters, gain=1.0, gain_above=None, lift=1.0, lift_above=None, scale=1.0):
    """Copy whose ring has its gain about V_mid scaled (gain_above over V_mid), the bands above lift_above
    multiplied by lift, and every frequency multiplied by scale."""
    vdd = parameters.vdd
    mid = float(tap_volts(V_MID_TAP, vdd))
    taps = tap_volts(np.arange(TAPS), vdd)
    vtune = np.unique(np.concatenate([np.asarray(parameters.ring.vtune_v, dtype=float), taps]))
    rows = []
    for band in range(BANDS):
        f_mid = float(parameters.ring.frequency(band, mid))
        factors = np.where(vtune > mid, gain if gain_above is None else gain_above, gain)
        row = f_mid + factors * (parameters.ring.frequency(band, vtune) - f_mid)
        raised = lift if lift_above is not None and band > lift_above else 1.0
        rows.append(list(scale * raised * row))
    shaped = copy.copy(parameters)
    shaped.ring = Ring(vtune_v=list(vtune), f_hz=rows)
    return shaped


def place(parameters, band, tap, n, f_ref=F_REF, **shape):
    """Reshaped copy scaled so that the band runs at N*f_ref at a fractional tap."""
    shaped = reshape(parameters, **shape)
    return reshape(shaped, scale=n * f_ref / float(shaped.ring.frequency(band, tap_volts(tap, shaped.vdd))))
