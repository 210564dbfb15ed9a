import math

import numpy as np

from wadringclock import edges
from wadringclock.spicedata import read_wrdata


class LockError(ValueError):
    pass


# EDGES

def rising_edges(time, volts, vdd):
    return edges.crossings(time, volts, 0.5 * vdd, rising=True)


def last_cycles(reference, cycles=10):
    """The last cycles + 1 reference edges, which bound that many whole cycles."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < cycles + 1:
        raise LockError(f"need {cycles + 1} reference edges for {cycles} cycles, got {reference.size}")
    return reference[-(cycles + 1):]


def phase_track(reference, feedback):
    """Reference edge times and feedback-minus-reference error, every matched edge."""
    try:
        times, error = edges.phase_error(reference, feedback)
    except edges.EdgeError as failure:
        raise LockError(f"no phase error: {failure}") from failure
    if times.size == 0:
        raise LockError("no feedback edge within half a reference period of any reference edge")
    return times, error


# FIGURES

def lock_error(reference, feedback, cycles=10):
    """Largest |phase error| at the reference edges of the last cycles."""
    window = last_cycles(reference, cycles)[1:]
    times, error = phase_track(reference, feedback)
    matched = np.isin(window, times)
    if not np.all(matched):
        missing = window[~matched][0]
        raise LockError(f"not locked: no divider edge within half a period of the reference edge at {missing * 1e9:.3f} ns")
    return float(np.max(np.abs(error[np.isin(times, window)])))


def step_error(reference, feedback):
    """|phase error| at the first reference edge."""
    reference = np.asarray(reference, dtype=float)
    times, error = phase_track(reference, feedback)
    if times[0] != reference[0]:
        raise LockError(f"no divider edge within half a period of the first reference edge at {reference[0] * 1e9:.3f} ns")
    return float(abs(error[0]))


def count_error(reference, output, n, cycles=10):
    """|output edges in the last cycles - cycles * n|.

    The counting window is the last cycles of the reference, moved so that
    its ends fall halfway between output edges; otherwise an edge that sits on
    a reference edge in lock is counted or missed at random.
    """
    window = last_cycles(reference, cycles)
    output = np.asarray(output, dtype=float)
    inside = output[(output >= window[0]) & (output < window[-1])]
    if inside.size < 2:
        raise LockError(f"only {inside.size} output edges over the last {cycles} reference cycles")
    period = float(np.median(np.diff(inside)))
    shift = (inside[0] - window[0]) - 0.5 * period
    counted = edges.count_between(output, window[0] + shift, window[-1] + shift)
    return abs(counted - cycles * n)


def spur_dbc(reference, output, cycles=10):
    """Reference spur from the output's edge times over the last cycles.

    The edge times are fitted by a line (carrier), and the residual's
    component at the reference frequency gives the peak phase deviation
    beta; a small sinusoidal phase modulation puts each sideband at beta/2.
    """
    window = last_cycles(reference, cycles)
    output = np.asarray(output, dtype=float)
    inside = output[(output >= window[0]) & (output < window[-1])]
    if inside.size < 4 * cycles:
        raise LockError(f"only {inside.size} output edges over the last {cycles} reference cycles, too few for a spur")

    index = np.arange(inside.size)
    slope, offset = np.polyfit(index, inside, 1)
    residual = inside - (offset + slope * index)

    f_ref = cycles / (window[-1] - window[0])
    component = 2.0 / inside.size * np.sum(residual * np.exp(-2j * np.pi * f_ref * inside))
    beta = 2 * np.pi * abs(component) / slope
    return 20 * math.log10(max(beta / 2, 1e-15))


def power_mw(time, current, vdd, start, stop):
    """vdd times the mean supply current over [start, stop], in mW.

    current is the current drawn from the supply (positive into the circuit).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise LockError(f"power window {start:.4g} to {stop:.4g} s is empty or outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")

    inner = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inner], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inner], [np.interp(stop, time, current)]])
    mean = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (stop - start))
    if mean <= 0:
        raise LockError(f"mean supply current {mean:.4g} A is not positive; pass the current drawn from the supply")
    return 1e3 * vdd * mean


def held_frequency(divided, n):
    """Ring frequency over the whole divider cycles between the first and last divider edge."""
    divided = np.asarray(divided, dtype=float)
    if divided.size < 2:
        raise LockError(f"need two or more divider edges for a held frequency, got {divided.size}")
    if np.any(np.diff(divided) <= 0):
        raise LockError("divider edges must rise in time")
    return n * (divided.size - 1) / (divided[-1] - divided[0])


# WAVEFORM FILE

def step_response(path, vdd, ref="v(ref)", feedback="v(div_out)"):
    """Phase error after the step, from a wrdata file of the loop run.

    Returns (time, error) in seconds: time from the first reference edge,
    which carries the step, and feedback minus reference at each reference
    edge that has a feedback edge within half a period.
    """
    data = read_wrdata(path, [ref, feedback])
    time = next(iter(data.values()))
    reference = rising_edges(time, data[ref.lower()], vdd)
    divided = rising_edges(time, data[feedback.lower()], vdd)
    if reference.size < 2:
        raise LockError(f"{path}: {reference.size} reference edges, too few for a step response")
    times, error = phase_track(reference, divided)
    if times[0] != reference[0]:
        raise LockError(f"{path}: no divider edge within half a period of the step at {reference[0] * 1e9:.3f} ns")
    return times - reference[0], error


def measure(path, vdd, n, cycles=10, ref="v(ref)", feedback="v(div_out)", output="v(clk_out)", supply="isupply"):
    """Lock figures from a wrdata file of the loop run.

    Returns (figures, failures): a dict of the figures that could be made,
    and a dict of the reason for each that could not.
    """
    data = read_wrdata(path, [ref, feedback, output, supply])
    time = next(iter(data.values()))

    reference = rising_edges(time, data[ref.lower()], vdd)
    divided = rising_edges(time, data[feedback.lower()], vdd)
    out = rising_edges(time, data[output.lower()], vdd)
    window = last_cycles(reference, cycles)

    steps = {
        "lock_error_ps": lambda: 1e12 * lock_error(reference, divided, cycles),
        "count_error": lambda: count_error(reference, out, n, cycles),
        "step_ps": lambda: 1e12 * step_error(reference, divided),
        "spur_dbc": lambda: spur_dbc(reference, out, cycles),
        "power_mw": lambda: power_mw(time, data[supply.lower()], vdd, window[0], window[-1]),
    }
    figures, failures = {}, {}
    for name, step in steps.items():
        try:
            figures[name] = step()
        except (LockError, edges.EdgeError) as failure:
            failures[name] = str(failure)
    return figures, failures
