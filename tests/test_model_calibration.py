import json
import math
from pathlib import Path

import numpy as np
import pytest

from wadringclock.model import calibration, figures
from wadringclock.model.calibration import Calibration, Case
from wadringclock.model.params import BANDS, CornerParameters, Filter, ParameterError, Pump, Ring, tap_volts

CASES = Path(__file__).parent / "cases"
VDD = 1.8
KVCO = 400e6                 # Hz/V in every band


def linear_corner():
    """Straight tuning lines 90 MHz apart, so a tap is 0.225 count and the secant is the local gain."""
    vtune = [0.3, 0.9, 1.5]
    table = [[f0 + KVCO * (volts - 0.9) for volts in vtune] for f0 in 640e6 + 90e6 * np.arange(BANDS)]
    return CornerParameters(corner="tt", vdd=VDD, temp_c=27.0, ring=Ring(vtune_v=vtune, f_hz=table),
                            pump=Pump(codes=[0, 127], current_a=[1e-15, 127e-6], noise_a2_per_hz=1e-23,
                                      noise_code=64),
                            filter=Filter(r_ohm=10e3, c1_f=32e-12, c2_f=2e-12), fdc_error_count=0.0,
                            ring_noise={"offset_hz": [1e4, 1e7], "l_dbc_hz": [-40.0, -120.0]})


# CODE

def test_code_known_answer():
    # round(3076 * 20 * 3 / 3102) = round(59.497)
    assert calibration.code(20, 3, -934, 2168, 11, 14) == 59


def test_code_takes_its_sign_from_the_tap_order():
    assert calibration.code(20, 3, 2168, -934, 30, 27) == 59
    with pytest.raises(calibration.CalibrationError, match="not positive"):
        calibration.code(20, 3, 2168, -934, 11, 14)


def test_calibrated_loop_lands_on_2_mhz():
    params = linear_corner()
    for n in (12, 16, 20):
        result = calibration.calibrate(params, n, 0.0, 1)
        assert not result.failure
        gain_per_tap = KVCO * VDD / 64 / calibration.F_REF
        assert (result.reading_b - result.reading_a) / 4096 == pytest.approx(result.m * gain_per_tap, abs=2 / 4096)
        exact = calibration.KCAL * n * 4096 / (gain_per_tap * 4096 * 4096)
        assert result.code == pytest.approx(exact, abs=1.0)
        loop = calibration.loop_at(params, result.band, n, result.code)
        assert loop.kvco == pytest.approx(KVCO, rel=1e-6)
        b = loop.c1 / loop.c2
        f_c = loop.icp * loop.r * loop.kvco * b / ((b + 1) * 2 * math.pi * n)
        assert f_c == pytest.approx(2e6 * result.code / exact, rel=2e-4)     # KCAL is 3076.25 rounded


def test_reading_error_sign_moves_the_code():
    params = linear_corner()
    wide = calibration.calibrate(params, 20, 0.01, 1)
    narrow = calibration.calibrate(params, 20, 0.01, -1)
    plain = calibration.calibrate(params, 20, 0.0, 1)
    assert wide.reading_b - wide.reading_a == pytest.approx(plain.reading_b - plain.reading_a + 82, abs=1)
    assert narrow.reading_b - narrow.reading_a == pytest.approx(plain.reading_b - plain.reading_a - 82, abs=1)
    assert wide.code < plain.code < narrow.code


def test_spec_error_is_half_a_permille_of_n():
    assert calibration.spec_error(20) == pytest.approx(0.01)
    assert calibration.spec_error(12) == pytest.approx(0.006)


def test_out_of_window_fails_after_one_band_move():
    params = linear_corner()
    result = calibration.calibrate(params, 30, 0.0, 1)
    assert "top of the window" in result.failure


def test_sweep_covers_every_n_and_both_signs():
    cases = calibration.sweep(CornerParameters.load(CASES / "model_corner.json"), calibration.spec_error)
    assert sorted({(case.n, case.sign) for case in cases}) == [(n, s) for n in range(12, 21) for s in (-1, 1)]
    assert calibration.failures(cases) == []
    assert all(1.8e6 < case.bw_hz < 2.2e6 for case in cases)


# WORST CASES

def case(n, bw, pm, failure=""):
    return Case(n=n, sign=1, calibration=Calibration(n=n, failure=failure), bw_hz=bw, pm_deg=pm)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_is_farthest_from_2_mhz_in_both_orders(order):
    cases = [case(12, 2.4e6, 60.0), case(20, 1.5e6, 55.0)][::order]
    assert calibration.worst_bandwidth(cases).n == 20
    cases = [case(12, 2.45e6, 60.0), case(20, 1.6e6, 55.0)][::order]
    assert calibration.worst_bandwidth(cases).n == 12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_margin_is_lowest_in_both_orders(order):
    cases = [case(12, 2.0e6, 52.0), case(20, 2.0e6, 58.0)][::order]
    assert calibration.worst_phase_margin(cases).pm_deg == 52.0


def test_failed_cases_are_counted_not_judged():
    cases = [case(12, math.nan, math.nan, "code 140 outside 12 to 127"), case(20, 2.1e6, 57.0)]
    assert calibration.failures(cases) == [12]
    assert calibration.worst_bandwidth(cases).n == 20
    with pytest.raises(calibration.CalibrationError, match="every N"):
        calibration.worst_bandwidth(cases[:1])


# PARAMETER FILES

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        CornerParameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError):
        CornerParameters.load(CASES / "model_corner_garbled.json")


@pytest.mark.parametrize("key", ["ring", "pump", "filter", "fdc_error_count", "vdd"])
def test_parameter_file_without_a_part_fails(tmp_path, key):
    raw = json.loads((CASES / "model_corner.json").read_text())
    del raw[key]
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ParameterError):
        CornerParameters.load(path)


def test_tap_volts_of_the_ladder():
    assert tap_volts(16, VDD) == pytest.approx(VDD / 2)
    assert tap_volts(0, VDD) == pytest.approx(VDD / 4)


def test_kvco_estimate_error_of_a_straight_ring():
    params = linear_corner()
    plain = figures.loop_figures(params, lambda n: 0.0).extras["kvco_estimate_error_pct"]
    assert abs(plain) < 0.5                         # readings rounded to 1/4096 count only
    worst = figures.loop_figures(params, lambda n: 0.01).extras["kvco_estimate_error_pct"]
    smallest_m = min(calibration.search(params, n).m for n in calibration.N_VALUES)
    one_tap = KVCO * VDD / 64 / calibration.F_REF
    assert abs(worst) == pytest.approx(100 * 0.02 / (smallest_m * one_tap), rel=0.05)
