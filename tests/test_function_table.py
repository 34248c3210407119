import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import function_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "function"


def test_each_corner_gives_its_errors_rows_and_cpu_time():
    assert function_table.corner_line(CASES, "typical") == ("typical", 0, "0F 30 40 80", 15.42)
    assert function_table.corner_line(CASES, "slow") == ("slow", 4, "0F 00 40 80", 10.02)


def test_a_corner_with_errors_counts_in_either_order():
    for corners in (["typical", "slow"], ["slow", "typical"]):
        text, bad = function_table.table(CASES, corners)
        rows = {line.split()[0]: line.split()[1:] for line in text.splitlines()[1:]}
        assert bad == 1
        assert rows["slow"] == ["4", "0F", "00", "40", "80", "10.0"]
        assert rows["typical"] == ["0", "0F", "30", "40", "80", "15.4"]


def test_a_stopped_run_is_no_zero():
    with pytest.raises(function_table.TableError, match="no bit_errors"):
        function_table.corner_line(CASES, "sf")
    text, bad = function_table.table(CASES, ["typical", "sf"])
    assert bad == 1
    assert [line.split()[:2] for line in text.splitlines()][2] == ["sf", "none"]


def test_a_garbled_figure_fails():
    with pytest.raises(function_table.TableError, match="cannot read"):
        function_table.corner_line(CASES, "fs")


def test_a_missing_run_fails():
    text, bad = function_table.table(CASES, ["typical", "fast"])
    assert bad == 1
    assert "fast" in text and "missing" in text


def test_a_figure_printed_twice_fails(tmp_path):
    (tmp_path / "typical").mkdir()
    log = (CASES / "typical" / "command.log").read_text()
    (tmp_path / "typical" / "command.log").write_text(log + "bit_errors = 0\n")
    with pytest.raises(function_table.TableError, match="printed twice"):
        function_table.corner_line(tmp_path, "typical")


def test_an_error_count_that_is_no_count_fails(tmp_path):
    (tmp_path / "typical").mkdir()
    log = (CASES / "typical" / "command.log").read_text().replace("bit_errors = 0.0", "bit_errors = 0.5")
    (tmp_path / "typical" / "command.log").write_text(log)
    with pytest.raises(function_table.TableError, match="not a count"):
        function_table.corner_line(tmp_path, "typical")
