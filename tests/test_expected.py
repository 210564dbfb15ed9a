import numpy as np
import pytest

from wadringclock import expected
from wadringclock.model.params import F_REF, CornerParameters, Filter, ParameterError, Pump, Ring, tap_volts

VDD = 1.8
TAP_STEP = VDD / 64


def ring_parameters(f_mid, kvco, band_step=0.0):
    vtune = [0.0, 0.9, 1.8]
    rows = [[f_mid + band * band_step + kvco * (v - 0.9) for v in vtune] for band in range(8)]
    return CornerParameters(corner="tt", vdd=VDD, temp_c=27.0, ring=Ring(vtune_v=vtune, f_hz=rows),
                            pump=Pump(codes=[0, 127], current_a=[1e-12, 127e-6]), filter=Filter(10e3, 32e-12, 2e-12),
                            fdc_error_count=0.0)


def test_reading_known_answer_and_sign():
    parameters = ring_parameters(F_REF * 20.3, 500e6)
    assert expected.reading(parameters, 0, 16, 20) == pytest.approx(0.3 * 4096, rel=1e-9)
    assert expected.reading(parameters, 0, 16, 21) == pytest.approx(-0.7 * 4096, rel=1e-9)


def test_code_matches_the_bandwidth_formula():
    # 2*pi*2 MHz*(17/16)/10 kohm/1 uA * N/Kvco at N = 16 and 500 MHz/V
    parameters = ring_parameters(800e6, 500e6)
    code = expected.expected_code(parameters, 0, 15, 17, 16, 2)
    assert code == pytest.approx(2 * np.pi * 2e6 * 17 / 16 / 10e3 / 1e-6 * 16 / 500e6, rel=2e-4)
    assert expected.expected_code(parameters, 0, 17, 15, 16, 2) == pytest.approx(code, rel=1e-12)
    falling = ring_parameters(800e6, -500e6)
    assert expected.expected_code(falling, 0, 15, 17, 16, 2) == pytest.approx(-code, rel=2e-4)
    assert expected.expected_code(parameters, 0, 15, 16, 16, 1, kcal=6152) == pytest.approx(2 * code, rel=1e-9)


def test_code_rejects_equal_readings():
    with pytest.raises(ParameterError, match="read the same"):
        expected.expected_code(ring_parameters(800e6, 500e6), 0, 15, 15, 16, 1)


@pytest.mark.parametrize("step", [60e6, -60e6])
def test_nearest_band_in_both_orders(step):
    parameters = ring_parameters(500e6 if step > 0 else 980e6, 400e6, step)
    band = expected.nearest_band(parameters, 16)
    assert abs(expected.frequency(parameters, band, 16) - 800e6) <= 30e6
    assert band == (5 if step > 0 else 3)


def test_tap_position_known_answer_and_window():
    parameters = ring_parameters(800e6, 500e6)
    # 10 MHz above V_mid is 0.02 V, that is 0.711 of a tap
    assert expected.tap_position(parameters, 0, 16.2) == pytest.approx(16 + 0.02 / TAP_STEP, abs=2e-3)
    assert expected.tap_position(parameters, 0, 14) == pytest.approx(16 - 100e6 / 500e6 / TAP_STEP, abs=2e-3)
    assert expected.tap_position(parameters, 0, 21) is None
    assert expected.tap_position(parameters, 0, 11) is None


def test_tap_position_rejects_a_falling_band():
    with pytest.raises(ParameterError, match="does not rise"):
        expected.tap_position(ring_parameters(800e6, -500e6), 0, 16)


def test_reshape_gain_lift_and_place():
    parameters = ring_parameters(800e6, 500e6, 50e6)
    flat = expected.reshape(parameters, gain=0.5, gain_above=0.25, lift=2.0, lift_above=5)
    mid = float(tap_volts(16, VDD))
    assert float(flat.ring.gain(2, mid - 0.1)) == pytest.approx(250e6, rel=1e-6)
    assert float(flat.ring.gain(2, mid + 0.1)) == pytest.approx(125e6, rel=1e-6)
    assert expected.frequency(flat, 6, 16) == pytest.approx(2 * 1100e6, rel=1e-9)
    assert expected.frequency(flat, 5, 16) == pytest.approx(1050e6, rel=1e-9)

    placed = expected.place(parameters, 3, 29.5, 12, gain=0.5)
    assert expected.tap_position(placed, 3, 12) == pytest.approx(29.5, abs=2e-3)
