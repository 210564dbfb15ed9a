import numpy as np
import pytest

from wadringclock import ringsearch
from wadringclock.ringsearch import RingSearchError


def ring_run(frequency, stop=50e-9, step=5e-12, vdd=1.8):
    time = np.arange(0, stop, step)
    volts = vdd * (np.sin(2 * np.pi * frequency * time) > 0)
    return {"time": time, "v(osc)": volts}


# FREQUENCY

def test_ring_frequency_of_known_square():
    assert ringsearch.ring_frequency(ring_run(1e9), 1.8) == pytest.approx(1e9, rel=1e-4)
    assert ringsearch.ring_frequency(ring_run(0.5e9), 1.8) == pytest.approx(0.5e9, rel=1e-4)


def test_ring_frequency_fails_when_ring_stops():
    data = ring_run(1e9)
    data["v(osc)"][data["time"] > 9e-9] = 0.0
    with pytest.raises(RingSearchError, match="does not oscillate"):
        ringsearch.ring_frequency(data, 1.8)


# BAND CHOICE

@pytest.mark.parametrize("ranges, band", [
    ({3: (850e6, 1100e6), 4: (950e6, 1250e6)}, 3),
    ({3: (950e6, 1250e6), 4: (850e6, 1100e6)}, 4),
])
def test_band_that_centres_target_wins_in_either_order(ranges, band):
    assert ringsearch.choose_band(ranges, 1e9) == band


def test_band_choice_fails_when_no_band_reaches_target():
    with pytest.raises(RingSearchError, match="no band reaches 1000.0 MHz"):
        ringsearch.choose_band({0: (500e6, 700e6), 7: (800e6, 990e6)}, 1e9)


# TAPS

def test_nearest_tap_on_ladder():
    vdd = 1.8
    assert ringsearch.nearest_tap(vdd * 16 / 64, vdd) == 0
    assert ringsearch.nearest_tap(vdd / 2, vdd) == 16
    assert ringsearch.nearest_tap(vdd * 47 / 64, vdd) == 31
    assert ringsearch.nearest_tap(vdd * 36.4 / 64, vdd) == 20
    assert ringsearch.nearest_tap(vdd * 0.9, vdd) == 31
    assert ringsearch.window(vdd) == pytest.approx((0.45, 1.321875))


# START STATE

def test_ring_deck_starts_every_stage_and_no_plate():
    deck = ringsearch.ring_deck("header.spice", "cells.spice", 1.8, [(6, 0.9)], "work")
    presets = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(presets) == 1
    values = dict(item.split("=") for item in presets[0].split()[1:])
    assert {node: float(volts) for node, volts in values.items()} == pytest.approx(
        {"v(xring.n1)": 1.8, "v(xring.n2)": 0.0, "v(xring.n3)": 0.0}, abs=1e-4)
    assert "ven en 0 dc 1.8" in deck


def test_start_state_follows_the_supply_and_prefix():
    assert ringsearch.start_state(1.71, "xpll.xring") == "v(xpll.xring.n1)=1.7100 v(xpll.xring.n2)=0.0000 v(xpll.xring.n3)=0.0000"


# START FROM A SAMPLED CURVE

def test_curve_start_inverts_the_curve():
    volts = np.linspace(0.45, 1.32, 9)
    freqs = 600e6 + 800e6 * (volts - 0.45) + 200e6 * (volts - 0.45) ** 2
    vtune, gain = ringsearch.curve_start(volts, freqs, 1e9)
    assert 600e6 + 800e6 * (vtune - 0.45) + 200e6 * (vtune - 0.45) ** 2 == pytest.approx(1e9, rel=1e-4)
    assert gain == pytest.approx(800e6 + 400e6 * (vtune - 0.45), rel=0.01)


def test_curve_start_fails_on_a_falling_curve():
    with pytest.raises(RingSearchError, match="gain"):
        ringsearch.curve_start([0.5, 0.7, 0.9], [1300e6, 1100e6, 900e6], 1e9)


def test_crossing_of_falling_then_rising_curve():
    assert ringsearch.crossing([0.5, 0.7, 0.9], [900e6, 1100e6, 1300e6], 1e9) == pytest.approx(0.6)
    assert ringsearch.crossing([0.5, 0.7, 0.9], [900e6, 800e6, 1300e6], 1e9) == pytest.approx(0.78)


def fake_ring(monkeypatch, curve):
    calls = []

    def measure(header, netlist, vdd, runs, workdir, name):
        calls.append([vtune for _, vtune in runs])
        return [curve(vtune) for _, vtune in runs]

    monkeypatch.setattr(ringsearch, "measure", measure)
    return calls


def test_refine_measures_gain_near_target(monkeypatch):
    curve = lambda vtune: 1e9 + 900e6 * (vtune - 0.9) + 400e6 * (vtune - 0.9) ** 2
    calls = fake_ring(monkeypatch, curve)
    setting = ringsearch.refine("h", "n", 1.8, 1e9, 5, 0.95, "w", tolerance=0.1e6, gain=700e6)
    assert abs(curve(setting.vtune) - 1e9) <= 0.1e6
    assert setting.band == 5
    assert len(calls[0]) == 1
    gain_points = [points for points in calls if len(points) == 3]
    assert len(gain_points) == 1
    assert abs(curve(gain_points[0][0]) - 1e9) <= ringsearch.TOLERANCE
    assert setting.kvco_hz_per_v == pytest.approx(900e6 + 800e6 * (gain_points[0][0] - 0.9), rel=1e-6)


def test_refine_without_gain_measures_it_first(monkeypatch):
    calls = fake_ring(monkeypatch, lambda vtune: 1e9 + 900e6 * (vtune - 0.9))
    setting = ringsearch.refine("h", "n", 1.8, 1e9, 5, 0.95, "w")
    assert len(calls[0]) == 3
    assert setting.kvco_hz_per_v == pytest.approx(900e6)


def test_refine_fails_on_a_dead_ring_gain(monkeypatch):
    fake_ring(monkeypatch, lambda vtune: 1e9 - 900e6 * (vtune - 0.9))
    with pytest.raises(RingSearchError, match="not positive"):
        ringsearch.refine("h", "n", 1.8, 1e9, 5, 0.905, "w")


def test_refine_fails_when_it_leaves_the_window(monkeypatch):
    fake_ring(monkeypatch, lambda vtune: 1e9 - 5e6 + 1e6 * (vtune - 0.9))
    with pytest.raises(RingSearchError, match="left the tap window"):
        ringsearch.refine("h", "n", 1.8, 1e9, 5, 0.95, "w")
