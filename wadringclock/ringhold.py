"""Sequence timing, band choice and held-ring drift of the ringhold bench."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
N = 20

# SEQUENCE TIMING
# Reference cycles from the edge that enters start-up, as pll_sequencer, band_search and tap_search count them
# and rtl/tb/pll_ctrl_tb.sv checks them.
STARTUP_CYCLES = 16
BAND_TRIALS = 3
BAND_TRIAL_CYCLES = 34
BAND_COUNT_CYCLES = 32
BAND_START = 4                    # first trial band, 3'b100
TAP_STEPS = ((16, 2), (16, 2), (16, 2), (16, 2), (32, 2), (32, 2))   # samples and delay of each step
READING_SAMPLES = 128
READING_DELAY = 5
STEP_TAIL = 2                     # cycles of a step after its samples and delay
RELEASE_OFFSET = 0.5              # the divider is released on the falling edge of the delay's last count


class HoldError(ValueError):
    pass


def step_cycles(samples, delay):
    return samples + delay + STEP_TAIL + 1


@dataclass
class Sequence:
    band_steps: list        # (time, band): band 0 through start-up, each trial's band, then the chosen band
    bypass_open: float      # end of the band search, where the tap search starts
    window_a: tuple         # (start, stop) of reading A's samples
    window_b: tuple
    f_ref: float

    def describe(self):
        return (f"bands {' '.join(f'{band}@{time * 1e6:.3f}us' for time, band in self.band_steps)}, "
                f"bypass open at {self.bypass_open * 1e6:.3f} us, reading A {self.window_a[0] * 1e6:.3f} to "
                f"{self.window_a[1] * 1e6:.3f} us, reading B {self.window_b[0] * 1e6:.3f} to "
                f"{self.window_b[1] * 1e6:.3f} us")


def sequence(trials, chosen, f_ref=F_REF):
    """Times of the FDC-mode sequence from enable for the trial bands and the chosen band, without a band move.

    Each reading's window runs from its divider release, which the first carry follows within a few ring periods,
    to its last sample, 127 reference periods later.
    """
    if len(trials) != BAND_TRIALS:
        raise HoldError(f"{len(trials)} trial bands, the band search makes {BAND_TRIALS}")
    period = 1 / f_ref
    steps = [(0.0, 0)]
    for index, band in enumerate(list(trials) + [chosen]):
        steps.append(((STARTUP_CYCLES + index * BAND_TRIAL_CYCLES) * period, band))
    band_end = STARTUP_CYCLES + BAND_TRIALS * BAND_TRIAL_CYCLES
    reading_a = band_end + sum(step_cycles(samples, delay) for samples, delay in TAP_STEPS)
    reading_b = reading_a + step_cycles(READING_SAMPLES, READING_DELAY)
    windows = []
    for start in (reading_a, reading_b):
        release = start + READING_DELAY + RELEASE_OFFSET
        windows.append((release * period, (release + READING_SAMPLES - 1) * period))
    return Sequence(steps, band_end * period, windows[0], windows[1], f_ref)


# BAND SEARCH

def band_count(frequency, n=N, f_ref=F_REF, cycles=BAND_COUNT_CYCLES):
    """Divider edges counted over cycles reference periods, whole edges only."""
    return math.floor(cycles * frequency / (n * f_ref) + 1e-9)


def band_search(frequencies, n=N, f_ref=F_REF):
    """Trial bands and the chosen band of the binary band search on counts at V_mid.

    A count at or below 32 is slow and keeps its bit; the chosen band is the nearer by count of the last slow
    and the last fast trial (the slow one on a tie), band 0 with no slow trial and band 7 with no fast one.
    """
    frequencies = [float(f) for f in frequencies]
    if len(frequencies) != 8 or not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise HoldError(f"band search needs 8 positive frequencies, got {frequencies}")
    result, trials = 0, []
    below = above = None
    band = BAND_START
    for trial in range(BAND_TRIALS):
        trials.append(band)
        count = band_count(frequencies[band], n, f_ref)
        if count <= BAND_COUNT_CYCLES:
            result = band
            below = (band, count)
        else:
            above = (band, count)
        if trial < BAND_TRIALS - 1:
            band = result | (2 >> trial)
    if below is None:
        return trials, 0
    if above is None:
        return trials, 7
    nearer_above = above[1] - BAND_COUNT_CYCLES < BAND_COUNT_CYCLES - below[1]
    return trials, above[0] if nearer_above else below[0]


def nearest_tap(frequencies, target):
    """Tap whose frequency is nearest target; frequencies are by tap from 0."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise HoldError("tap frequencies must be a list of finite numbers")
    return int(np.argmin(np.abs(frequencies - target)))


