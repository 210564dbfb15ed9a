import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from wadringclock.model.loop import Loop, response
from wadringclock.model.params import BANDS, F_REF, TAPS, tap_volts

KCAL = 3076
FULL_SCALE = 4096            # reading LSB is 1/4096 count
CODE_MIN, CODE_MAX = 12, 127
M_MAX = 4
B_WINDOW = 0.6               # count, reading B kept this close to N
READING_LIMIT = 0.75         # count, a larger mean y fails calibration
N_VALUES = range(12, 21)
TARGET_HZ = 2e6
SPEC_ERROR_FRACTION = 5e-4   # the specification's FDC error, 0.05% of the reading


class CalibrationError(ValueError):
    pass


@dataclass
class Calibration:
    n: int
    band: int = -1
    tap_a: int = -1
    tap_b: int = -1
    m: int = 0
    reading_a: int = 0
    reading_b: int = 0
    code: int = 0
    failure: str = ""


@dataclass
class Case:
    """One N with the reading error taken with one sign."""
    n: int
    sign: int                     # +1: r_A - e and r_B + e, so the difference grows
    calibration: Calibration
    loop: Loop = None
    bw_hz: float = math.nan
    pm_deg: float = math.nan
    closed_3db_hz: float = math.nan
    peaking_db: float = math.nan


# SEARCH

def count(params, band, tap, n):
    """Ring frequency at a tap in counts of f_ref, less N."""
    return float(params.ring.frequency(band, tap_volts(tap, params.vdd))) / F_REF - n


def band_at_mid(params, n):
    """Band whose frequency at VDD/2 is nearest N f_ref."""
    v_mid = params.vdd / 2
    distance = [abs(float(params.ring.frequency(band, v_mid)) - n * F_REF) for band in range(BANDS)]
    return int(np.argmin(distance))


def tap_pair(params, band, n):
    """Lowest tap k of the pair k, k + 1 that brackets N f_ref, or -1 below and TAPS - 1 above the window."""
    counts = np.array([count(params, band, tap, n) for tap in range(TAPS)])
    if counts[0] > 0:
        return -1
    below = np.nonzero(counts <= 0)[0]
    return int(below[-1])


def reading_taps(params, band, k, n):
    """Taps A and B and m, with m the largest that keeps B within B_WINDOW of N."""
    for m in range(M_MAX, 0, -1):
        tap_a, tap_b = (k, k + m) if k + m < TAPS else (k + 1, k + 1 - m)
        if abs(count(params, band, tap_b, n)) <= B_WINDOW:
            return tap_a, tap_b, m
    raise CalibrationError(f"N = {n}, band {band}: tap {k + 1} is more than {B_WINDOW} count from N")


def search(params, n):
    calibration = Calibration(n=n, band=band_at_mid(params, n))
    for attempt in range(2):
        k = tap_pair(params, calibration.band, n)
        if 0 <= k < TAPS - 1:
            break
        step = -1 if k < 0 else 1
        if attempt == 1 or not 0 <= calibration.band + step < BANDS:
            end = "bottom" if k < 0 else "top"
            calibration.failure = f"tap search ends at the {end} of the window in band {calibration.band}"
            return calibration
        calibration.band += step
    try:
        calibration.tap_a, calibration.tap_b, calibration.m = reading_taps(params, calibration.band, k, n)
    except CalibrationError as failure:
        calibration.failure = str(failure)
    return calibration


# GAIN CALIBRATION

def reading(params, band, tap, n, error_count):
    value = count(params, band, tap, n) + error_count
    if abs(value) > READING_LIMIT:
        raise CalibrationError(f"reading {value:+.3f} count at tap {tap} is beyond {READING_LIMIT}")
    return int(round(value * FULL_SCALE))


def code(n, m, reading_a, reading_b, tap_a, tap_b):
    """round(KCAL N m / (r_B - r_A)), the difference signed by the order of the taps."""
    difference = (reading_b - reading_a) * (1 if tap_b > tap_a else -1)
    if difference <= 0:
        raise CalibrationError(f"reading difference {difference} / {FULL_SCALE} count is not positive")
    return int(round(KCAL * n * m / difference))


