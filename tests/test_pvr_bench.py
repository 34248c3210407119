import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "design"))
import make_pvr_bench as bench  # noqa: E402


def test_each_column_weak_in_exactly_one_read():
    text = bench.pvr_deck()
    weak = [re.search(r"xf_\d_(\d)", line).group(1) for line in text.splitlines()
            if line.startswith("alter") and line.endswith("= 10k")]
    assert sorted(weak) == [str(c) for c in range(8)]
    assert text.count("print pfb_10k_level") == 8 and text.count("print pfb_50k_level") == 1


def groups_of_alters(text):
    """The alter lines of the deck, split where the transient starts or resumes."""
    control = text.split(".control\n", 1)[1]
    return [re.findall(r"xf_(\d)_(\d)\.rb\[resistance\] = (10k|50k)", part)
            for part in re.split(r"^(?:tran .*|resume)$", control, flags=re.M)[:-1]]


def test_one_weak_link_a_row_in_every_group():
    text = bench.pvr_deck()
    groups = groups_of_alters(text)
    assert len(groups) == len(bench.GROUPS)
    for alters in groups:
        assert len(alters) == 32
        weak_rows = [row for row, _, value in alters if value == "10k"]
        assert len(weak_rows) == len(set(weak_rows))


def test_one_operating_point_and_links_altered_in_read_gaps():
    text = bench.pvr_deck()
    assert len(re.findall(r"^tran ", text, re.M)) == 1
    assert len(re.findall(r"^resume$", text, re.M)) == len(bench.GROUPS) - 1
    pauses = [float(t) * 1e-9 for t in re.findall(r"^stop when time > ([\d.]+)n$", text, re.M)]
    assert len(pauses) == len(bench.GROUPS) - 1
    rd = re.search(r"^vrd rd_src 0 pwl\((.*)\)$", text, re.M).group(1).split()
    points = [(float(rd[i].rstrip("n")) * 1e-9, rd[i + 1]) for i in range(0, len(rd), 2)]
    for pause in pauses:
        assert [value for time, value in points if time <= pause][-1] == "{0*vddd}", pause
        # well after RD has fallen and well before it rises again
        fall = max(time for time, value in points if time <= pause and value == "{1*vddd}")
        rise = min(time for time, value in points if time > pause)
        assert pause - fall >= 20e-9 and rise - pause >= 20e-9, pause


def test_saves_what_it_measures():
    text = bench.pvr_deck()
    saved = set(re.findall(r"v\(([^)]+)\)", next(line for line in text.splitlines() if line.startswith(".save"))))
    measured = set(re.findall(r"find v\(([^)]+)\)", text))
    assert measured and measured <= saved


def test_left_out_blocks_held_idle():
    text = bench.pvr_deck()
    for block in ("column_decode", "sl_driver", "pd_driver", "vddd_monitor", "control", "row_driver"):
        assert not re.search(rf" {block}$", text, re.M)
    assert re.search(r"^xarray slhigh( slhigh){7} rwl0", text, re.M)


def test_every_supply_is_driven():
    text = bench.pvr_deck()
    for supply in ("vdd", "vddd", "vref"):
        assert re.search(rf"^r{supply} {supply}_src {supply} ", text, re.M), supply


def test_data_latches_read_as_ones():
    # The verify compares each column with its data latch, which every PGM pulse loaded with a one.
    text = bench.pvr_deck()
    assert not re.search(r" data_latch$", text, re.M)
    for column in range(8):
        assert re.search(rf"^rdata{column} vddd data{column} ", text, re.M), column