# DRIFT

def window_frequency(rising, start, stop):
    """Mean frequency over [start, stop] from the rising edges in it.

    The edges must cover the window, one period from each end at most, and none may be missing inside it.
    """
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or not np.all(np.isfinite(rising)):
        raise HoldError("edge times must be a list of finite numbers")
    if rising.size > 1 and np.any(np.diff(rising) <= 0):
        raise HoldError("edge times do not rise")
    if not stop > start:
        raise HoldError(f"window {start} to {stop} s is empty")
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 3:
        raise HoldError(f"{inside.size} rising edges from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    periods = np.diff(inside)
    typical = float(np.median(periods))
    if periods.max() > 1.5 * typical:
        gap = inside[int(np.argmax(periods))]
        raise HoldError(f"edge missing after {gap * 1e6:.4f} us: a gap of {periods.max() / typical:.2f} periods")
    if inside[0] - start > 1.5 * typical or stop - inside[-1] > 1.5 * typical:
        raise HoldError(f"edges from {inside[0] * 1e6:.4f} to {inside[-1] * 1e6:.4f} us do not cover the window "
                        f"{start * 1e6:.4f} to {stop * 1e6:.4f} us")
    return (inside.size - 1) / (inside[-1] - inside[0])


@dataclass
class Drift:
    f_a: float
    f_b: float
    count: float            # |f_B - f_A| in counts of f_ref


def hold_drift(rising, window_a, window_b, f_ref=F_REF):
    """Mean frequencies over both reading windows and the count between them."""
    f_a = window_frequency(rising, *window_a)
    f_b = window_frequency(rising, *window_b)
    return Drift(f_a, f_b, abs(f_b - f_a) / f_ref)


def first_sample_window(step_start, f_ref=F_REF):
    """Count interval of the tap search's first sample, from the start of its first step."""
    release = (TAP_STEPS[0][1] + RELEASE_OFFSET) / f_ref
    return step_start + release, step_start + release + 1 / f_ref


def band_settle(rising, step_start, final_window, f_ref=F_REF):
    """Frequency over the first sample's count interval against the settled frequency, as a fraction."""
    first = window_frequency(rising, *first_sample_window(step_start, f_ref))
    final = window_frequency(rising, *final_window)
    return first, final, abs(first / final - 1)


def window_trace(rising, start, stop, pieces):
    """Mean frequency over each of pieces equal parts of [start, stop], for the log."""
    bounds = np.linspace(start, stop, pieces + 1)
    return [window_frequency(rising, low, high) for low, high in zip(bounds[:-1], bounds[1:])]


# RTL CONSTANTS

def rtl_constants(folder=ROOT / "rtl"):
    """Start-up, band-trial and FDC-step constants as the RTL writes them."""
    sequencer = (Path(folder) / "pll_sequencer.sv").read_text()
    search = (Path(folder) / "band_search.sv").read_text()
    found = {}
    patterns = {
        "startup_last": (sequencer, r"STARTUP_LAST\s*=\s*8'd(\d+)"),
        "trial_last": (search, r"TRIAL_LAST\s*=\s*6'd(\d+)"),
        "target": (search, r"TARGET\s*=\s*8'd(\d+)"),
        "samples": (sequencer, r"assign samples\s*=\s*state != TAP \? 8'd(\d+) : tap_long_sum \? 8'd(\d+) : 8'd(\d+);"),
        "delay": (sequencer, r"assign delay\s*=\s*state == TAP \? 8'd(\d+) : 8'd(\d+);"),
        "step_last": (sequencer, r"assign step_last\s*=\s*samples \+ delay \+ 8'd(\d+);"),
    }
    for name, (text, pattern) in patterns.items():
        match = re.search(pattern, text)
        if not match:
            raise HoldError(f"{name} not found in the RTL")
        found[name] = tuple(int(group) for group in match.groups())
    return found
