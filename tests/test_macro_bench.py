import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "design"))
import make_macro_bench as bench  # noqa: E402


def ones(byte):
    return bin(byte).count("1")


def test_pattern_blows_every_column():
    blown = 0
    for byte in bench.PATTERN:
        blown |= byte
    assert blown == 0xFF
    assert sum(map(ones, bench.PATTERN)) < sum(map(ones, bench.READ_PATTERN))


def test_pattern_clears_a_latch_after_a_fuller_byte():
    pairs = zip(bench.PATTERN, bench.PATTERN[1:])
    assert any(ones(later) < ones(earlier) and earlier & ~later for earlier, later in pairs)


def test_waves_step_forward_only():
    waves = bench.Waves()
    waves.set("rd", 10e-9, 1)
    with pytest.raises(ValueError):
        waves.set("rd", 5e-9, 0)


def level(points, time):
    """The level of a PWL input at a time, from its (time, level) points."""
    value = points[0][1]
    for at, level in points:
        if at <= time:
            value = level
    return value


def test_macro_latches_hold_each_byte_at_its_verify():
    waves = bench.Waves()
    samples, _, _ = bench.program_and_read(waves)
    pgm = waves.points["pgm"]
    rises = [before_time for (before_time, before), (_, after) in zip(pgm, pgm[1:]) if after > before]
    # the first byte writes all eight latches, the others only the columns that change or blow
    assert len(rises) == 8 + 6 + 3 + 2
    latches = {}
    blown = set()
    verifies = [(time, row) for time, kind, row, _ in samples if kind == "verify"]
    for time, row in verifies:
        for rise in [r for r in rises if r < time]:
            column = sum(level(waves.points[f"a{bit}"], rise) << bit for bit in range(3))
            pulse_row = level(waves.points["a3"], rise) + 2 * level(waves.points["a4"], rise)
            din = level(waves.points["din"], rise)
            latches[column] = din
            if din:
                blown.add((pulse_row, column))
        rises = [r for r in rises if r >= time]
        assert sum(latches.get(c, 0) << c for c in range(8)) == bench.PATTERN[row]
        assert len(latches) == 8
    assert blown == {(row, c) for row, byte in enumerate(bench.PATTERN) for c in range(8) if byte >> c & 1}
    assert [kind for _, kind, _, _ in samples] == ["verify"] * 4 + ["read"] * 4


def test_latch_writes_follow_the_latches():
    assert bench.latch_writes(None, 0x00) == list(range(8))
    assert bench.latch_writes(0x0F, 0x30) == [0, 1, 2, 3, 4, 5]
    assert bench.latch_writes(0x30, 0x30) == [4, 5]
    assert bench.latch_writes(0x80, 0x01) == [0, 7]


@pytest.mark.parametrize("maker", [bench.macro_deck, bench.readback_deck, bench.access_deck])
def test_decks_save_what_they_measure(maker):
    text = maker()
    saved = set(re.findall(r"v\(([^)]+)\)", next(line for line in text.splitlines() if line.startswith(".save"))))
    control = text[text.index(".control"):]
    measured = set(re.findall(r"(?:find|when) v\(([^)]+)\)", control))
    assert measured and measured <= saved


@pytest.mark.parametrize("maker", [bench.macro_deck, bench.readback_deck, bench.access_deck,
                                   bench.stress_deck])
def test_decks_use_their_step_control(maker):
    text = maker()
    expected = (".option method=gear reltol=1e-3 chgtol=1e-16 klu" if maker is bench.macro_deck
                else ".option method=gear trtol=1 klu")
    assert not re.search(r"rshunt|abstol", text)
    assert re.findall(r"^\.option .*", text, re.M) == [expected]
    trans = re.findall(r"^\.?tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert trans and all(tmax == "20n" for _, _, tmax in trans)


def count_errors(deck, values):
    """bit_errors as ngspice would leave it, where a name missing from values is a failed meas."""
    errors = None
    for line in deck.splitlines():
        start = re.fullmatch(r"let bit_errors = (\d+)", line)
        if start:
            errors = int(start.group(1))
        check = re.fullmatch(r"let bit_errors = bit_errors - \((\w+) (gt|lt) (\w+) / 2\)", line)
        if check:
            name, relation, supply = check.groups()
            if name not in values:
                continue
            good = values[name] > values[supply] / 2 if relation == "gt" else values[name] < values[supply] / 2
            errors -= int(good)
    return errors


def readback_values():
    values = {}
    for index, (_, _, _, expected) in enumerate(bench.read_only(bench.Waves())[0]):
        values[f"vddd{index}"] = 1.2
        for column in range(8):
            values[f"dout{index}_{column}"] = 1.2 if (expected >> column) & 1 else 0.0
    return values


def test_bit_errors_count_wrong_and_missing_bits():
    deck = bench.readback_deck()
    values = readback_values()
    assert count_errors(deck, values) == 0
    wrong = dict(values, dout1_3=1.2 - values["dout1_3"])
    assert count_errors(deck, wrong) == 1
    missing = {name: value for name, value in values.items() if name != "dout2_5"}
    assert count_errors(deck, missing) == 1
    assert count_errors(deck, {}) == 32


@pytest.mark.parametrize("figure, failing", [("t_access_ns", 200), ("strobe_after_read_v", 0.2)])
def test_access_figures_fail_where_a_measurement_failed(figure, failing):
    lines = bench.access_deck().splitlines()
    prints = [index for index, line in enumerate(lines) if line == f"print {figure}"]
    assert len(prints) == (8 if figure == "t_access_ns" else 2)
    for index in prints:
        sentinel = re.fullmatch(rf"let {figure} = ([0-9.e+]+)", lines[index - 2])
        assert sentinel and float(sentinel.group(1)) > failing
        assert lines[index - 1].startswith(f"let {figure} = ") and lines[index - 1] != lines[index - 2]
