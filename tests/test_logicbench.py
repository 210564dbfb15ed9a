import subprocess
import sys
from pathlib import Path

import pytest

from wadringclock import expected, logicbench
from wadringclock.model.params import F_REF, CornerParameters, Filter, Pump, Ring


def linear_parameters(f_mid=800e6, kvco=500e6):
    vtune = [0.0, 0.9, 1.8]
    row = [f_mid + kvco * (v - 0.9) for v in vtune]
    return CornerParameters(corner="tt", vdd=1.8, temp_c=27.0, ring=Ring(vtune_v=vtune, f_hz=[row] * 8),
                            pump=Pump(codes=[0, 127], current_a=[1e-12, 127e-6]), filter=Filter(10e3, 32e-12, 2e-12),
                            fdc_error_count=0.0)


def calibrated_record(parameters, n, tap_a, tap_b, m):
    read_a = round(expected.reading(parameters, 0, tap_a, n))
    read_b = round(expected.reading(parameters, 0, tap_b, n))
    code = round(expected.KCAL_RESET * n * m / abs(read_b - read_a))
    return {"band": 0, "tap_a": tap_a, "tap_b": tap_b, "m": m, "read_a": read_a, "read_b": read_b, "icp": code,
            "kcal": expected.KCAL_RESET, "cal_done": 1, "cal_fail": 0}


def misses(parameters, record, n=16):
    checks = logicbench.Checks()
    logicbench.check_calibration(checks, parameters, record, n, F_REF)
    return checks.misses


def test_signed_reading_words():
    assert [logicbench.signed14(word) for word in (1229, 0x3FFF, 0x2000, 0x1FFF, 0xFFFF_C000)] == [
        1229, -1, -8192, 8191, 0]


def test_table_code_scales_rounds_and_clips():
    assert [logicbench.table_code(48, n) for n in (12, 16, 20)] == [36, 48, 60]
    assert logicbench.table_code(50, 13) == 41
    assert logicbench.table_code(127, 20) == 127


def test_calibration_known_answer_passes():
    parameters = linear_parameters()
    # target 800 MHz at V_mid, that is tap 16
    record = calibrated_record(parameters, 16, 15, 17, 2)
    assert misses(parameters, record) == []
    assert record["expected_code"] == pytest.approx(42.7, abs=0.1)


def test_calibration_from_the_upper_branch():
    parameters = linear_parameters(f_mid=800e6 - 500e6 * 13.4 * 1.8 / 64)
    record = calibrated_record(parameters, 16, 30, 27, 3)
    assert misses(parameters, record) == []
    record = calibrated_record(parameters, 16, 30, 29, 1)
    assert any("k + m" in miss for miss in misses(parameters, record))


@pytest.mark.parametrize("change, text", [
    ({"icp": 2 * 43}, "code 86"),
    ({"icp": 21}, "code 21"),
    ({"read_a": "read_b", "read_b": "read_a"}, "read_a"),
    ({"tap_a": 20, "tap_b": 22}, "tap search ended at 20"),
    ({"m": 3}, "m = 3"),
    ({"cal_fail": 1}, "cal_fail 1"),
    ({"read_b": 3100}, "beyond 0.75 count"),
    ({"read_a": -3100}, "beyond 0.75 count"),
])
def test_calibration_misses(change, text):
    parameters = linear_parameters()
    record = calibrated_record(parameters, 16, 15, 17, 2)
    swapped = {key: record[value] if isinstance(value, str) else value for key, value in change.items()}
    record.update(swapped)
    assert any(text in miss for miss in misses(parameters, record)), misses(parameters, record)


def lock_record(**changes):
    record = {"locked": 1, "lock_us": 12.6, "f_ring": 16 * F_REF, "phase_errors_ps": [20.0, -35.0], "band": 4,
              "band_port": 4, "icp": 40, "icp_port": 40, "bypass_closed": True, "lock_fail": 0, "settled_us": 12.9}
    record.update(changes)
    return record


@pytest.mark.parametrize("changes, text", [
    ({}, None),
    ({"lock_us": 15.2}, "lock time"),
    ({"lock_us": None}, "lock time"),
    ({"locked": 0}, "not locked"),
    ({"f_ring": 16.04 * F_REF}, "off N*f_ref"),
    ({"f_ring": 15.96 * F_REF}, "off N*f_ref"),
    ({"phase_errors_ps": [20.0, -120.0]}, "phase errors"),
    ({"phase_errors_ps": [120.0, 20.0]}, "phase errors"),
    ({"phase_errors_ps": [99.0, -99.0]}, None),
    ({"settled_us": 15.3}, "within 100 ps"),
    ({"settled_us": None}, "within 100 ps"),
    ({"lock_fail": 1}, "lock_fail"),
    ({"phase_errors_ps": []}, "phase errors"),
    ({"icp_port": 41}, "icp port"),
    ({"band_port": 5}, "band port"),
    ({"bypass_closed": False}, "lpf_bypass"),
])
def test_lock_checks(changes, text):
    checks = logicbench.Checks()
    logicbench.check_lock(checks, lock_record(**changes), 16, F_REF)
    if text is None:
        assert checks.misses == []
    else:
        assert any(text in miss for miss in checks.misses), checks.misses


