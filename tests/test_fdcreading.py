import numpy as np
import pytest

from wadringclock import edges, fdcreading

VDD = 1.8


def bit_waves(values, width):
    values = np.asarray(values, dtype=np.int64) & ((1 << width) - 1)
    return [VDD * ((values >> index) & 1) for index in range(width)]


def test_word_decodes_twos_complement():
    values = np.array([0, 1, 1229, -1843, 4096, -4096, -1])
    assert list(fdcreading.word(bit_waves(values, 14), VDD)) == list(values)


def test_code_is_unsigned_and_lsb_first():
    assert list(fdcreading.code(bit_waves([19, 20, 1], 5), VDD)) == [19, 20, 1]


def test_word_rejects_garbled_bits():
    bits = bit_waves([5, 6], 14)
    bits[3] = bits[3][:1]
    with pytest.raises(fdcreading.ReadingError, match="differ in length"):
        fdcreading.word(bits, VDD)
    bits = bit_waves([5, 6], 14)
    bits[0] = np.array([0.0, np.nan])
    with pytest.raises(fdcreading.ReadingError, match="non-finite"):
        fdcreading.word(bits, VDD)


def test_compare_known_answer_and_sign():
    # 1006 MHz ring read as +0.3 count at N = 20: f_fdc = 50 MHz * 20.3 = 1015 MHz
    result = fdcreading.compare(1229, 20, 50e6, 1006e6)
    assert result.f_fdc == pytest.approx(50e6 * (20 + 1229 / 4096))
    assert result.error_counts == pytest.approx(abs(20 + 1229 / 4096 - 20.12), rel=1e-9)
    assert result.error_pct == pytest.approx(100 * abs(result.f_fdc - 1006e6) / 1006e6)

    exact = fdcreading.compare(-1843, 20, 50e6, 50e6 * (20 - 1843 / 4096))
    assert exact.error_pct == pytest.approx(0.0, abs=1e-12)
    flipped = fdcreading.compare(1843, 20, 50e6, 50e6 * (20 - 1843 / 4096))
    assert flipped.error_counts == pytest.approx(2 * 1843 / 4096)


def test_compare_rejects_out_of_range():
    with pytest.raises(fdcreading.ReadingError, match="outside"):
        fdcreading.compare(5000, 20, 50e6, 1e9)
    with pytest.raises(fdcreading.ReadingError, match="positive"):
        fdcreading.compare(0, 20, 0.0, 1e9)


def test_reading_at_done_takes_the_word_after_done():
    time = np.arange(0, 100e-9, 10e-12)
    done = VDD * (time > 60e-9)
    reading = np.where(time > 59.99e-9, 1229, 77)
    value, when = fdcreading.reading_at_done(time, done, reading, VDD)
    assert value == 1229
    assert when == pytest.approx(60e-9, abs=20e-12)


def test_reading_at_done_fails_without_done():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(fdcreading.ReadingError, match="never rose"):
        fdcreading.reading_at_done(time, np.zeros_like(time), np.zeros_like(time), VDD)


def test_window_frequency_of_known_ring():
    time = np.arange(0, 200e-9, 2e-12)
    osc = VDD * (np.sin(2 * np.pi * 1.0123e9 * time) > 0)
    rising = edges.crossings(time, osc, 0.5 * VDD)
    assert fdcreading.window_frequency(rising, 20e-9, 180e-9) == pytest.approx(1.0123e9, rel=2e-5)
    with pytest.raises(fdcreading.ReadingError, match="ring edges"):
        fdcreading.window_frequency(rising, 300e-9, 400e-9)


def test_multibit_steps_finds_the_19_20_boundary_only():
    codes = [20, 20, 19, 19, 20, 21, 20, 23, 17, 17]
    assert fdcreading.multibit_steps(codes) == [(20, 19), (19, 20)]
    assert fdcreading.multibit_steps([20, 21, 20, 22]) == []


