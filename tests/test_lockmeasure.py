from pathlib import Path

import numpy as np
import pytest

from wadringclock import lockmeasure
from wadringclock.lockmeasure import LockError
from wadringclock.spicedata import WaveformError

CASES = Path(__file__).parent / "cases"
T_REF = 20e-9


def reference(cycles=14, start=5e-9):
    return start + T_REF * np.arange(cycles)


def output(ref, n, offset=0.0, deviation=0.0, harmonic=1):
    period = T_REF / n
    times = ref[0] + offset + period * np.arange(n * ref.size + n)
    return times + deviation * np.sin(2 * np.pi * harmonic / T_REF * times + 0.3)


# LOCK ERROR

@pytest.mark.parametrize("late, early", [(60e-12, -85e-12), (85e-12, -60e-12)])
def test_lock_error_is_largest_magnitude_in_last_cycles(late, early):
    ref = reference()
    error = np.full(ref.size, 10e-12)
    error[0] = 3e-9
    error[-7] = late
    error[-3] = early
    assert lockmeasure.lock_error(ref, ref + error) == pytest.approx(85e-12, abs=1e-15)


def test_lock_error_ignores_edges_before_last_cycles():
    ref = reference()
    error = np.full(ref.size, 10e-12)
    error[-11] = 900e-12
    assert lockmeasure.lock_error(ref, ref + error) == pytest.approx(10e-12, abs=1e-15)


def test_lock_error_fails_on_missing_divider_edge():
    ref = reference()
    divided = np.delete(ref + 5e-12, -4)
    with pytest.raises(LockError, match="not locked"):
        lockmeasure.lock_error(ref, divided)


def test_lock_error_needs_enough_reference_edges():
    ref = reference(cycles=8)
    with pytest.raises(LockError, match="11 reference edges"):
        lockmeasure.lock_error(ref, ref)


# STEP

@pytest.mark.parametrize("step", [2e-9, -2e-9])
def test_step_is_first_error_magnitude(step):
    ref = reference()
    error = np.full(ref.size, 5e-12)
    error[0] = step
    error[1] = 0.5 * step
    assert lockmeasure.step_error(ref, ref + error) == pytest.approx(2e-9, abs=1e-15)


def test_step_fails_without_first_divider_edge():
    ref = reference()
    with pytest.raises(LockError, match="first reference edge"):
        lockmeasure.step_error(ref, ref[1:] + 1e-12)


# COUNT

@pytest.mark.parametrize("offset", [0.0, 1e-12, -1e-12, 0.3e-9])
def test_count_in_lock_is_exact_whatever_the_edge_phase(offset):
    ref = reference()
    assert lockmeasure.count_error(ref, output(ref, 20, offset), 20) == 0


def test_count_error_of_wrong_modulus():
    ref = reference()
    assert lockmeasure.count_error(ref, output(ref, 21), 20) == 10
    assert lockmeasure.count_error(ref, output(ref, 10), 20) == 100
    assert lockmeasure.count_error(ref, output(ref, 20), 10) == 100


def test_count_needs_output_edges():
    ref = reference()
    with pytest.raises(LockError, match="output edges"):
        lockmeasure.count_error(ref, np.array([ref[-1] + 1e-9]), 20)


# SPUR

def test_spur_of_known_phase_modulation():
    ref = reference()
    # 1 ps peak on a 1 ns period: beta = 2 pi 1e-3, sideband beta / 2
    expected = 20 * np.log10(np.pi * 1e-3)
    assert lockmeasure.spur_dbc(ref, output(ref, 20, deviation=1e-12)) == pytest.approx(expected, abs=0.05)
    assert lockmeasure.spur_dbc(ref, output(ref, 20, deviation=2e-12)) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_ignores_second_harmonic_and_frequency_offset():
    ref = reference()
    times = output(ref, 20, deviation=1e-12, harmonic=2) * 1.0001
    assert lockmeasure.spur_dbc(ref, times) < -80


def test_spur_needs_output_edges():
    ref = reference()
    with pytest.raises(LockError, match="too few"):
        lockmeasure.spur_dbc(ref, output(ref, 2))


# POWER

