"""Tests of the sequencer bench's figure parsing and failure paths."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOG = """macro_model: PGM pulse aborted by RSTb at 41857.0 ns
sequencer.failures = 3
tests/sequencer/tb_sequencer.sv:71: $finish called at 60950000 (1ps)
"""


def test_known_log():
    assert bench.parse_figure(LOG, "sequencer.failures") == 3


def test_zero_is_read_as_zero():
    assert bench.parse_figure("sequencer.unknown_outputs = 0\n", "sequencer.unknown_outputs") == 0


def test_missing_line_fails():
    with pytest.raises(ValueError):
        bench.parse_figure(LOG, "sequencer.unknown_outputs")


def test_empty_log_fails():
    with pytest.raises(ValueError):
        bench.parse_figure("", "sequencer.failures")


@pytest.mark.parametrize("line", ["sequencer.failures = ", "sequencer.failures = x",
                                  "sequencer.failures = -1", "sequencer.failures = 2.5",
                                  "sequencer.failures = 1 2", "sequencer.failures"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        bench.parse_figure(line + "\n", "sequencer.failures")


def test_repeated_line_fails():
    with pytest.raises(ValueError):
        bench.parse_figure("sequencer.failures = 0\nsequencer.failures = 0\n", "sequencer.failures")


def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() != 0
    assert "=" not in capsys.readouterr().out


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tb_sequencer; initial begin $display(\"sequencer.failures = 0\") end\n")
    monkeypatch.setattr(bench, "RUNS", (("sequencer.failures", "tb_sequencer", (str(broken),)),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() != 0
    assert "failures" not in capsys.readouterr().out


def test_crash_after_the_line_prints_no_figure(tmp_path, monkeypatch, capsys):
    crashing = tmp_path / "crashing.sv"
    crashing.write_text("module tb_sequencer; initial begin $display(\"sequencer.failures = 0\"); "
                        "$fatal(1, \"crash\"); end endmodule\n")
    monkeypatch.setattr(bench, "RUNS", (("sequencer.failures", "tb_sequencer", (str(crashing),)),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() != 0
    assert "failures" not in capsys.readouterr().out


def test_figures_print_without_the_bench_prefix(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["failures", "unknown_outputs"]
