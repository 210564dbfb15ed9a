import numpy as np
import pytest

from wadringclock import ringhold


def edges_of(frequency_at, start, stop, step=1e-12):
    """Rising edges of a ring whose frequency follows frequency_at(t), by integrating its phase."""
    time = np.arange(start, stop, step)
    phase = np.cumsum(frequency_at(time)) * step
    whole = np.floor(phase)
    index = np.nonzero(np.diff(whole) > 0)[0]
    return time[index + 1]


# SEQUENCE

def test_sequence_follows_the_rtl_cycle_counts():
    timing = ringhold.sequence([4, 6, 7], 7)
    cycle = 20e-9
    assert [band for _, band in timing.band_steps] == [0, 4, 6, 7, 7]
    assert [time / cycle for time, _ in timing.band_steps] == pytest.approx([0, 16, 50, 84, 118])
    assert timing.bypass_open / cycle == pytest.approx(118)
    # tap search 158 cycles, readings 136 each, release 5.5 cycles into a reading, 128 samples from it
    assert np.array(timing.window_a) / cycle == pytest.approx([281.5, 408.5])
    assert np.array(timing.window_b) / cycle == pytest.approx([417.5, 544.5])


def test_sequence_needs_three_trials():
    with pytest.raises(ringhold.HoldError):
        ringhold.sequence([4, 6], 6)


def test_constants_match_the_rtl():
    found = ringhold.rtl_constants()
    assert found["startup_last"] == (ringhold.STARTUP_CYCLES - 1,)
    assert found["trial_last"] == (ringhold.BAND_TRIAL_CYCLES - 1,)
    assert found["target"] == (ringhold.BAND_COUNT_CYCLES,)
    assert found["samples"] == (ringhold.READING_SAMPLES, 32, 16)
    assert found["delay"] == (2, ringhold.READING_DELAY)
    assert found["step_last"] == (ringhold.STEP_TAIL,)
    assert [samples for samples, _ in ringhold.TAP_STEPS] == [16] * 4 + [32] * 2


def test_constants_fail_on_a_changed_rtl(tmp_path):
    (tmp_path / "pll_sequencer.sv").write_text("localparam logic [7:0] STARTUP_LAST = 8'd15;\n")
    (tmp_path / "band_search.sv").write_text("")
    with pytest.raises(ringhold.HoldError):
        ringhold.rtl_constants(tmp_path)


# BAND SEARCH

BANDS = [600e6, 660e6, 720e6, 790e6, 860e6, 930e6, 1010e6, 1090e6]


def test_band_search_known_path():
    # counts 27 and 32 are slow, 34 is fast and two away, so band 6 at exactly 32
    assert [ringhold.band_count(f) for f in BANDS] == [19, 21, 23, 25, 27, 29, 32, 34]
    assert ringhold.band_search(BANDS) == ([4, 6, 7], 6)


def table(f5, f6):
    return [600e6, 660e6, 720e6, 790e6, 860e6, f5, f6, 1150e6]


def test_band_search_picks_the_nearer_side_in_both_orders():
    # band 5 slow at 30 and band 6 fast at 33: the fast one is nearer
    assert ringhold.band_search(table(950e6, 1040e6)) == ([4, 6, 5], 6)
    # band 5 slow at 31 and band 6 fast at 34: the slow one is nearer
    assert ringhold.band_search(table(990e6, 1070e6)) == ([4, 6, 5], 5)
    # 31 and 33 tie, and the slow band is kept
    assert ringhold.band_search(table(990e6, 1040e6)) == ([4, 6, 5], 5)


def test_band_search_ends():
    assert ringhold.band_search([1.5e9] * 8) == ([4, 2, 1], 0)
    assert ringhold.band_search([0.5e9] * 8) == ([4, 6, 7], 7)


def test_band_search_refuses_garbled_tables():
    with pytest.raises(ringhold.HoldError):
        ringhold.band_search(BANDS[:7])
    with pytest.raises(ringhold.HoldError):
        ringhold.band_search(BANDS[:7] + [float("nan")])


def test_nearest_tap():
    taps = 951e6 + 4e6 * np.arange(32)
    assert ringhold.nearest_tap(taps, 1e9) == 12
    assert ringhold.nearest_tap(taps[::-1], 1e9) == 19
    with pytest.raises(ringhold.HoldError):
        ringhold.nearest_tap([], 1e9)


# DRIFT

WINDOW_A = (5.61e-6, 8.17e-6)
WINDOW_B = (8.33e-6, 10.89e-6)


