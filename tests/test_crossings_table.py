import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_rows_keep_their_worst_value_place_and_status():
    text = crossings_table.document(CASES / "crossings", "make crossings of a test")
    assert "Run: make crossings of a test" in text
    assert "\nreg\n---\n" in text
    met = text.index("1.9461 V")
    missed = text.index("41.2 deg")
    assert met < missed
    assert "ff_cold" in text[met:missed] and "met on the schematic" in text[met:missed]
    assert "ss_hot" in text[missed:] and "missed on the schematic" in text[missed:]


def test_value_ranges_and_stopped_runs():
    text = crossings_table.document(CASES / "crossings", "run")
    ranges = text.index("Values of the runs that gave one")
    assert "v2v_untrimmed\n     - 2\n     - 1.9461 V\n     - 1.9912 V" in text[ranges:]
    assert "loop_phase_margin\n     - 2\n     - 41.2 deg\n     - 80.3 deg" in text[ranges:]
    stopped = text.index("Runs that stopped")
    assert "- ss_hot: ``doAnalyses: TRAN:  Timestep too small" in text[stopped:]
    assert "ff_cold:" not in text[stopped:]


def test_missing_values_fail():
    with pytest.raises(crossings_table.TableError, match="values.csv is missing"):
        crossings_table.document(CASES / "crossings_no_values", "run")


def test_garbled_value_fails(tmp_path):
    spec = tmp_path / "reg" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text((CASES / "crossings" / "reg" / "spec" / "table.md").read_text())
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nv2v_untrimmed,ss_hot,1.9x,V,schematic\n")
    with pytest.raises(crossings_table.TableError, match="cannot read value"):
        crossings_table.document(tmp_path, "run")


def test_garbled_table_fails():
    with pytest.raises(crossings_table.TableError, match="cannot read"):
        crossings_table.document(CASES / "crossings_garbled", "run")


def test_missing_table_fails():
    with pytest.raises(crossings_table.TableError, match="missing"):
        crossings_table.document(CASES / "crossings_missing", "run")


def test_other_columns_fail(tmp_path):
    (tmp_path / "reg" / "spec").mkdir(parents=True)
    (tmp_path / "reg" / "spec" / "table.md").write_text("| Row | Value |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(crossings_table.TableError, match="unexpected columns"):
        crossings_table.document(tmp_path, "run")
