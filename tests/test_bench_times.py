import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_times  # noqa: E402


def make_run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("x = 1\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (end, end))


def test_minutes_from_command_and_log(tmp_path):
    make_run(tmp_path / "spec" / "loop" / "tt", 1000, 1000 + 1500)
    make_run(tmp_path / "spec" / "ring" / "ss_hot", 5000, 5000 + 90)
    runs = bench_times.run_minutes(tmp_path)
    assert runs["spec/loop/tt"] == pytest.approx(25.0)
    assert runs["spec/ring/ss_hot"] == pytest.approx(1.5)


def test_total_printed(tmp_path):
    make_run(tmp_path / "a", 0, 600)
    make_run(tmp_path / "b", 0, 120)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "bench runs: 2, 12.0 min in all" in result.stdout


def test_no_logs_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.run_minutes(tmp_path)


def test_log_without_command_fails(tmp_path):
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "run.log").write_text("")
    with pytest.raises(bench_times.TimesError):
        bench_times.run_minutes(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path / "x", 100, 50)
    with pytest.raises(bench_times.TimesError):
        bench_times.run_minutes(tmp_path)


def test_command_bench_runs_count(tmp_path):
    make_run(tmp_path / "spec" / "loop" / "tt", 0, 3000, log="command.log")
    make_run(tmp_path / "spec" / "ring" / "tt", 0, 600)
    runs = bench_times.run_minutes(tmp_path)
    assert runs == {"spec/loop/tt": pytest.approx(50.0), "spec/ring/tt": pytest.approx(10.0)}


def test_fault_log_over_its_runs_not_counted_twice(tmp_path):
    make_run(tmp_path / "faults" / "bit", 0, 900)
    make_run(tmp_path / "faults" / "bit" / "run" / "spec" / "model" / "tt", 0, 300, log="command.log")
    make_run(tmp_path / "faults" / "bit" / "run" / "spec" / "model" / "ss_hot", 300, 900, log="command.log")
    runs = bench_times.run_minutes(tmp_path)
    assert runs == {"faults/bit/run/spec/model/tt": pytest.approx(5.0),
                    "faults/bit/run/spec/model/ss_hot": pytest.approx(10.0)}