def test_steady_ring_reads_its_frequency():
    rising = edges_of(lambda t: np.full(t.shape, 1.0e9), 5.5e-6, 11e-6)
    drift = ringhold.hold_drift(rising, WINDOW_A, WINDOW_B)
    assert drift.f_a == pytest.approx(1.0e9, rel=1e-8)
    assert drift.f_b == pytest.approx(1.0e9, rel=1e-8)
    assert drift.count < 1e-5


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_a_step_between_the_windows_reads_in_counts_both_ways(sign):
    # 100 kHz between the readings is 0.002 count at 50 MHz
    step = sign * 100e3
    rising = edges_of(lambda t: 1.0e9 + step * (t > 8.25e-6), 5.5e-6, 11e-6)
    drift = ringhold.hold_drift(rising, WINDOW_A, WINDOW_B)
    assert drift.f_b - drift.f_a == pytest.approx(step, rel=0.02)
    assert drift.count == pytest.approx(0.002, rel=0.02)


def test_a_ramp_reads_its_mean_over_each_window():
    slope = 40e3 / 1e-6
    rising = edges_of(lambda t: 1.0e9 + slope * (t - 5e-6), 5.5e-6, 11e-6)
    drift = ringhold.hold_drift(rising, WINDOW_A, WINDOW_B)
    assert drift.f_a == pytest.approx(1.0e9 + slope * (np.mean(WINDOW_A) - 5e-6), abs=2e3)
    assert drift.f_b == pytest.approx(1.0e9 + slope * (np.mean(WINDOW_B) - 5e-6), abs=2e3)
    assert drift.count == pytest.approx(slope * 2.72e-6 / 50e6, rel=0.01)


def test_window_trace_follows_a_ramp():
    slope = 1e6 / 1e-6
    rising = edges_of(lambda t: 1.0e9 + slope * (t - 5e-6), 5.5e-6, 9e-6)
    trace = ringhold.window_trace(rising, 6e-6, 8e-6, 4)
    assert np.diff(trace) == pytest.approx([0.5e6] * 3, rel=0.01)


def test_missing_edge_fails():
    rising = edges_of(lambda t: np.full(t.shape, 1.0e9), 5.5e-6, 11e-6)
    with pytest.raises(ringhold.HoldError, match="missing"):
        ringhold.hold_drift(np.delete(rising, 4000), WINDOW_A, WINDOW_B)


def test_edges_that_stop_early_fail():
    rising = edges_of(lambda t: np.full(t.shape, 1.0e9), 5.5e-6, 10e-6)
    with pytest.raises(ringhold.HoldError, match="cover"):
        ringhold.hold_drift(rising, WINDOW_A, WINDOW_B)


def test_no_edges_fail():
    with pytest.raises(ringhold.HoldError):
        ringhold.hold_drift([], WINDOW_A, WINDOW_B)


@pytest.mark.parametrize("garbled", [
    lambda r: r[::-1],
    lambda r: np.where(np.arange(r.size) == 100, np.nan, r),
    lambda r: r.reshape(-1, 1)[: (r.size // 2) * 2].reshape(-1, 2),
])
def test_garbled_edges_fail(garbled):
    rising = edges_of(lambda t: np.full(t.shape, 1.0e9), 5.5e-6, 11e-6)
    with pytest.raises(ringhold.HoldError):
        ringhold.hold_drift(garbled(rising), WINDOW_A, WINDOW_B)


def test_empty_window_fails():
    rising = edges_of(lambda t: np.full(t.shape, 1.0e9), 5.5e-6, 11e-6)
    with pytest.raises(ringhold.HoldError):
        ringhold.window_frequency(rising, 7e-6, 6e-6)


# BAND CHANGE

def test_first_sample_window_follows_the_first_step():
    start, stop = ringhold.first_sample_window(1e-6)
    assert (start - 1e-6) / 20e-9 == pytest.approx(2.5)
    assert (stop - start) / 20e-9 == pytest.approx(1.0)


def test_band_settle_reads_a_ring_still_moving_at_the_first_sample():
    # 1 GHz, 0.2% fast at the change and relaxing with 100 ns
    def frequency(time):
        return 1e9 * (1 + 0.002 * np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9) * (time >= 1e-6))

    rising = edges_of(frequency, 0.9e-6, 2e-6)
    first, final, settle = ringhold.band_settle(rising, 1e-6, (1.6e-6, 2e-6))
    expected = 0.002 * 100e-9 / 20e-9 * (np.exp(-50e-9 / 100e-9) - np.exp(-70e-9 / 100e-9))
    assert final == pytest.approx(1e9, rel=1e-5)
    assert settle == pytest.approx(expected, rel=0.02)


def test_band_settle_fails_without_edges_in_the_first_sample():
    rising = np.concatenate([np.arange(0.9e-6, 1.0e-6, 1e-9), np.arange(1.6e-6, 2e-6, 1e-9)])
    with pytest.raises(ringhold.HoldError):
        ringhold.band_settle(rising, 1e-6, (1.6e-6, 2e-6))
