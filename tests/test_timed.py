"""Tests of the timed-flip search, its figure and its reading of ngspice logs."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("timed", ROOT / "benches" / "timed.py")
timed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timed)


def search_for(flip, guess):
    search = timed.Search(guess)
    while search.links():
        for link in search.links():
            search.record(link, link > flip)
    return search


@pytest.mark.parametrize("flip", [9100.0, 8700.0, 9050.0, 8600.0, 4500.0, 18000.0, 2500.0])
def test_search_finds_a_known_flip(flip):
    search = search_for(flip, 9000.0)
    assert search.low < flip <= search.high
    assert search.low_read and search.high_read
    assert search.high / search.low <= timed.TOLERANCE
    assert search.flip == pytest.approx(flip, rel=0.02)
    assert search.reads <= timed.READ_LIMIT


def test_search_near_the_guess_takes_few_reads():
    assert search_for(9100.0, 9000.0).reads == 3
    assert search_for(8600.0, 9000.0).reads == 4


def test_search_steps_both_ways():
    # a flip below the guess must come out below it, and one above it above
    below = search_for(6000.0, 9000.0).flip
    above = search_for(12000.0, 9000.0).flip
    assert below == pytest.approx(6000.0, rel=0.02)
    assert above == pytest.approx(12000.0, rel=0.02)


def test_search_rejects_a_link_it_did_not_ask_for():
    search = timed.Search(9000.0)
    with pytest.raises(ValueError):
        search.record(20000.0, True)


def test_search_gives_up_on_a_column_that_never_flips():
    search = timed.Search(9000.0)
    with pytest.raises(ValueError):
        while search.links():
            for link in search.links():
                search.record(link, False)


def test_flip_before_the_end_fails():
    search = timed.Search(9000.0)
    with pytest.raises(ValueError):
        search.flip


def test_error_pct_sign_in_both_orders():
    assert timed.error_pct(9.5, 10.0) == pytest.approx(-5.0)
    assert timed.error_pct(10.0, 9.5) == pytest.approx(100 * (10.0 / 9.5 - 1))
    assert timed.error_pct(20.0, 10.0) == pytest.approx(100.0)


def test_error_pct_needs_positive_flips():
    with pytest.raises(ValueError):
        timed.error_pct(9.0, 0.0)


def test_decisions_from_a_known_log():
    log = (CASES / "timed_round.log").read_text()
    assert timed.decisions(log, 2, 1.08) == [True, False]


@pytest.mark.parametrize("name", ["timed_round_garbled.log", "timed_round_missing.log",
                                  "timed_round_no_strobe.log"])
def test_bad_round_log_fails(name):
    log = (CASES / name).read_text()
    with pytest.raises(ValueError):
        timed.decisions(log, 2, 1.08)


def test_dc_flips_from_a_known_log():
    values = timed.parse_echoes((CASES / "timed_dc.log").read_text(), ("dc_normal", "dc_verify"))
    assert values["dc_normal"] == pytest.approx(8291.46)
    assert values["dc_verify"] == pytest.approx(31642.0)


def test_stalled_run_fails():
    with pytest.raises(ValueError):
        timed.check_log((CASES / "timed_stalled.log").read_text())


def test_missing_simulator_output_fails():
    with pytest.raises(ValueError):
        timed.parse_echoes("", ("dc_normal", "dc_verify"))


def test_first_read_is_the_guess():
    assert timed.Search(9000.0).links() == [pytest.approx(9000.0)]