def test_power_over_whole_periods():
    time = np.linspace(0, 100e-9, 10001)
    current = 5e-3 + 4e-3 * np.sign(np.sin(2 * np.pi * time / T_REF))
    assert lockmeasure.power_mw(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(9.0, rel=2e-3)


def test_power_fails_on_swapped_sign_and_bad_window():
    time = np.linspace(0, 100e-9, 101)
    current = np.full(time.size, 5e-3)
    with pytest.raises(LockError, match="not positive"):
        lockmeasure.power_mw(time, -current, 1.8, 20e-9, 80e-9)
    with pytest.raises(LockError, match="outside"):
        lockmeasure.power_mw(time, current, 1.8, 20e-9, 120e-9)
    with pytest.raises(LockError, match="empty"):
        lockmeasure.power_mw(time, current, 1.8, 80e-9, 20e-9)


# HELD FREQUENCY

def test_held_frequency_over_whole_divider_cycles():
    divided = 7e-9 + 20.1e-9 * np.arange(4)
    assert lockmeasure.held_frequency(divided, 20) == pytest.approx(20 / 20.1e-9, rel=1e-12)
    assert lockmeasure.held_frequency(divided, 10) == pytest.approx(10 / 20.1e-9, rel=1e-12)


def test_held_frequency_fails_on_too_few_or_unordered_edges():
    with pytest.raises(LockError, match="two or more"):
        lockmeasure.held_frequency([7e-9], 20)
    with pytest.raises(LockError, match="rise in time"):
        lockmeasure.held_frequency([7e-9, 47e-9, 27e-9], 20)


# DIVIDER TIMING

def ramp_wave(time, rises, width, high):
    """Trapezoid edges: each rise takes width from 0 to vdd and holds for high."""
    volts = np.zeros(time.size)
    for start in rises:
        up = np.clip((time - start) / width, 0, 1)
        down = np.clip((time - start - width - high) / width, 0, 1)
        volts = np.maximum(volts, 1.8 * (up - down))
    return volts


def test_divider_timing_of_known_edges():
    time = np.arange(0, 60e-9, 1e-12)
    osc = ramp_wave(time, 0.2e-9 + 1e-9 * np.arange(60), 20e-12, 0.48e-9)
    # 50% of the 60 ps div_out ramp comes 30 ps after its start, 330 ps after the osc edge's 50% at +10 ps
    divided = ramp_wave(time, 0.2e-9 + 10e-12 + 330e-12 - 30e-12 + 20e-9 * np.arange(1, 3), 60e-12, 9e-9)
    timing = lockmeasure.divider_timing(time, osc, divided, 1.8, 5e-9)
    assert timing.delay == pytest.approx(330e-12, abs=0.5e-12)
    assert timing.edge == pytest.approx(0.6 * 60e-12, abs=0.5e-12)
    assert timing.edges == 2


def test_divider_timing_fails_on_swapped_inputs():
    time = np.arange(0, 60e-9, 1e-12)
    osc = ramp_wave(time, 0.2e-9 + 1e-9 * np.arange(60), 20e-12, 0.48e-9)
    divided = ramp_wave(time, 0.5e-9 + 20e-9 * np.arange(1, 3), 60e-12, 9e-9)
    with pytest.raises(LockError, match="no oscillator edge before|missing"):
        lockmeasure.divider_timing(time, divided, osc, 1.8, 5e-9)


@pytest.mark.parametrize("after, message", [(50e-9, "no div_out edge"), (0.0, "no oscillator edge before")])
def test_divider_timing_fails_without_edges(after, message):
    time = np.arange(0, 60e-9, 1e-12)
    osc = ramp_wave(time, 25e-9 + 1e-9 * np.arange(30), 20e-12, 0.48e-9)
    divided = ramp_wave(time, 20e-9 * np.arange(1, 3), 60e-12, 9e-9)
    with pytest.raises(LockError, match=message):
        lockmeasure.divider_timing(time, osc, divided, 1.8, after)


def test_rise_times_skip_a_runt():
    time = np.arange(0, 10e-9, 1e-12)
    volts = ramp_wave(time, [2e-9, 6e-9], 100e-12, 1e-9)
    volts[(time > 0.5e-9) & (time < 0.6e-9)] = 0.6          # above 20%, never 80%
    assert lockmeasure.rise_times(time, volts, 1.8) == pytest.approx([60e-12, 60e-12], abs=0.5e-12)
    with pytest.raises(LockError, match="no rising edge"):
        lockmeasure.rise_times(time, np.zeros(time.size), 1.8)


# CORRECTION ABOUT THE LOCK POINT

LOCK_POINT = 49e-12


def ramped(ref, first, last):
    error = first + (last - first) * np.arange(ref.size) / (ref.size - 1)
    return ref + error


def test_correction_of_a_known_run():
    # lock point +49 ps, start 50 ps toward zero phase; the held ring drifts +20 ps and the loop leaves -15 ps
    ref = reference(cycles=11)
    check = lockmeasure.correction(ref, ramped(ref, -1e-12, 54e-12), LOCK_POINT, -50e-12, 20e-12)
    assert check.first == pytest.approx(-1e-12, abs=1e-15)
    assert check.last == pytest.approx(54e-12, abs=1e-15)
    assert check.start == pytest.approx(-50e-12, abs=1e-15)
    assert check.end == pytest.approx(-15e-12, abs=1e-15)
    assert check.failure is None


@pytest.mark.parametrize("lock_point, offset", [(LOCK_POINT, -50e-12), (-LOCK_POINT, 50e-12), (10e-12, -50e-12)])
def test_correction_about_the_lock_point(lock_point, offset):
    ref = reference(cycles=11)
    first = lock_point + offset
    check = lockmeasure.correction(ref, ramped(ref, first, lock_point + 0.2 * offset), lock_point, offset, 0.0)
    assert check.start == pytest.approx(offset, abs=1e-15)
    assert check.end == pytest.approx(0.2 * offset, abs=1e-15)
    assert check.failure is None


def test_correction_through_the_lock_point_is_of_the_right_sign():
    ref = reference(cycles=11)
    check = lockmeasure.correction(ref, ramped(ref, -1e-12, LOCK_POINT + 10e-12), LOCK_POINT, -50e-12, 0.0)
    assert check.failure is None


# Each case flips its verdict under one fault of the rule. Drift alone (+40 ps, start -50 ps from the lock
# point) passes without the drift term or with its sign swapped. A correction to -30 ps net passes with the
# drift taken once and fails with it taken twice or with its sign swapped. A start 50 ps below +49 ps fails
# with the lock point's sign swapped or doubled.
@pytest.mark.parametrize("first, last, drift, message", [
    (-1e-12, 39e-12, 40e-12, "no smaller"),
    (-1e-12, 59e-12, 40e-12, None),
    (-1e-12, 54e-12, 20e-12, None),
    (-1e-12, LOCK_POINT + 10e-12 - 40e-12, -40e-12, None),
    (-1e-12, LOCK_POINT - 55e-12, 0.0, "no smaller"),             # overshoot past the start
    (-1e-12, LOCK_POINT + 60e-12, 0.0, "no smaller"),             # beyond the start on the other side
    (-1e-12, LOCK_POINT - 80e-12, -20e-12, "no smaller"),         # growing error net of its drift
    (99e-12, LOCK_POINT, 0.0, "not near"),                        # placed on the drift's side, not toward zero
    (-51e-12, LOCK_POINT, 0.0, "not near"),                       # placed twice the offset away
    (LOCK_POINT - 20e-12, LOCK_POINT, 0.0, "not near"),           # placed under half the offset away
])
def test_correction_verdict(first, last, drift, message):
    ref = reference(cycles=11)
    check = lockmeasure.correction(ref, ramped(ref, first, last), LOCK_POINT, -50e-12, drift)
    if message is None:
        assert check.failure is None
    else:
        assert message in check.failure


@pytest.mark.parametrize("lock_point, offset, drift, message", [
    (LOCK_POINT, 0.0, 0.0, "not zero"),
    (LOCK_POINT, float("nan"), 0.0, "not zero"),
    (float("nan"), -50e-12, 0.0, "finite"),
    (LOCK_POINT, -50e-12, float("inf"), "finite"),
    (49.0, -50e-12, 0.0, "half a reference period"),              # a lock point in ps, not in s
])
def test_correction_fails_on_bad_values(lock_point, offset, drift, message):
    ref = reference(cycles=11)
    with pytest.raises(LockError, match=message):
        lockmeasure.correction(ref, ramped(ref, -1e-12, 54e-12), lock_point, offset, drift)


def test_correction_fails_on_missing_or_garbled_edges():
    ref = reference(cycles=11)
    divided = ramped(ref, -1e-12, 54e-12)
    with pytest.raises(LockError, match="within half a period"):
        lockmeasure.correction(ref, divided[:-1], LOCK_POINT, -50e-12, 0.0)
    with pytest.raises(LockError, match="within half a period"):
        lockmeasure.correction(ref, divided[1:], LOCK_POINT, -50e-12, 0.0)
    with pytest.raises(LockError, match="two or more"):
        lockmeasure.correction(ref[:1], divided[:1], LOCK_POINT, -50e-12, 0.0)
    with pytest.raises(LockError, match="rise in time"):
        lockmeasure.correction(ref[::-1], divided, LOCK_POINT, -50e-12, 0.0)


def square_waves(path, columns, period=T_REF, ramp=20e-12):
    """wrdata file of 1.8 V square waves that rise at the given edge times, name to times."""
    corners = {name: np.stack([edges - ramp / 2, edges + ramp / 2, edges + period / 2 - ramp / 2,
                               edges + period / 2 + ramp / 2], axis=1).ravel()
               for name, edges in columns.items()}
    time = np.union1d(np.concatenate(list(corners.values())), [0.0])
    waves = [np.interp(time, corners[name], np.tile([0.0, 1.8, 1.8, 0.0], len(columns[name])), left=0.0, right=0.0)
             for name in columns]
    rows = ["time " + " ".join(columns)]
    rows += [f"{t:.15e} " + " ".join(f"{wave[index]:.12e}" for wave in waves) for index, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_correction_of_a_known_file(tmp_path):
    ref = reference(cycles=11)
    path = square_waves(tmp_path / "loop.txt", {"v(ref)": ref, "v(div_out)": ramped(ref, -1e-12, 54e-12)})
    check = lockmeasure.run_correction(path, 1.8, LOCK_POINT, -50e-12, 20e-12)
    assert check.start == pytest.approx(-50e-12, abs=0.01e-12)
    assert check.end == pytest.approx(-15e-12, abs=0.01e-12)
    assert check.failure is None


@pytest.mark.parametrize("name, message", [
    ("lock_garbled.txt", "unparsed number"),
    ("lock_absent.txt", "cannot read"),
])
def test_correction_fails_on_bad_file(name, message):
    with pytest.raises(WaveformError, match=message):
        lockmeasure.run_correction(CASES / name, 1.8, LOCK_POINT, -50e-12, 0.0)


# WAVEFORM FILES

def test_measure_known_file():
    figures, failures = lockmeasure.measure(CASES / "lock_n4.txt", 1.8, 4)
    assert failures == {}
    assert figures["lock_error_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["step_ps"] == pytest.approx(1500.0, abs=0.5)
    assert figures["count_error"] == 0
    # 5 ps peak on a 5 ns period
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.1)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-6)


def test_measure_reports_wrong_modulus():
    figures, _ = lockmeasure.measure(CASES / "lock_n4.txt", 1.8, 8)
    assert figures["count_error"] == 40


@pytest.mark.parametrize("name, message", [
    ("lock_garbled.txt", "unparsed number"),
    ("lock_no_output.txt", "v\\(clk_out\\) missing"),
    ("lock_absent.txt", "cannot read"),
])
def test_measure_fails_on_bad_file(name, message):
    with pytest.raises(WaveformError, match=message):
        lockmeasure.measure(CASES / name, 1.8, 4)


# STEP RESPONSE

LOCK_N4_ERRORS = [1.5e-9, 0.5e-9, 20e-12, -40e-12, 25e-12, -10e-12, 30e-12, 15e-12, -20e-12, 5e-12, 10e-12, -5e-12]


def test_step_response_of_known_file():
    time, error = lockmeasure.step_response(CASES / "lock_n4.txt", 1.8)
    assert time == pytest.approx(T_REF * np.arange(12), abs=1e-15)
    assert error == pytest.approx(LOCK_N4_ERRORS, abs=0.5e-12)


def test_step_response_sign_follows_the_lagging_edge():
    _, error = lockmeasure.step_response(CASES / "lock_n4.txt", 1.8, ref="v(div_out)", feedback="v(ref)")
    assert error[:2] == pytest.approx([-1.5e-9, -0.5e-9], abs=0.5e-12)


def test_step_response_fails_without_divider_edge_at_the_step(tmp_path):
    rows = ["time v(ref) v(div_out)"]
    for t in np.arange(0, 100e-9, 0.5e-9):
        ref = 1.8 if (t % T_REF) >= 5e-9 and (t % T_REF) < 15e-9 else 0.0
        divided = 1.8 if t > 30e-9 and ((t - 5e-9) % T_REF) < 10e-9 else 0.0
        rows.append(f"{t:.6e} {ref} {divided}")
    path = tmp_path / "late.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(LockError, match="no divider edge"):
        lockmeasure.step_response(path, 1.8)


@pytest.mark.parametrize("name, message", [
    ("lock_garbled.txt", "unparsed number"),
    ("lock_absent.txt", "cannot read"),
])
def test_step_response_fails_on_bad_file(name, message):
    with pytest.raises(WaveformError, match=message):
        lockmeasure.step_response(CASES / name, 1.8)
