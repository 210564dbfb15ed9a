import math
from dataclasses import dataclass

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


def rise_times(time, volts, vdd, low=0.2, high=0.8):
    """Time from the low to the high share of vdd at each rising edge that crosses both."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    starts = edges.crossings(time, volts, low * vdd, rising=True)
    ends = edges.crossings(time, volts, high * vdd, rising=True)
    if starts.size == 0 or ends.size == 0:
        raise LockError(f"no rising edge from {low:.0%} to {high:.0%} of the supply")
    index = np.searchsorted(ends, starts)
    inside = index < ends.size
    starts, ends = starts[inside], ends[index[inside]]
    # a start whose next high crossing comes after a later start is a runt, not an edge
    whole = np.append(starts[1:] > ends[:-1], True) if starts.size else starts.astype(bool)
    if not np.any(whole):
        raise LockError("no whole rising edge")
    return ends[whole] - starts[whole]


@dataclass
class DividerTiming:
    delay: float            # last oscillator rising edge to div_out rising edge, median (s)
    edge: float             # div_out 20 to 80% rise time, median (s)
    edges: int              # div_out edges used


def divider_timing(time, osc, divided, vdd, after=0.0):
    """Delay and rise time of the divider's output edges after a given time, each against the oscillator's
    last rising edge before it."""
    time = np.asarray(time, dtype=float)
    clock = rising_edges(time, osc, vdd)
    output = rising_edges(time, divided, vdd)
    output = output[output > after]
    if output.size == 0:
        raise LockError(f"no div_out edge after {after * 1e9:.1f} ns")
    before = np.searchsorted(clock, output) - 1
    if np.any(before < 0):
        raise LockError(f"no oscillator edge before the div_out edge at {output[before < 0][0] * 1e9:.3f} ns")
    delay = output - clock[before]
    period = float(np.median(np.diff(clock))) if clock.size > 1 else math.inf
    if np.any(delay > 1.5 * period):
        raise LockError("oscillator edges are missing before a div_out edge")
    rise = rise_times(time[time > after], np.asarray(divided, dtype=float)[time > after], vdd)
    return DividerTiming(float(np.median(delay)), float(np.median(rise)), int(output.size))


@dataclass
class Correction:
    first: float            # phase error at the first reference edge (s)
    last: float             # phase error at the last reference edge (s)
    start: float            # first error from the lock point (s)
    end: float              # last error from the lock point, less the held ring's drift (s)
    failure: str = None     # why the run shows no correction of the right sign, or None


def correction(reference, feedback, lock_point, offset, drift):
    """Phase error at the first and last reference edge of a run that starts offset away from its lock point
    (s, positive when the feedback lags), judged about the lock point. drift is the error that the held ring
    alone would add from the first to the last reference edge. The correction has the right sign when the start
    has the offset's sign, within half the offset, and the end, net of the drift, is smaller in magnitude."""
    if not (math.isfinite(offset) and offset != 0):
        raise LockError(f"offset {offset} must be finite and not zero")
    if not (math.isfinite(lock_point) and math.isfinite(drift)):
        raise LockError(f"lock point {lock_point} and drift {drift} must be finite")
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2:
        raise LockError(f"{reference.size} reference edges, a correction needs two or more")
    if np.any(np.diff(reference) <= 0):
        raise LockError("reference edges must rise in time")
    half = 0.5 * float(np.min(np.diff(reference)))
    if abs(lock_point) + abs(offset) >= half:
        raise LockError(f"lock point {lock_point * 1e12:+.1f} ps and offset {offset * 1e12:+.1f} ps reach past half "
                        f"a reference period")
    times, error = phase_track(reference, feedback)
    for end in (reference[0], reference[-1]):
        if end not in times:
            raise LockError(f"no divider edge within half a period of the reference edge at {end * 1e9:.3f} ns")
    first, last = float(error[times == reference[0]][0]), float(error[times == reference[-1]][0])
    start, end = first - lock_point, last - lock_point - drift
    failure = None
    if math.copysign(1, start) != math.copysign(1, offset) or abs(start - offset) > 0.5 * abs(offset):
        failure = (f"the run starts {start * 1e12:+.1f} ps from its lock point of {lock_point * 1e12:+.1f} ps, not "
                   f"near the {offset * 1e12:+.1f} ps placed")
    elif abs(end) >= abs(start):
        failure = (f"from the lock point the phase error went from {start * 1e12:+.1f} to {end * 1e12:+.1f} ps net "
                   f"of the held ring's {drift * 1e12:+.1f} ps of drift, no smaller in magnitude")
    return Correction(first, last, start, end, failure)


def run_correction(path, vdd, lock_point, offset, drift, ref="v(ref)", feedback="v(div_out)"):
    """correction() of the run in a wrdata file, over all its reference edges."""
    data = read_wrdata(path, [ref, feedback])
    time = next(iter(data.values()))
    reference = rising_edges(time, data[ref.lower()], vdd)
    divided = rising_edges(time, data[feedback.lower()], vdd)
    return correction(reference, divided, lock_point, offset, drift)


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
