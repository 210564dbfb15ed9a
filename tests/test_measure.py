from pathlib import Path

import numpy as np
import pytest

from wadringclock.model import measure
from wadringclock.model.measure import MeasureError
from wadringclock.model.params import Ring

CASES = Path(__file__).parent / "cases"


def square(frequency, stop=40e-9, step=5e-12, vdd=1.8, delay=0.0):
    time = np.arange(0, stop, step)
    volts = vdd * (np.sin(2 * np.pi * frequency * (time - delay)) > 0)
    return time, volts


# FILTER

def test_filter_fit_recovers_known_network():
    frequency = np.logspace(4, 9, 51)
    admittance = measure.filter_admittance(frequency, 10e3, 32e-12, 2e-12)
    r, c1, c2 = measure.fit_filter(frequency, admittance)
    assert r == pytest.approx(10e3, rel=1e-4)
    assert c1 == pytest.approx(32e-12, rel=1e-4)
    assert c2 == pytest.approx(2e-12, rel=1e-4)


def test_filter_fit_tells_c1_from_c2():
    frequency = np.logspace(4, 9, 51)
    r, c1, c2 = measure.fit_filter(frequency, measure.filter_admittance(frequency, 20e3, 4e-12, 16e-12))
    assert (r, c1, c2) == pytest.approx((20e3, 4e-12, 16e-12), rel=1e-4)


def test_filter_fit_fails_on_garbled_admittance():
    frequency = np.logspace(4, 9, 51)
    admittance = measure.filter_admittance(frequency, 10e3, 32e-12, 2e-12)
    admittance[7] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_filter(frequency, admittance)
    with pytest.raises(MeasureError):
        measure.fit_filter(frequency, np.full(frequency.size, 1e-4 + 0j))
    with pytest.raises(MeasureError):
        measure.fit_filter(frequency[:3], admittance[:3])


# PUMP

def pump_wave(up, down):
    time = np.arange(0, 18.5e-9, 10e-12)
    current = np.zeros_like(time)
    current[(time > 2.2e-9) & (time < 8e-9)] = up - down
    current[(time > 12.2e-9) & (time < 18e-9)] = up
    return time, current


@pytest.mark.parametrize("up, down", [(13e-6, 12e-6), (12e-6, 13e-6)])
def test_pulse_currents_split_up_and_down(up, down):
    assert measure.pulse_currents(*pump_wave(up, down)) == pytest.approx((up, down), rel=1e-9)


def test_pulse_currents_fail_on_wrong_sign_or_short_run():
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.pulse_currents(*pump_wave(-13e-6, -12e-6))
    time, current = pump_wave(13e-6, 12e-6)
    with pytest.raises(MeasureError, match="ends before"):
        measure.pulse_currents(time[:1000], current[:1000])


# RING

@pytest.mark.parametrize("frequency", [430e6, 1.5e9])
def test_settled_frequency_of_known_square(frequency):
    time, volts = square(frequency)
    assert measure.settled_frequency(time, volts, 1.8) == pytest.approx(frequency, rel=2e-4)


def test_settled_frequency_fails_when_ring_stops():
    time, volts = square(1e9)
    volts[time > 6e-9] = 0.0
    with pytest.raises(MeasureError, match="does not oscillate"):
        measure.settled_frequency(time, volts, 1.8)


def test_nearest_setting_takes_band_nearest_target_in_either_order():
    vtune = [0.45, 0.9, 1.32]
    rows = [[300e6 + 100e6 * b, 500e6 + 100e6 * b, 700e6 + 100e6 * b] for b in range(8)]
    ring = Ring(vtune_v=vtune, f_hz=rows)
    assert measure.nearest_setting(ring, 1.8) == (5, 16)
    ring = Ring(vtune_v=vtune, f_hz=rows[::-1])
    assert measure.nearest_setting(ring, 1.8) == (2, 16)


# IMPULSE SENSITIVITY

def known_isf(phase):
    return 2e3 * np.sin(2 * np.pi * phase) + 500.0


def kicked_edges(period=1e-9, kicks=24, spacing_periods=5, charge=2e-15, settle=10e-9):
    spacing = (spacing_periods + 1 / kicks) * period
    kick_times = settle + spacing * np.arange(kicks)
    plain = np.arange(0, settle + (kicks + 1) * spacing, period) + 0.3e-9
    kicked = plain.copy()
    phases = np.mod((kick_times - 0.3e-9) / period, 1.0)
    for time, phase in zip(kick_times, phases):
        shift = known_isf(phase) * charge
        after = plain > time
        kicked[after] += shift
        # the edge right after a kick is disturbed by a decaying transient
        first = np.argmax(after)
        kicked[first] += 0.5 * shift
    return plain, kicked, kick_times, phases, charge


def test_kick_shifts_recover_known_isf():
    plain, kicked, kick_times, phases, charge = kicked_edges()
    isf = measure.kick_shifts(plain, kicked, kick_times) / charge
    assert isf == pytest.approx(known_isf(phases), rel=1e-6, abs=1e-3)


def test_kick_shifts_keep_sign():
    plain, kicked, kick_times, phases, charge = kicked_edges()
    isf = measure.kick_shifts(kicked, plain, kick_times) / charge
    assert isf == pytest.approx(-known_isf(phases), rel=1e-6, abs=1e-3)


def test_kick_shifts_fail_on_lost_edges_or_slip():
    plain, kicked, kick_times, _, _ = kicked_edges()
    with pytest.raises(MeasureError, match="edges"):
        measure.kick_shifts(plain, kicked[:-5], kick_times)
    with pytest.raises(MeasureError, match="slipped"):
        measure.kick_shifts(plain, kicked + 0.4e-9, kick_times)


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert measure.periodic_interpolate(phases, values, 0.0) == pytest.approx(5.0)
    assert measure.periodic_interpolate(phases, values, -0.6) == pytest.approx(4.0)