def calibrate(params, n, error_count, sign, taps=None):
    """Calibration at N with each reading moved by error_count, with the sign that widens (+1) or narrows (-1)
    the difference r_B - r_A. taps (band, tap A, tap B, m) replaces the model's own search, as when the RTL has
    chosen them."""
    if taps is None:
        calibration = search(params, n)
    else:
        calibration = Calibration(n, *taps)
    if calibration.failure:
        return calibration
    order = 1 if calibration.tap_b > calibration.tap_a else -1
    try:
        calibration.reading_a = reading(params, calibration.band, calibration.tap_a, n, -sign * order * error_count)
        calibration.reading_b = reading(params, calibration.band, calibration.tap_b, n, sign * order * error_count)
        calibration.code = code(n, calibration.m, calibration.reading_a, calibration.reading_b,
                                calibration.tap_a, calibration.tap_b)
    except CalibrationError as failure:
        calibration.failure = str(failure)
        return calibration
    if not CODE_MIN <= calibration.code <= CODE_MAX:
        calibration.failure = f"code {calibration.code} outside {CODE_MIN} to {CODE_MAX}"
    return calibration


# CLOSED LOOP

def lock_voltage(params, band, n):
    """Control voltage at which the band runs at N f_ref."""
    low, high = (float(tap_volts(tap, params.vdd)) for tap in (0, TAPS - 1))
    target = n * F_REF
    offset = lambda volts: float(params.ring.frequency(band, volts)) - target
    if offset(low) * offset(high) > 0:
        raise CalibrationError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the tap window")
    return brentq(offset, low, high, xtol=1e-6)


def loop_at(params, band, n, pump_code):
    """The loop locked at N f_ref in a band, with the ring's local gain there."""
    volts = lock_voltage(params, band, n)
    return Loop(icp=float(params.pump.current(pump_code)), kvco=float(params.ring.gain(band, volts)),
                n=n, r=params.filter.r_ohm, c1=params.filter.c1_f, c2=params.filter.c2_f)


def spec_error(n):
    """The specification's FDC error bound in count at N."""
    return SPEC_ERROR_FRACTION * n


def sweep(params, error_of_n, taps_of_n=None, form="sampled"):
    """Every N and both signs of the reading error: the calibrated loop and its response. taps_of_n maps N to
    the band, taps and m that the RTL chose, or to None where its calibration failed."""
    cases = []
    for n in N_VALUES:
        for sign in (1, -1):
            if taps_of_n is None:
                calibration = calibrate(params, n, error_of_n(n), sign)
            elif taps_of_n[n] is None:
                calibration = Calibration(n, failure="the RTL's calibration failed")
            else:
                calibration = calibrate(params, n, error_of_n(n), sign, taps_of_n[n])
            case = Case(n=n, sign=sign, calibration=calibration)
            if not calibration.failure:
                case.loop = loop_at(params, calibration.band, n, calibration.code)
                result = response(case.loop, form)
                case.bw_hz, case.pm_deg = result.unity_gain_hz, result.phase_margin_deg
                case.closed_3db_hz, case.peaking_db = result.closed_loop_3db_hz, result.peaking_db
            cases.append(case)
    return cases


# WORST CASES

def worst_bandwidth(cases):
    """The calibrated case whose unity-gain frequency is farthest from 2 MHz."""
    done = [case for case in cases if not case.calibration.failure]
    if not done:
        raise CalibrationError("calibration failed at every N")
    return max(done, key=lambda case: abs(case.bw_hz - TARGET_HZ))


def worst_phase_margin(cases):
    done = [case for case in cases if not case.calibration.failure]
    if not done:
        raise CalibrationError("calibration failed at every N")
    return min(done, key=lambda case: case.pm_deg)


def failures(cases):
    """Values of N at which calibration failed with either sign of the reading error."""
    return sorted({case.n for case in cases if case.calibration.failure})
