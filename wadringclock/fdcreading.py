"""FDC reading against the ring's own edges."""

from dataclasses import dataclass

import numpy as np

from wadringclock import edges

FULL_SCALE = 4096
SAMPLES = 128


class ReadingError(ValueError):
    pass


@dataclass
class Comparison:
    f_fdc: float
    f_ring: float
    error_pct: float
    error_counts: float


def _levels(values, vdd, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ReadingError(f"{name}: no samples")
    if not np.all(np.isfinite(values)):
        raise ReadingError(f"{name}: non-finite sample")
    return values > 0.5 * vdd


def word(bits, vdd):
    """Two's-complement word from bit waveforms, LSB first; the last bit is the sign."""
    if len(bits) < 2:
        raise ReadingError("a signed word needs two or more bits")
    levels = [_levels(bit, vdd, f"bit {index}") for index, bit in enumerate(bits)]
    if len({level.size for level in levels}) != 1:
        raise ReadingError("bit waveforms differ in length")
    value = sum(level.astype(np.int64) << index for index, level in enumerate(levels[:-1]))
    return value - (levels[-1].astype(np.int64) << (len(bits) - 1))


def code(bits, vdd):
    """Unsigned code from bit waveforms, LSB first."""
    levels = [_levels(bit, vdd, f"bit {index}") for index, bit in enumerate(bits)]
    return sum(level.astype(np.int64) << index for index, level in enumerate(levels))


def reading_at_done(time, done, reading, vdd, settle=1e-9):
    """The reading a settle time after done first rises, and that time."""
    time = np.asarray(time, dtype=float)
    rises = edges.crossings(time, np.asarray(done, dtype=float), 0.5 * vdd)
    if rises.size == 0:
        raise ReadingError("done never rose: the reading did not finish")
    when = rises[0] + settle
    if when > time[-1]:
        raise ReadingError(f"run ends {1e9 * (when - time[-1]):.2f} ns too early to read the word after done")
    index = int(np.searchsorted(time, when))
    return int(np.asarray(reading)[index]), float(rises[0])


def compare(reading, n, f_ref, f_ring):
    """A reading's frequency f_ref*(N + reading/4096) against the ring's."""
    if not -FULL_SCALE <= reading <= FULL_SCALE:
        raise ReadingError(f"reading {reading} outside +-{FULL_SCALE}")
    if f_ref <= 0 or f_ring <= 0:
        raise ReadingError("frequencies must be positive")
    f_fdc = f_ref * (n + reading / FULL_SCALE)
    return Comparison(
        f_fdc=f_fdc,
        f_ring=f_ring,
        error_pct=100.0 * abs(f_fdc - f_ring) / f_ring,
        error_counts=abs(n + reading / FULL_SCALE - f_ring / f_ref),
    )


def window_frequency(ring_edges, start, stop):
    """Mean frequency over whole ring periods inside [start, stop]."""
    inside = edges.window(ring_edges, start, stop)
    if inside.size < 2:
        raise ReadingError(f"{inside.size} ring edges between {start:.4g} s and {stop:.4g} s")
    return edges.frequency(inside)


def multibit_steps(codes, least_bits=3):
    """Modulus changes that flip least_bits or more bits at once, as (before, after) pairs."""
    codes = np.asarray(codes, dtype=np.int64)
    change = np.nonzero(np.diff(codes))[0]
    steps = []
    for index in change:
        before, after = int(codes[index]), int(codes[index + 1])
        if bin(before ^ after).count("1") >= least_bits:
            steps.append((before, after))
    return steps


def swing(values):
    """Lowest and highest value of a waveform."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ReadingError("swing: no samples")
    if not np.all(np.isfinite(values)):
        raise ReadingError("swing: non-finite sample")
    return float(values.min()), float(values.max())


def start_offset(time, volts, carries, settled_from):
    """Mean of volts at carries[settled_from:] less its value at the first carry."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    carries = np.asarray(carries, dtype=float)
    if time.size < 2 or time.shape != volts.shape:
        raise ReadingError("start_offset: time and volts must be equal-length arrays of two or more samples")
    if not np.all(np.isfinite(volts)):
        raise ReadingError("start_offset: non-finite sample")
    if carries.size <= settled_from:
        raise ReadingError(f"start_offset: {carries.size} carries, more than {settled_from} needed")
    if carries[0] < time[0] or carries[-1] > time[-1]:
        raise ReadingError("start_offset: carries outside the waveform")
    at_carries = np.interp(carries, time, volts)
    return float(np.mean(at_carries[settled_from:]) - at_carries[0])


def sinc2_weights(samples=SAMPLES):
    """Weights of the sinc2 decimator over its samples, as the logic applies them."""
    half = samples // 2
    weights = np.array([index if index < half else samples - index for index in range(samples)], dtype=float)
    weights[-1] = 1.0
    return weights


def weighted_frequency(ring_edges, carries):
    """Ring frequency over each carry interval, averaged with the sinc2 weights.

    This is what a decimated reading measures; it differs from the plain mean frequency only while the
    ring's frequency moves during the reading.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    carries = np.asarray(carries, dtype=float)
    if carries.size != SAMPLES + 1:
        raise ReadingError(f"{carries.size} carries, {SAMPLES + 1} needed")
    if ring_edges.size < 2 or carries[0] < ring_edges[0] or carries[-1] > ring_edges[-1]:
        raise ReadingError("carries outside the ring's edges")
    if np.any(np.diff(carries) <= 0) or np.any(np.diff(ring_edges) <= 0):
        raise ReadingError("edges out of order")
    cycles = np.interp(carries, ring_edges, np.arange(ring_edges.size))
    per_interval = np.diff(cycles) / np.diff(carries)
    weights = sinc2_weights()
    return float(np.sum(weights * per_interval) / np.sum(weights))