# NOISE

def test_white_flicker_fit_recovers_known_spectrum():
    frequency = np.logspace(3, 9, 31)
    white, flicker = measure.fit_white_flicker(frequency, 2e-13 + 3e-7 / frequency)
    assert white == pytest.approx(2e-13, rel=1e-6)
    assert flicker == pytest.approx(3e-7, rel=1e-6)


def test_white_flicker_fit_fails_on_garbled_spectrum():
    frequency = np.logspace(3, 9, 31)
    spectrum = 2e-13 + 3e-7 / frequency
    spectrum[3] = -1.0
    with pytest.raises(MeasureError):
        measure.fit_white_flicker(frequency, spectrum)


def test_phase_noise_of_known_white_rate():
    # S_rate = 1e-16 /Hz at 1 GHz: L(1 MHz) = 0.5 * (1e9/1e6)^2 * 1e-16, or -103 dBc/Hz
    level = measure.phase_noise(1e9, [1e-16] * 4, [0.0] * 4, [1e-16] * 4, [1e6, 1e7])
    assert level == pytest.approx([-103.0103, -123.0103], abs=1e-3)


def test_phase_noise_of_flicker_falls_30_db_a_decade():
    level = measure.phase_noise(1e9, [0.0] * 4, [1e-9] * 4, [0.0] * 4, [1e4, 1e5])
    assert level[0] - level[1] == pytest.approx(30.0, abs=1e-6)
    assert level[0] == pytest.approx(10 * np.log10(0.5 * 1e10 * 1e-9 / 1e4), abs=1e-6)


def test_phase_noise_counts_baseband_noise_coherently():
    # noise present in half the cycle: amplitude mean 0.5, so a quarter of the density
    half = measure.phase_noise(1e9, [1e-16, 0.0], [0.0, 0.0], [0.0, 0.0], [1e6])
    full = measure.phase_noise(1e9, [1e-16, 1e-16], [0.0, 0.0], [0.0, 0.0], [1e6])
    assert full[0] - half[0] == pytest.approx(10 * np.log10(4), abs=1e-6)


# RING TABLE DECK

def test_ring_table_deck_runs_each_point_once_with_its_band():
    deck = measure.ring_table_deck("h", "n", 1.8, "/w", points=[(3, 0), (3, 31), (6, 8)])
    runs = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert [run.split()[1] for run in runs] == ["/w/ring_3_0.txt", "/w/ring_3_31.txt", "/w/ring_6_8.txt"]
    alters = [line for line in deck.splitlines() if line.startswith("alter")]
    assert alters == ["alter vband0 dc=1.8", "alter vband1 dc=1.8", "alter vband2 dc=0.0", "alter vtune dc=0.450000",
                      "alter vtune dc=1.321875",
                      "alter vband0 dc=0.0", "alter vband1 dc=1.8", "alter vband2 dc=1.8", "alter vtune dc=0.675000"]


def test_ring_table_deck_defaults_to_every_band_and_tap():
    deck = measure.ring_table_deck("h", "n", 1.8, "/w")
    assert deck.count("wrdata") == measure.BANDS * len(measure.RING_TAPS)
    assert deck.count("alter vband0") == measure.BANDS


def test_ring_frequencies_fail_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "run_ngspice", lambda text, workdir, name: "")
    with pytest.raises(MeasureError):
        measure.ring_frequencies("h", "n", 1.8, [(0, 0)], tmp_path)


def fake_ring_runs(frequencies, runs):
    """run_ngspice stand-in that writes a square wave of each point's frequency up to the deck's stop."""
    def run(text, workdir, name):
        stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
        runs.append((name, stop))
        for line in text.splitlines():
            if line.startswith("wrdata"):
                path = Path(line.split()[1])
                band, tap = (int(part) for part in path.stem.split("_")[1:])
                time, volts = square(frequencies[band, tap], stop=stop)
                path.write_text("time v(osc)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, volts)))
        return ""
    return run


def test_table_runs_slow_points_again_as_the_fixed_table_does(tmp_path, monkeypatch):
    frequencies = {(0, 0): 330e6, (7, 31): 1.5e9}
    runs = []
    monkeypatch.setattr(measure, "run_ngspice", fake_ring_runs(frequencies, runs))
    result = measure.table_frequencies("h", "n", 1.8, list(frequencies), tmp_path)
    assert runs == [("ringtable", measure.RING_TABLE_STOP), ("ringtable_long", measure.RING_STOP)]
    for point, frequency in frequencies.items():
        assert result[point] == pytest.approx(frequency, rel=2e-3)


def test_table_fails_when_the_long_run_is_short_too(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "run_ngspice", fake_ring_runs({(0, 0): 150e6}, []))
    with pytest.raises(MeasureError, match="does not oscillate"):
        measure.table_frequencies("h", "n", 1.8, [(0, 0)], tmp_path)


# NGSPICE OUTPUT

def test_garbled_ngspice_table_fails():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "measure_garbled.txt", ["onoise_spectrum"])


def test_missing_ngspice_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "filter.txt", ["yr", "yi"])


def test_failing_deck_fails(tmp_path):
    deck = "* broken deck\nr1 a 0 1k\nxmissing a 0 nosuch_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice failed"):
        measure.run_ngspice(deck, tmp_path, "broken")


def test_measure_corner_fails_without_netlist(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.measure_corner(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27, "tt", tmp_path)
