import numpy as np
import pytest

from wadringclock import drift
from wadringclock.drift import DriftError


# PUMP WINDOW

def pump_sweep():
    """Up current 100 uA falling to zero from 1.2 to 1.6 V, down current the mirror image from 0.4 to 0 V."""
    vctrl = np.arange(0.0, 1.8001, 0.01)
    up = 100e-6 * np.clip((1.6 - vctrl) / 0.4, 0, 1)
    down = -100e-6 * np.clip(vctrl / 0.4, 0, 1)
    return vctrl, up, down


def test_pump_window_of_known_sweep():
    vctrl, up, down = pump_sweep()
    low, high = drift.pump_window(vctrl, up, down, 0.9)
    assert low == pytest.approx(0.36, abs=1e-6)
    assert high == pytest.approx(1.24, abs=1e-6)


def test_pump_window_ignores_current_sign_and_order():
    vctrl, up, down = pump_sweep()
    assert drift.pump_window(vctrl, -up, -down, 0.9) == pytest.approx((0.36, 1.24))
    assert drift.pump_window(vctrl, down, up, 0.9) == pytest.approx((0.36, 1.24))


def test_pump_window_tolerance_moves_edges():
    vctrl, up, down = pump_sweep()
    low, high = drift.pump_window(vctrl, up, down, 0.9, tolerance=0.2)
    assert (low, high) == pytest.approx((0.32, 1.28))


@pytest.mark.parametrize("change", ["nan", "falling", "short", "outside", "dead"])
def test_pump_window_fails_on_garbled_sweep(change):
    vctrl, up, down = pump_sweep()
    v_mid = 0.9
    if change == "nan":
        up[40] = np.nan
    elif change == "falling":
        vctrl = vctrl[::-1]
    elif change == "short":
        up = up[:-1]
    elif change == "outside":
        v_mid = 2.0
    elif change == "dead":
        down = 0 * down
    with pytest.raises(DriftError):
        drift.pump_window(vctrl, up, down, v_mid)


# BAND CHOICE

ROW = [520e6, 600e6, 690e6, 790e6, 900e6, 1020e6, 1150e6, 1300e6]


def test_band_with_nearest_count_wins():
    assert drift.choose_band(ROW, 1000e6) == 5
    assert drift.choose_band(ROW, 800e6) == 3
    assert drift.choose_band(ROW, 600e6) == 1


def test_band_choice_counts_whole_divider_cycles():
    # 31.2 counts truncate to 31 and 32.8 to 32, so the faster band is chosen although 31.2 is nearer
    assert drift.band_counts([975e6, 1025e6], 1000e6) == [31, 32]
    assert drift.choose_band([975e6, 1025e6], 1000e6) == 1


def test_band_choice_fails_on_missing_frequency():
    with pytest.raises(DriftError):
        drift.choose_band([520e6, float("nan")], 600e6)
    with pytest.raises(DriftError):
        drift.choose_band([], 600e6)


def test_half_step_target_between_bracketing_bands():
    assert drift.half_step_target(ROW, 1000e6) == pytest.approx(960e6)
    assert drift.half_step_target(ROW, 700e6) == pytest.approx(740e6)


def test_half_step_target_fails_when_bands_do_not_rise():
    with pytest.raises(DriftError):
        drift.half_step_target(ROW[::-1], 1000e6)


# RING LEVELS

def test_level_bounds_hold_start_up_in_first_level():
    assert drift.level_bounds(3, 10e-9, 9e-9) == pytest.approx([0, 19e-9, 28e-9, 37e-9])


def test_level_frequencies_of_known_edges():
    bounds = drift.level_bounds(2, 10e-9, 9e-9)
    first = np.arange(0.3e-9, 19e-9, 1e-9)            # 1 GHz
    second = np.arange(19.2e-9, 28e-9, 1 / 600e6)     # 600 MHz
    frequencies = drift.level_frequencies(np.concatenate([first, second]), bounds, 5e-9)
    assert frequencies == pytest.approx([1e9, 600e6], rel=1e-9)


def test_level_frequencies_from_one_whole_period():
    bounds = drift.level_bounds(1, 10e-9, 9e-9)
    assert drift.level_frequencies([14.5e-9, 16.5e-9], bounds, 5e-9) == pytest.approx([500e6])


def test_level_frequencies_fail_when_ring_stops():
    bounds = drift.level_bounds(2, 10e-9, 9e-9)
    with pytest.raises(DriftError, match="level 1"):
        drift.level_frequencies(np.arange(0.3e-9, 19e-9, 1e-9), bounds, 5e-9)
    with pytest.raises(DriftError, match="level 1"):
        drift.level_frequencies(list(np.arange(0.3e-9, 19e-9, 1e-9)) + [25e-9], bounds, 5e-9)


# TUNING CURVE

def curve_points(volts):
    return [(v, 500e6 + 600e6 * v ** 2) for v in volts]


