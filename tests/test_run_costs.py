"""Run costs from the times that the run logs were written."""

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "design"))

import run_costs  # noqa: E402


def make_run(spec, bench, run, start, seconds, name="run"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_minutes_per_bench(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "pvr", "typical_sample_1", 1000, 60)
    make_run(spec, "pvr", "typical_sample_2", 1000, 120)
    make_run(spec, "model", "typical", 5000, 30, name="command")
    times = run_costs.run_times(spec)
    assert sorted(seconds for _, _, seconds in times) == [30, 60, 120]
    lines = run_costs.table(times).splitlines()
    assert lines[2] == "| pvr | 2 | 3.0 | 2.0 |"
    assert lines[3] == "| model | 1 | 0.5 | 0.5 |"
    assert lines[-1] == "| all | 3 | 3.5 | 2.0 |"


def test_largest_bench_first_in_either_order(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "aaa", "typical", 0, 10)
    make_run(spec, "zzz", "typical", 0, 600)
    assert run_costs.table(run_costs.run_times(spec)).splitlines()[2].startswith("| zzz |")
    spec = tmp_path / "other" / "spec"
    make_run(spec, "aaa", "typical", 0, 600)
    make_run(spec, "zzz", "typical", 0, 10)
    assert run_costs.table(run_costs.run_times(spec)).splitlines()[2].startswith("| aaa |")


def test_missing_log_or_runs_fail(tmp_path):
    spec = tmp_path / "spec"
    with pytest.raises(FileNotFoundError):
        run_costs.run_times(spec)
    make_run(spec, "reg", "typical", 0, 10)
    (spec / "reg" / "typical" / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_costs.run_times(spec)


def test_log_older_than_command_fails(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "reg", "typical", 100, -50)
    with pytest.raises(ValueError):
        run_costs.run_times(spec)
