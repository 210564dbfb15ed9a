import numpy as np
import pytest

from wadringclock import edges


def square(frequency, duration, step=1e-12, delay=0.0):
    time = np.arange(0, duration, step)
    volts = 1.8 * (np.sin(2 * np.pi * frequency * (time - delay)) > 0)
    return time, volts


def test_frequency_of_known_square():
    time, volts = square(1e9, 50e-9)
    rising = edges.crossings(time, volts, 0.9)
    assert edges.frequency(rising) == pytest.approx(1e9, rel=1e-4)


def test_rising_and_falling_are_half_a_period_apart():
    time, volts = square(100e6, 100e-9, delay=1e-9)
    rising = edges.crossings(time, volts, 0.9)
    falling = edges.crossings(time, volts, 0.9, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(6e-9, abs=2e-12)


def test_phase_error_sign_follows_lag():
    time, ref = square(50e6, 200e-9)
    _, late = square(50e6, 200e-9, delay=2e-9)
    _, early = square(50e6, 200e-9, delay=-3e-9)
    r = edges.crossings(time, ref, 0.9)
    _, lag = edges.phase_error(r, edges.crossings(time, late, 0.9))
    _, lead = edges.phase_error(r, edges.crossings(time, early, 0.9))
    assert np.median(lag) == pytest.approx(2e-9, abs=5e-12)
    assert np.median(lead) == pytest.approx(-3e-9, abs=5e-12)


def test_too_few_edges_fail():
    with pytest.raises(edges.EdgeError):
        edges.frequency([1e-9])
    with pytest.raises(edges.EdgeError):
        edges.crossings([0.0], [1.0], 0.5)