def run_command(*arguments):
    root = Path(__file__).resolve().parent.parent
    return subprocess.run([sys.executable, str(root / "benches" / "logic.py"), *arguments], capture_output=True,
                          text=True, cwd=root, timeout=60)


def test_command_fails_without_parameters(tmp_path):
    result = run_command("--parameters", str(tmp_path / "nokit.json"))
    assert result.returncode != 0
    assert "nokit.json" in result.stderr


def test_command_fails_on_garbled_parameters(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": 1.8}\n')
    result = run_command("--parameters", str(garbled))
    assert result.returncode != 0
    assert "garbled.json" in result.stderr


@pytest.mark.parametrize("text", ['{"first_carry_periods": {"tt": 1.9, "ss_hot": -2.0}}\n',
                                  '{"first_carry_periods": {}}\n', '{"first_carry_periods": 1.9}\n', '{"tt": 1.9\n'])
def test_command_fails_on_garbled_first_carries(tmp_path, text):
    garbled = tmp_path / "first_carry.json"
    garbled.write_text(text)
    result = run_command("--first-carry", str(garbled))
    assert result.returncode != 0
    assert "first_carry.json" in result.stderr


def test_command_fails_without_first_carries(tmp_path):
    result = run_command("--first-carry", str(tmp_path / "missing.json"))
    assert result.returncode != 0
    assert "missing.json" in result.stderr


def test_command_fails_on_an_unknown_case():
    result = run_command("--cases", "fdc_n13")
    assert result.returncode != 0
    assert "fdc_n13" in result.stderr


def sequence_result(band, code):
    record = {"icp": code, "band": band, "tap_a": 15, "tap_b": 17, "m": 2, "read_a": -500, "read_b": 900,
              "cal_fail": 0, "lock_us": 11.5, "settled_us": 11.9, "locked": 1}
    return {"case": "sequence", "record": record, "misses": []}


def test_sequences_run_in_one_simulation_and_keep_their_order(tmp_path, monkeypatch):
    requests = []

    def simulate(runner, build_dir, request, workdir):
        requests.append(request)
        return [sequence_result(band, 40 + band) for band in (3, 5)]

    monkeypatch.setattr(logicbench, "build", lambda build_dir: "runner")
    monkeypatch.setattr(logicbench, "simulate", simulate)
    found = logicbench.run_sequences(tmp_path / "p.json", [(20, "fdc"), (12, "fallback", "band_move")],
                                     tmp_path / "sequence")
    assert [request["sequences"] for request in requests] == [[{"n": 20, "mode": "fdc", "band_move": False},
                                                               {"n": 12, "mode": "fallback", "band_move": True}]]
    assert [(result["band"], result["code"], result["taps"]) for result in found] == [(3, 43, (15, 17, 2)),
                                                                                      (5, 45, (15, 17, 2))]


def test_sequences_fail_on_a_lost_result_or_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(logicbench, "build", lambda build_dir: "runner")
    monkeypatch.setattr(logicbench, "simulate", lambda runner, build_dir, request, workdir: [sequence_result(3, 40)])
    with pytest.raises(logicbench.BenchError, match="1 of 2"):
        logicbench.run_sequences(tmp_path / "p.json", [(20, "fdc"), (12, "fdc")], tmp_path / "a")
    missed = sequence_result(3, 40)
    missed["misses"] = ["plant: no edge"]
    monkeypatch.setattr(logicbench, "simulate", lambda runner, build_dir, request, workdir: [missed])
    with pytest.raises(logicbench.BenchError, match="N = 20, fdc mode: plant: no edge"):
        logicbench.run_sequences(tmp_path / "p.json", [(20, "fdc")], tmp_path / "b")


def test_sequences_refuse_an_unknown_mode(tmp_path):
    with pytest.raises(ValueError, match="neither"):
        logicbench.run_sequences(tmp_path / "p.json", [(20, "fast")], tmp_path / "sequence")
    with pytest.raises(ValueError, match="band_move"):
        logicbench.run_sequences(tmp_path / "p.json", [(20, "fdc", "band_mov")], tmp_path / "sequence")


class Carries:
    def __init__(self, errors_ps):
        self.carries = [(index * 20e-9, error * 1e-12) for index, error in enumerate(errors_ps)]


@pytest.mark.parametrize("errors, first", [
    ([300, 150, *[90, -80] * 5], 2),
    ([*[90, -80] * 5, 150], None),
    ([150, *[90, -80] * 5, -20], 2),
    ([50] * 9, None),
    ([], None),
])
def test_settled_since(errors, first):
    found = logicbench.settled_since(Carries(errors))
    if first is None:
        assert found is None
    else:
        assert found == pytest.approx(first * 20e-9)
