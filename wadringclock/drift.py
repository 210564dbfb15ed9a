"""Band choice, pump window and margins of the temperature drift bench."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

COUNT_CYCLES = 32
PUMP_TOLERANCE = 0.10


class DriftError(ValueError):
    pass


# BAND CHOICE

def band_counts(frequencies, target, cycles=COUNT_CYCLES):
    """Divider edges counted over cycles reference periods, with the divider set for target."""
    return [math.floor(cycles * f / target) for f in frequencies]


def choose_band(frequencies, target, cycles=COUNT_CYCLES):
    """Band whose count at V_mid is nearest the count of the target, as the band search does."""
    if len(frequencies) == 0 or not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise DriftError(f"band frequencies must be positive numbers, got {list(frequencies)}")
    counts = band_counts(frequencies, target, cycles)
    return min(range(len(frequencies)), key=lambda b: (abs(counts[b] - cycles), abs(frequencies[b] - target)))


def half_step_target(frequencies, near):
    """Frequency half-way between the two adjacent bands at V_mid that bracket near."""
    frequencies = list(frequencies)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise DriftError(f"band frequencies at V_mid must rise with the band, got {frequencies}")
    pairs = list(zip(frequencies[:-1], frequencies[1:]))
    inside = [(a, b) for a, b in pairs if a <= near < b]
    low, high = inside[0] if inside else min(pairs, key=lambda p: abs(0.5 * (p[0] + p[1]) - near))
    return 0.5 * (low + high)


# PUMP WINDOW

def staircase(v_mid, step, low, high):
    """Levels from v_mid down to low, then from v_mid up to high."""
    if step <= 0 or not low < v_mid < high:
        raise DriftError(f"staircase needs a positive step and {low} < {v_mid} < {high}")
    count_down = int(math.floor((v_mid - low) / step + 1e-9))
    count_up = int(math.floor((high - v_mid) / step + 1e-9))
    return ([v_mid - k * step for k in range(count_down + 1)]
            + [v_mid + k * step for k in range(count_up + 1)])


def settled_values(time, values, hold, count, tail):
    """Mean of values over the last tail of each of count steps held for hold."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or not np.all(np.isfinite(values)):
        raise DriftError("waveform must hold equal-length, finite time and value arrays")
    if time[-1] < count * hold - 0.5 * tail:
        raise DriftError(f"waveform ends at {time[-1] * 1e9:.1f} ns, before the last step at {count * hold * 1e9:.1f} ns")
    means = []
    for k in range(count):
        end = (k + 1) * hold
        keep = (time >= end - tail) & (time <= end)
        if not np.any(keep):
            raise DriftError(f"no sample in the last {tail * 1e9:.1f} ns of step {k}")
        means.append(float(values[keep].mean()))
    return means


def sweep_from_staircase(levels, currents):
    """Levels and currents sorted by level, each level once."""
    if len(levels) != len(currents):
        raise DriftError(f"{len(levels)} levels against {len(currents)} currents")
    table = dict(zip(np.round(levels, 9), currents))
    ordered = sorted(table)
    return np.array(ordered), np.array([table[v] for v in ordered])


