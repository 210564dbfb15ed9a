import importlib.util
import io
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from wadringclock.model import calibration, figures
from wadringclock.model.params import CornerParameters

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_figures_of_a_corner():
    rows, extras, failed, missing = bench().model_figures(CornerParameters.load(CASES / "model_corner.json"))
    assert failed == [] and missing == {}
    assert set(rows) == {"bw_mhz", "pm_deg", "cal_failures", "jitter_ps", "ring_jitter_ps", "fdc_slope_db",
                         "fdc_gamma0_q_lsb"}
    assert 1.9 < rows["bw_mhz"] < 2.2
    assert extras["bw_low_mhz"] <= rows["bw_mhz"] <= extras["bw_high_mhz"]
    assert 55 < rows["pm_deg"] < 65
    assert extras["pm_delay_form_deg"] < rows["pm_deg"]
    assert rows["cal_failures"] == 0
    assert 2 < rows["jitter_ps"] < 10
    assert rows["jitter_ps"] > extras["jitter_ring_ps"] > extras["jitter_resistor_ps"]
    assert rows["ring_jitter_ps"] >= extras["jitter_ring_ps"]
    assert extras["ring_l_1mhz_dbc_hz"] == pytest.approx(-94.0)


def test_budget_names_the_largest_devices_and_the_largest_resistor(capsys):
    params = CornerParameters.load(CASES / "model_corner.json")
    levels = np.asarray(params.ring_noise["l_dbc_hz"])
    fractions = {f"xring.xsn{index}": (12 - index) / 78.5 for index in range(12)}
    fractions["xring.xrlow"] = 0.5 / 78.5
    params.ring_noise = dict(params.ring_noise,
                             device_l_dbc_hz={device: list(levels + 10 * np.log10(fraction))
                                              for device, fraction in fractions.items()},
                             device_kind={device: "resistor" if device == "xring.xrlow" else "nfet_01v8"
                                          for device in fractions})
    assert fractions["xring.xrlow"] < fractions["xring.xsn9"]
    rows, _, _, _ = bench().model_figures(params)
    lines = [line for line in capsys.readouterr().err.splitlines() if "ps" in line and "xring." in line]
    assert [line.split()[2] for line in lines] == [f"xring.xsn{index}" for index in range(10)] + ["xring.xrlow"]
    assert "15.3%" in lines[0] and "resistor" in lines[-1]
    assert float(lines[0].split()[-2]) == pytest.approx(rows["ring_jitter_ps"] * math.sqrt(12 / 78.5), abs=1e-3)


def test_model_figures_name_what_is_missing():
    params = CornerParameters.load(CASES / "model_corner.json")
    params.ring.f_hz = [[value * 3 for value in row] for row in params.ring.f_hz]
    params.ring.__post_init__()
    rows, _, failed, missing = bench().model_figures(params)
    assert failed == list(range(12, 21))
    assert set(missing) == {"bw_mhz", "pm_deg", "jitter_ps"}
    assert "bw_mhz" not in rows and "jitter_ps" not in rows


def test_missing_ring_noise_leaves_jitter_out():
    params = CornerParameters.load(CASES / "model_corner.json")
    params.ring_noise = {}
    rows, _, _, missing = bench().model_figures(params)
    assert "ring noise" in missing["jitter_ps"]
    assert "jitter_ps" not in rows and "bw_mhz" in rows


def test_figures_print_as_name_equals_number():
    stream = io.StringIO()
    bench().print_figures({"cal_failures": 0, "bw_mhz": 2.04567}, stream)
    assert stream.getvalue() == "cal_failures = 0\nbw_mhz = 2.046\n"


@pytest.mark.parametrize("arguments", [[], ["fast"], ["model", "loop"]])
def test_bad_mode_fails(monkeypatch, arguments):
    monkeypatch.setattr(sys, "argv", ["model.py", *arguments])
    assert bench().main() == 2


def test_missing_environment_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model.py", "model"])
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench().main() == 2


def test_rtl_choices_replace_the_model_search():
    module = bench()
    params = CornerParameters.load(CASES / "model_corner.json")
    own = {n: calibration.search(params, n) for n in calibration.N_VALUES}
    taps = {n: (found.band, found.tap_a, found.tap_b, found.m) for n, found in own.items()}
    codes = {n: calibration.calibrate(params, n, 0.0, 1).code for n in calibration.N_VALUES}
    chosen = {n: (taps[n], codes[n]) for n in calibration.N_VALUES}
    assert module.code_difference(params, chosen) == 0
    chosen[16] = (taps[16], codes[16] + 2)
    chosen[17] = (taps[17], codes[17] - 1)
    assert module.code_difference(params, chosen) == 2

    taps[14] = None
    taps[15] = (taps[15][0], taps[15][1] + 1, taps[15][2] + 1, taps[15][3])
    rows, _, failed, _ = module.model_figures(params, taps)
    assert failed == [14]
    assert rows["cal_failures"] == 1
    moved = calibration.calibrate(params, 15, 0.0, 1, taps[15])
    assert (moved.tap_a, moved.tap_b) == (taps[15][1], taps[15][2])


def test_fallback_bandwidth_follows_the_table_code():
    params = CornerParameters.load(CASES / "model_corner.json")
    found = calibration.search(params, 20)
    code = calibration.calibrate(params, 20, 0.0, 1).code
    same = figures.fallback_figures(params, {20: (found.band, code)})
    double = figures.fallback_figures(params, {20: (found.band, 2 * code)})
    assert 1.9 < same["fallback_bw_low_mhz"] == same["fallback_bw_high_mhz"] < 2.2
    assert double["fallback_bw_high_mhz"] > 1.7 * same["fallback_bw_high_mhz"]


def test_lock_gains_follow_the_chosen_band_and_code(capsys):
    module = bench()
    params = CornerParameters.load(CASES / "model_corner.json")
    own = module.lock_gains(params)
    assert set(own) == set(calibration.N_VALUES) and all(own.values())
    found = calibration.search(params, 20)
    volts = calibration.lock_voltage(params, found.band, 20)
    assert own[20][:2] == (found.band, calibration.calibrate(params, 20, 0.0, 1).code)
    assert own[20][2] == pytest.approx(float(params.ring.gain(found.band, volts)), rel=1e-9)

    # the RTL's band and code, a failed N, and a band that cannot reach its N
    chosen = {n: ((band, 3, 28, 1), code) for n, (band, code, _) in own.items()}
    chosen[14] = None
    chosen[15] = ((7, 3, 28, 1), 40)
    chosen[16] = ((own[16][0], 3, 28, 1), own[16][1] + 5)
    gains = module.lock_gains(params, chosen)
    assert gains[14] is None and gains[15] is None
    assert gains[16] == (own[16][0], own[16][1] + 5, pytest.approx(own[16][2], rel=1e-9))

    module.print_lock_gains("ff_cold", gains, "the RTL's calibration")
    line = capsys.readouterr().err.strip()
    assert line.startswith("model: ff_cold: pump code and ring Kvco at the lock point over N")
    assert "N = 14 none" in line and f"N = 16 band {own[16][0]} code {own[16][1] + 5} " in line
    kvco = [gain[2] / 1e6 for gain in gains.values() if gain]
    assert line.endswith(f"Kvco {min(kvco):.0f} to {max(kvco):.0f} MHz/V, codes "
                         f"{min(gain[1] for gain in gains.values() if gain)} to "
                         f"{max(gain[1] for gain in gains.values() if gain)}")
