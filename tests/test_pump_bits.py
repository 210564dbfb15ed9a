import pytest

from wadringclock.model.params import Pump

CODES = [1, 2, 4, 8, 12, 16, 24, 32, 48, 64, 96, 127]


def slipped(code):
    """Bit 5 drawn at the weight of bit 4."""
    return (code - (16 if code & 32 else 0)) * 1e-6


@pytest.mark.parametrize("code", [25, 31, 40, 55, 63, 100])
def test_bit_weight_error_seen_between_samples(code):
    pump = Pump(CODES, [slipped(c) for c in CODES])
    assert pump.current(code) == pytest.approx(slipped(code), rel=1e-9)


@pytest.mark.parametrize("code", [12, 37, 77, 127])
def test_linear_dac_is_linear(code):
    pump = Pump(CODES, [1.02e-6 * c for c in CODES])
    assert pump.current(code) == pytest.approx(1.02e-6 * code, rel=1e-9)


def test_without_single_bits_the_trend_is_used():
    codes = [12, 48, 127]
    pump = Pump(codes, [slipped(c) for c in codes])
    assert pump.current(55) == pytest.approx(slipped(48) + (slipped(127) - slipped(48)) * 7 / 79, rel=1e-9)
