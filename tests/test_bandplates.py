import numpy as np
import pytest

from wadringclock import bandplates


def ring_waveforms(offset=-0.2, coupling=0.8, vdd=1.71, periods=20):
    time = np.linspace(0, periods * 1e-9, periods * 50 + 1)
    stage = 0.5 * vdd * (1 + np.sin(2 * np.pi * 1e9 * time))
    return time, stage, offset + coupling * stage


# FIT

def test_fit_returns_offset_and_coupling():
    time, stage, plate = ring_waveforms(offset=-0.2, coupling=0.8)
    fitted = bandplates.fit(time, stage, plate, 0.0)
    assert fitted.offset == pytest.approx(-0.2, abs=1e-9)
    assert fitted.coupling == pytest.approx(0.8, abs=1e-9)
    assert fitted.lowest == pytest.approx(-0.2, abs=2e-3)
    assert fitted.residual < 1e-9


def test_level_at_the_stage_start():
    time, stage, plate = ring_waveforms(offset=0.05, coupling=0.84, vdd=1.8)
    fitted = bandplates.fit(time, stage, plate, 0.0)
    assert fitted.level(1.8) == pytest.approx(0.05 + 0.84 * 1.8, abs=1e-6)
    assert fitted.level(0.0) == pytest.approx(0.05, abs=1e-6)


def test_fit_uses_samples_after_start_only():
    time, stage, plate = ring_waveforms(offset=-0.2, coupling=0.8)
    plate = np.where(time < 10e-9, plate - 0.3, plate)
    fitted = bandplates.fit(time, stage, plate, 10e-9)
    assert fitted.offset == pytest.approx(-0.2, abs=1e-6)
    assert bandplates.fit(time, stage, plate, 0.0).offset < -0.3


def test_stage_and_plate_in_either_order_differ():
    time, stage, plate = ring_waveforms(offset=-0.2, coupling=0.5)
    forward = bandplates.fit(time, stage, plate, 0.0)
    backward = bandplates.fit(time, plate, stage, 0.0)
    assert forward.coupling == pytest.approx(0.5, abs=1e-9)
    assert backward.coupling == pytest.approx(2.0, abs=1e-9)


def test_residual_shows_a_bent_plate():
    time, stage, plate = ring_waveforms()
    bent = np.maximum(plate, 0.0)
    assert bandplates.fit(time, stage, bent, 0.0).residual > 0.01


# BAD INPUT

def test_flat_stage_fails():
    time, stage, plate = ring_waveforms()
    with pytest.raises(bandplates.PlateError):
        bandplates.fit(time, np.full_like(stage, 0.9), plate, 0.0)


def test_unequal_lengths_fail():
    time, stage, plate = ring_waveforms()
    with pytest.raises(bandplates.PlateError):
        bandplates.fit(time, stage[:-1], plate, 0.0)


def test_start_after_the_run_fails():
    time, stage, plate = ring_waveforms()
    with pytest.raises(bandplates.PlateError):
        bandplates.fit(time, stage, plate, time[-1] + 1e-9)


def test_non_finite_sample_fails():
    time, stage, plate = ring_waveforms()
    plate[5] = np.nan
    with pytest.raises(bandplates.PlateError):
        bandplates.fit(time, stage, plate, 0.0)
