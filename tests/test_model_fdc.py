import numpy as np
import pytest

from wadringclock.model import fdc


def test_quantizer_levels_and_thresholds():
    assert [fdc.quantize(q) for q in (-2.0, -0.51, -0.49, 0.0, 0.49, 0.51, 2.0)] == [-1, -1, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("level", [0.29985, -0.29985, 0.59])
def test_mean_output_reads_the_input_with_its_sign(level):
    result = fdc.run(8192, phi=level / 8)
    assert result.input_lsb == pytest.approx(level / (1 + level / 8))
    assert np.mean(result.y) == pytest.approx(result.input_lsb, abs=2e-3)


def test_galton_timing_tracks_and_one_more_sample_diverges():
    """Design-review finding 1: the count started by carry n must use y[n]."""
    for m, level in ((8, 0.29985), (20, 0.3), (12, 0.59)):
        galton = fdc.run(4000, m=m, phi=level / m)
        late = fdc.run(4000, m=m, phi=level / m, late=1)
        assert np.max(np.abs(galton.q)) < 2.5
        assert np.max(np.abs(late.q)) > 10
        assert late.overloads > 0.5 * 4000


def test_gamma_zero_diverges():
    assert fdc.gamma_zero_excursion() >= 100
    assert np.max(np.abs(fdc.run(8192).q)) < 2.5


def test_galton_figure_falls_15_db_an_octave():
    _, slope = fdc.galton_figure()
    assert 14.0 < slope < 16.5


def test_in_band_power_of_white_noise():
    """White noise of unit variance has 1 / (2 pi) per rad/sample, so 1 / R within +-pi / R."""
    rng = np.random.default_rng(7)
    result = fdc.Run(y=rng.standard_normal(5 * 8192), q=np.zeros(1), input_lsb=0.0, overloads=0)
    omega, power = fdc.error_psd(result)
    assert fdc.in_band_power(omega, power, 4) == pytest.approx(0.25, rel=0.05)
    assert fdc.in_band_power(omega, power, 1) == pytest.approx(1.0, rel=0.03)


def test_slope_of_second_order_shaping():
    """|1 - exp(-jw)|^4 puts R^-5 in band at large R, 15.05 dB an octave."""
    omega = np.linspace(0, np.pi, 4097)
    power = np.abs(1 - np.exp(-1j * omega)) ** 4
    assert fdc.slope(omega, power, [16, 32, 64, 128]) == pytest.approx(15.05, abs=0.05)


def test_short_or_bad_input_fails():
    with pytest.raises(fdc.FdcError, match="segments"):
        fdc.error_psd(fdc.run(1000))
    with pytest.raises(fdc.FdcError):
        fdc.run(0)
    with pytest.raises(fdc.FdcError):
        fdc.run(100, late=2)
    omega = np.linspace(0, np.pi, 9)
    with pytest.raises(fdc.FdcError, match="too few bins"):
        fdc.in_band_power(omega, np.ones(9), 64)


# FDC OF THE PLL

@pytest.mark.parametrize("n, count", [(20, 0.3), (20, -0.7), (12, 0.59), (12, -0.59)])
def test_pll_fdc_reads_the_ring_with_its_sign(n, count):
    fdc_model = fdc.PllFdc(n, (n + count) * 50e6)
    y = fdc_model.samples(4096)
    assert np.mean(y) == pytest.approx(count, abs=1e-3)
    assert abs(fdc.reading_error(n, (n + count) * 50e6)) < 1e-3


def excursion(fdc_model, steps=400):
    largest = 0.0
    for _ in range(steps):
        fdc_model.step()
        largest = max(largest, abs(fdc_model.integrator))
    return largest


@pytest.mark.parametrize("n, count", [(20, 0.3), (12, 0.59)])
def test_pll_fdc_one_sample_late_diverges(n, count):
    assert excursion(fdc.PllFdc(n, (n + count) * 50e6)) < 2.5
    assert excursion(fdc.PllFdc(n, (n + count) * 50e6, late=1)) > 4


def test_pll_fdc_modulus_follows_y():
    fdc_model = fdc.PllFdc(20, 20.3 * 50e6)
    fdc_model.history = [1, -1, 0]
    assert fdc_model.modulus() == 23
    fdc_model.late = 1
    assert fdc_model.modulus() == 18


def test_sinc2_reading_known_answers():
    assert fdc.sinc2_weights().sum() == 4096
    assert fdc.reading(np.ones(128, dtype=int)) == 4096
    assert fdc.reading(-np.ones(127, dtype=int)) == -4096
    y = np.zeros(127, dtype=int)
    y[-1] = 1                                       # newest sample has weight 1
    assert fdc.reading(y) == 1
    y = np.zeros(127, dtype=int)
    y[63] = 1                                       # the middle one has weight 64
    assert fdc.reading(y) == 64
    with pytest.raises(fdc.FdcError, match="needs 127"):
        fdc.reading(np.ones(100, dtype=int))


def test_pll_fdc_rejects_bad_settings():
    with pytest.raises(fdc.FdcError):
        fdc.PllFdc(30, 1e9)
    with pytest.raises(fdc.FdcError):
        fdc.PllFdc(20, -1e9)