def test_swing_either_order():
    assert fdcreading.swing([0.31, 0.72, 0.25, 0.6]) == (0.25, 0.72)
    assert fdcreading.swing([0.6, 0.25, 0.72, 0.31]) == (0.25, 0.72)
    with pytest.raises(fdcreading.ReadingError, match="no samples"):
        fdcreading.swing([])
    with pytest.raises(fdcreading.ReadingError, match="non-finite"):
        fdcreading.swing([0.3, np.nan])


def test_start_offset_of_a_node_that_settles_high():
    # 0.40 V at the first carry, then 0.472 V at the carries that follow
    time = np.arange(0, 400e-9, 10e-12)
    carries = 10e-9 + 20e-9 * np.arange(16)
    volts = np.where(time < 12e-9, 0.40, 0.472)
    assert fdcreading.start_offset(time, volts, carries, 4) == pytest.approx(0.072, abs=1e-9)
    assert fdcreading.start_offset(time, 0.872 - volts, carries, 4) == pytest.approx(-0.072, abs=1e-9)


def test_start_offset_fails_on_short_or_garbled_input():
    time = np.arange(0, 100e-9, 10e-12)
    volts = np.full_like(time, 0.4)
    with pytest.raises(fdcreading.ReadingError, match="carries"):
        fdcreading.start_offset(time, volts, [10e-9, 30e-9], 4)
    with pytest.raises(fdcreading.ReadingError, match="outside"):
        fdcreading.start_offset(time, volts, 10e-9 + 20e-9 * np.arange(8), 4)
    with pytest.raises(fdcreading.ReadingError, match="equal-length"):
        fdcreading.start_offset(time, volts[:-1], [10e-9, 30e-9, 50e-9], 1)
    volts[5] = np.nan
    with pytest.raises(fdcreading.ReadingError, match="non-finite"):
        fdcreading.start_offset(time, volts, [10e-9, 30e-9, 50e-9], 1)


def test_sinc2_weights_add_up_to_full_scale():
    weights = fdcreading.sinc2_weights()
    assert weights.sum() == fdcreading.FULL_SCALE
    assert weights[0] == 0 and weights[64] == 64 and weights[127] == 1


def test_weighted_frequency_of_steady_and_stepped_rings():
    carries = 20e-9 * np.arange(fdcreading.SAMPLES + 1) + 5e-9
    steady = np.arange(0, 2.7e-6, 1 / 1.0123e9)
    assert fdcreading.weighted_frequency(steady, carries) == pytest.approx(1.0123e9, rel=1e-9)
    # 1.000 GHz over the first 64 intervals (weights 0 to 63, 2016 in all), then 1.010 GHz (2080)
    middle = carries[64]
    slow = np.arange(0, middle, 1 / 1.0e9)
    fast = slow[-1] + np.arange(1, 1.4e-6 * 1.01e9) / 1.01e9
    rising = fdcreading.weighted_frequency(np.concatenate([slow, fast]), carries)
    assert rising == pytest.approx((2016 * 1.0e9 + 2080 * 1.01e9) / 4096, rel=2e-5)
    # a step after the first 16 intervals, whose weights 0 to 15 add up to 120
    early = carries[16]
    slow = np.arange(0, early, 1 / 1.0e9)
    fast = slow[-1] + np.arange(1, 2.5e-6 * 1.01e9) / 1.01e9
    expected = (120 * 1.0e9 + (4096 - 120) * 1.01e9) / 4096
    assert fdcreading.weighted_frequency(np.concatenate([slow, fast]), carries) == pytest.approx(expected, rel=2e-5)


def test_weighted_frequency_fails_on_short_or_garbled_input():
    carries = 20e-9 * np.arange(fdcreading.SAMPLES + 1) + 5e-9
    ring = np.arange(0, 2.7e-6, 1e-9)
    with pytest.raises(fdcreading.ReadingError, match="carries"):
        fdcreading.weighted_frequency(ring, carries[:-1])
    with pytest.raises(fdcreading.ReadingError, match="outside"):
        fdcreading.weighted_frequency(ring[:1000], carries)
    with pytest.raises(fdcreading.ReadingError, match="order"):
        fdcreading.weighted_frequency(ring, carries[::-1])
