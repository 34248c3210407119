"""Tests of the trim search's parsing and code choice."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
v2v_test_0 = 1.9839503372e+00
v2v_test_1 = 2.0189689593e+00
v2v_test_2 = 1.8921761829e+00
v2v_test_3 = 1.9378488582e+00
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
v2v_corner_0 = 1.9700000000e+00
v2v_corner_1 = 2.0050000000e+00
v2v_corner_2 = 1.8800000000e+00
v2v_corner_3 = 1.9250000000e+00
"""


def test_parse_known_log():
    values = trim.parse_values(LOG)
    assert values["v2v_test_1"] == pytest.approx(2.0189689593)
    assert values["v2v_corner_2"] == pytest.approx(1.88)
    assert len(values) == 8


def test_whole_search_on_known_log():
    values = trim.parse_values(LOG)
    code = trim.choose_code(trim.code_voltages(values, at_test=True))
    assert code == 0
    corner = trim.code_voltages(values, at_test=False)[code]
    assert trim.error_pct(corner) == pytest.approx(1.5)


def test_choose_nearest_in_both_orders():
    assert trim.choose_code({0: 1.95, 1: 2.01}) == 1
    assert trim.choose_code({0: 2.01, 1: 1.95}) == 0


def test_choose_compares_distance_not_sign():
    # 2.03 is above the target and 1.98 below; the smaller distance wins either way round
    assert trim.choose_code({0: 2.03, 1: 1.98}) == 1
    assert trim.choose_code({0: 1.98, 1: 2.03}) == 0
    assert trim.choose_code({0: 1.97, 1: 2.02}) == 1


def test_error_pct_known_values():
    assert trim.error_pct(2.04) == pytest.approx(2.0)
    assert trim.error_pct(1.96) == pytest.approx(2.0)
    assert trim.error_pct(2.08) == pytest.approx(4.0)


def test_missing_value_fails():
    log = LOG.replace("v2v_test_3 = 1.9378488582e+00\n", "")
    with pytest.raises(ValueError, match="v2v_test_3"):
        trim.code_voltages(trim.parse_values(log), at_test=True)


def test_garbled_value_fails():
    log = LOG.replace("2.0189689593e+00", "2.01x9e+00")
    with pytest.raises(ValueError, match="garbled"):
        trim.parse_values(log)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        trim.code_voltages(trim.parse_values(""), at_test=False)


def test_implausible_voltage_fails():
    with pytest.raises(ValueError, match="implausible"):
        trim.choose_code({0: 0.0, 1: 2.0})


def test_failed_operating_point_fails():
    with pytest.raises(RuntimeError):
        trim.check_log(LOG + "Note: Transient op started\n")
    with pytest.raises(RuntimeError):
        trim.check_log(LOG + "Error: no such vector v(v2v)\n")
    trim.check_log(LOG)


def test_deck_sets_test_then_corner_temperature():
    deck = trim.make_deck("/h.spice", "/n.spice", -40)
    assert deck.count("option temp=25") == 4
    assert deck.count("option temp=-40") == 4
    assert deck.index("option temp=-40") > deck.index("let v2v_test_3")
    assert deck.count("op\n") == 8
    assert deck.index("let v2v_test_3") < deck.index("let v2v_corner_0")
    assert '.include "/h.spice"' in deck
