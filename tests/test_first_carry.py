import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "first_carry.py"
spec = importlib.util.spec_from_file_location("first_carry", SCRIPT)
first_carry = importlib.util.module_from_spec(spec)
spec.loader.exec_module(first_carry)


def divider_runs(folder, values):
    for corner, value in values.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(f"count_errors = 0\nfirst_carry_periods = {value}\nidd = 1\n")
    return folder


def test_periods_by_corner(tmp_path, monkeypatch):
    runs = divider_runs(tmp_path / "runs", {"tt": 1.9, "ss_hot": 2.02, "ff_cold": 1.81})
    output = tmp_path / "first_carry.json"
    monkeypatch.setattr("sys.argv", ["first_carry.py", "--runs", str(runs), "--output", str(output)])
    assert first_carry.main() == 0
    assert json.loads(output.read_text())["first_carry_periods"] == {"tt": 1.9, "ss_hot": 2.02, "ff_cold": 1.81}


@pytest.mark.parametrize("text", ["count_errors = 0\n", "first_carry_periods = -1.9\n",
                                  "first_carry_periods = 1.9\nfirst_carry_periods = 2.0\n",
                                  "first_carry_periods = nan0x\n"])
def test_garbled_run_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(first_carry.FirstCarryError):
        first_carry.read_periods(log)


def test_missing_corner_fails(tmp_path, monkeypatch):
    runs = divider_runs(tmp_path / "runs", {"tt": 1.9, "ss_hot": 2.02})
    output = tmp_path / "first_carry.json"
    monkeypatch.setattr("sys.argv", ["first_carry.py", "--runs", str(runs), "--output", str(output)])
    assert first_carry.main() == 1
    assert not output.exists()