def test_vtune_for_curved_tuning():
    answer = drift.vtune_for(curve_points([0.7, 0.8, 0.9, 1.0, 1.1]), 1000e6)
    assert answer.found
    assert answer.vtune == pytest.approx(np.sqrt(500 / 600), abs=1e-3)
    assert answer.kvco == pytest.approx(1200e6 * np.sqrt(500 / 600), rel=0.02)


def test_vtune_for_in_any_point_order():
    points = curve_points([1.1, 0.7, 0.9, 1.0, 0.8])
    assert drift.vtune_for(points, 1000e6).vtune == pytest.approx(np.sqrt(500 / 600), abs=1e-3)


def test_vtune_for_outside_span_guesses_on_the_right_side():
    points = curve_points([0.7, 0.8])
    above = drift.vtune_for(points, 1000e6)
    below = drift.vtune_for(points, 700e6)
    assert not above.found and above.vtune > 0.8
    assert not below.found and below.vtune < 0.7


def test_vtune_for_fails_when_frequency_falls_with_vtune():
    answer = drift.vtune_for([(0.7, 1.1e9), (0.8, 1.0e9), (0.9, 0.9e9)], 1e9)
    assert answer.vtune is None and "does not rise" in answer.failure


def test_vtune_for_solves_above_a_flat_part_and_fails_within_it():
    flat = [(0.42, 1.005e9), (0.50, 1.004e9), (0.60, 1.016e9), (0.75, 1.100e9), (0.85, 1.180e9)]
    answer = drift.vtune_for(flat, 1.0758e9)
    assert answer.found and 0.70 < answer.vtune < 0.75
    assert drift.vtune_for(flat[::-1], 1.0758e9).vtune == pytest.approx(answer.vtune)
    within = drift.vtune_for(flat, 1.0045e9)
    assert not within.found and "does not rise" in within.failure
    falling_top = [(0.6, 1.0e9), (0.7, 1.1e9), (0.8, 1.05e9)]
    assert "does not rise" in drift.vtune_for(falling_top, 1.08e9).failure


def test_vtune_for_fails_on_garbled_curve():
    with pytest.raises(DriftError):
        drift.vtune_for([(0.7, 1e9)], 1e9)
    with pytest.raises(DriftError):
        drift.vtune_for([(0.7, 1e9), (0.8, float("nan"))], 1e9)


# MARGINS

def case(vtune_run, window_run=(0.35, 1.3), failure=None):
    return drift.Case(1.71, 1e9, -40, 125, 6, 0.9, vtune_run, (0.35, 1.3), window_run, failure=failure)


def test_margin_to_nearer_edge_with_sign():
    assert drift.margin(0.5, (0.35, 1.3)) == pytest.approx(0.15)
    assert drift.margin(1.2, (0.35, 1.3)) == pytest.approx(0.1)
    assert drift.margin(1.4, (0.35, 1.3)) == pytest.approx(-0.1)
    assert drift.margin(0.3, (0.35, 1.3)) == pytest.approx(-0.05)


def test_worst_margin_in_either_order():
    cases = [case(0.5), case(1.25), case(0.9)]
    assert drift.worst_margin(cases) == pytest.approx(0.05)
    assert drift.worst_margin(cases[::-1]) == pytest.approx(0.05)


def test_worst_margin_fails_on_failed_or_missing_case():
    with pytest.raises(DriftError):
        drift.worst_margin([case(0.9), case(None, failure="no convergence within 6 runs")])
    with pytest.raises(DriftError):
        drift.worst_margin([])


# STAIRCASE

def test_staircase_goes_down_then_up_from_v_mid():
    levels = drift.staircase(0.9, 0.25, 0.3, 1.5)
    assert levels == pytest.approx([0.9, 0.65, 0.4, 0.9, 1.15, 1.4])


def test_settled_values_of_known_steps():
    time = np.arange(0, 300e-9 + 1e-12, 1e-9)
    values = np.where(time < 100e-9, 1.0, np.where(time < 200e-9, -2.0, 3.0))
    # a settling spike at the start of each step must not enter the mean
    values[(time > 100e-9) & (time < 105e-9)] = 50.0
    assert drift.settled_values(time, values, 100e-9, 3, 5e-9) == pytest.approx([1.0, -2.0, 3.0])


def test_settled_values_fails_on_short_waveform():
    time = np.arange(0, 150e-9, 1e-9)
    with pytest.raises(DriftError, match="before the last step"):
        drift.settled_values(time, np.ones_like(time), 100e-9, 3, 5e-9)


def test_sweep_from_staircase_sorts_and_drops_repeated_v_mid():
    vctrl, current = drift.sweep_from_staircase([0.9, 0.65, 0.9, 1.15], [1.0, 2.0, 1.0, 3.0])
    assert list(vctrl) == pytest.approx([0.65, 0.9, 1.15])
    assert list(current) == pytest.approx([2.0, 1.0, 3.0])
    with pytest.raises(DriftError):
        drift.sweep_from_staircase([0.9, 0.65], [1.0])
