import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import make_power_benches as bench  # noqa: E402


def test_powerup_limits_each_transient_by_count():
    deck = bench.powerup_deck()
    transients = [match.start() for match in re.finditer(r"^tran ", deck, re.M)]
    limits = [match.start() for match in re.finditer(r"^stop after (\d+)$", deck, re.M)]
    assert len(transients) == 2 and len(limits) == 2
    for limit, transient in zip(limits, transients):
        assert limit < transient
        assert deck.rindex("delete all", 0, transient) < limit
    assert deck.count("let stopped = stopped + ") == 2


def test_powerup_prints_no_figure_after_a_stop():
    deck = bench.powerup_deck()
    block = deck[deck.index("if stopped = 0"):deck.index(".endc")]
    branches = block.split("\nelse\n")
    assert len(branches) == 2
    assert "print i_link_max_ua" in branches[0]
    assert "i_link_max_ua" not in branches[1]
    assert deck.count("print i_link_max_ua") == 1