def pump_window(vctrl, current_up, current_down, v_mid, tolerance=PUMP_TOLERANCE):
    """Span of vctrl around v_mid where both pump currents stay within tolerance of their value at v_mid.

    Current signs are ignored. The edges are interpolated between sweep points.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    sweeps = [np.abs(np.asarray(current, dtype=float)) for current in (current_up, current_down)]
    if vctrl.size < 3 or any(s.shape != vctrl.shape for s in sweeps):
        raise DriftError("vctrl and both currents must be equal-length sweeps of three or more points")
    if not (np.all(np.isfinite(vctrl)) and all(np.all(np.isfinite(s)) for s in sweeps)):
        raise DriftError("sweep holds a non-finite value")
    if np.any(np.diff(vctrl) <= 0):
        raise DriftError("vctrl sweep must rise")
    if not vctrl[0] < v_mid < vctrl[-1]:
        raise DriftError(f"V_mid {v_mid:.3f} V is outside the sweep {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")

    low, high = vctrl[0], vctrl[-1]
    for current in sweeps:
        reference = np.interp(v_mid, vctrl, current)
        if reference <= 0:
            raise DriftError("pump current at V_mid is zero")
        error = np.abs(current / reference - 1) - tolerance
        middle = int(np.searchsorted(vctrl, v_mid))
        below = np.nonzero(error[:middle] > 0)[0]
        above = np.nonzero(error[middle:] > 0)[0]
        if below.size:
            i = below[-1]
            low = max(low, _crossing(vctrl, error, i, i + 1))
        if above.size:
            i = middle + above[0]
            high = min(high, _crossing(vctrl, error, i - 1, i))
    return float(low), float(high)


def _crossing(x, y, i, j):
    return x[i] + (0 - y[i]) * (x[j] - x[i]) / (y[j] - y[i]) if y[j] != y[i] else x[i]


# RING LEVELS

def level_bounds(count, start, length):
    """Start and end times of count levels; the first level also holds the start-up."""
    return [0.0] + [start + k * length for k in range(1, count + 1)]


def level_frequencies(rising, bounds, measure):
    """Frequency from the rising edges in the last measure of each level, one whole period or more."""
    rising = np.asarray(rising, dtype=float)
    frequencies = []
    for k in range(len(bounds) - 1):
        end = bounds[k + 1]
        inside = rising[(rising >= end - measure) & (rising < end)]
        if inside.size < 2:
            raise DriftError(f"level {k}: {inside.size} rising edges in the last {measure * 1e9:.1f} ns, "
                             "the ring does not oscillate")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


@dataclass
class Answer:
    vtune: float
    kvco: float
    found: bool
    failure: str = None


def vtune_for(points, target):
    """Vtune where the measured tuning curve meets target, with its local gain.

    Outside the measured span the answer is a guess from the nearest two points, with found False.
    """
    table = {}
    for vtune, frequency in points:
        table[round(vtune, 6)] = frequency
    volts = np.array(sorted(table))
    freqs = np.array([table[v] for v in volts])
    if volts.size < 2:
        raise DriftError("a tuning curve needs two or more levels")
    if not np.all(np.isfinite(freqs)):
        raise DriftError("tuning curve holds a non-finite frequency")
    # Below the V-to-I's threshold the ring runs on its fixed current alone and its curve is flat, so a search
    # that strays there meets levels that do not rise. The target is solved on the rising part above them, and
    # only when it lies above every frequency of the flat part.
    falls = np.nonzero(np.diff(freqs) <= 0)[0]
    if falls.size:
        start = int(falls[-1]) + 1
        if volts.size - start < 2 or target <= np.max(freqs[:start + 1]):
            return Answer(None, None, False, f"the ring's frequency does not rise with vtune between "
                                             f"{volts[0]:.3f} and {volts[-1]:.3f} V")
        volts, freqs = volts[start:], freqs[start:]
    if not freqs[0] <= target <= freqs[-1]:
        i = 0 if target < freqs[0] else volts.size - 2
        slope = (freqs[i + 1] - freqs[i]) / (volts[i + 1] - volts[i])
        end = 0 if target < freqs[0] else -1
        return Answer(float(volts[end] + (target - freqs[end]) / slope), float(slope), False)

    curve = PchipInterpolator(volts, freqs)
    i = min(int(np.searchsorted(freqs, target)), volts.size - 1)
    low, high = volts[max(i - 1, 0)], volts[i]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve(middle) < target:
            low = middle
        else:
            high = middle
    vtune = 0.5 * (low + high)
    return Answer(float(vtune), float(curve.derivative()(vtune)), True)


# MARGINS

def margin(vtune, window):
    """Distance from vtune to the nearer edge of window, negative outside it."""
    low, high = window
    return min(vtune - low, high - vtune)


@dataclass
class Case:
    vdd: float
    target: float
    closing: float
    running: float
    band: int
    vtune_close: float
    vtune_run: float
    window_close: tuple
    window_run: tuple
    kvco_close: float = None
    kvco_run: float = None
    failure: str = None

    @property
    def margin_run(self):
        if self.failure:
            raise DriftError(f"{self.describe()}")
        return margin(self.vtune_run, self.window_run)

    def describe(self):
        head = (f"{self.vdd:.2f} V, {self.target / 1e6:.1f} MHz, closed at {self.closing:g} C in band {self.band}, "
                f"run at {self.running:g} C")
        if self.failure:
            return f"{head}: {self.failure}"
        gains = "" if self.kvco_close is None else f", Kvco {self.kvco_close / 1e6:.0f} MHz/V"
        return (f"{head}: vtune {self.vtune_close:.3f} V then {self.vtune_run:.3f} V "
                f"(drift {1000 * (self.vtune_run - self.vtune_close):+.0f} mV{gains}), "
                f"window {self.window_run[0]:.3f} to {self.window_run[1]:.3f} V, "
                f"margin {1000 * margin(self.vtune_close, self.window_close):.0f} mV closed, "
                f"{1000 * self.margin_run:.0f} mV run")


def worst_margin(cases):
    """Smallest margin at the running temperature over every case, in volts."""
    if not cases:
        raise DriftError("no drift case was run")
    return min(case.margin_run for case in cases)
