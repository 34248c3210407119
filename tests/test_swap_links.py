import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import swap_links  # noqa: E402


def swapped(name):
    return swap_links.swap((CASES / name).read_text())


def elements(text, prefix):
    joined = re.sub(r"\n\+", " ", text)
    return [" ".join(line.split()) for line in joined.splitlines() if line[:1].lower() == prefix]


def test_every_link_becomes_an_efuse():
    text = swapped("array_links_full.spice")
    assert "rsil" not in text
    fuses = [line for line in elements(text, "x") if " efuse " in line]
    assert len(fuses) == 32
    names = sorted(line.split()[0] for line in fuses)
    assert names == sorted(f"xf_{r}_{c}" for r in range(4) for c in range(8))


def test_link_terminals_sl_first_in_either_order():
    text = re.sub(r"\n\+", " ", swapped("array_links_full.spice"))
    # cell 0,1 was written cell net first
    line = next(line for line in text.splitlines() if line.startswith("xf_0_1 "))
    assert line.split()[1:4] == ["sl_0", "n_0_1", "efuse"]
    line = next(line for line in text.splitlines() if line.startswith("xf_3_6 "))
    assert line.split()[1:4] == ["sl_3", "n_3_6", "efuse"]


def test_preset_bit_is_the_column():
    text = re.sub(r"\n\+", " ", swapped("array_links_full.spice"))
    line = next(line for line in text.splitlines() if line.startswith("xf_2_5 "))
    assert "blown={floor(row2/32) - 2*floor(row2/64)}" in line
    assert "r_intact={r_intact} r_blown={r_blown} blow_time={t_blow}" in line


def test_subcircuit_gets_the_parameters():
    lines = swapped("array_links_full.spice").splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt fuse_array "))
    assert lines[start].split()[2] == "slpb0" and lines[start].split()[-1] == "vssa"
    assert lines[start + 1] == "+ r_intact=75 r_blown=20k t_blow=0.5u row0=0 row1=0 row2=0 row3=0"


def test_other_devices_and_capacitors_are_kept():
    source = (CASES / "array_links_full.spice").read_text()
    text = swapped("array_links_full.spice")
    for prefix, count in (("c", 3), ("r", 1)):
        assert elements(text, prefix) == elements(source, prefix)
        assert len(elements(text, prefix)) == count
    mos = [line for line in elements(text, "x") if "sg13_hv" in line]
    assert mos == [line for line in elements(source, "x") if "sg13_hv" in line]
    assert len(mos) == 3
    assert any(line.endswith("pre_layout=0") and line.startswith("X1 ") for line in mos)


def test_missing_link_fails():
    with pytest.raises(swap_links.SwapError, match="2,5"):
        swapped("array_links_missing.spice")


def test_extra_link_fails():
    with pytest.raises(swap_links.SwapError, match="second link for cell 1,4"):
        swapped("array_links_extra.spice")


def test_link_across_rows_fails():
    with pytest.raises(swap_links.SwapError, match="not a cell of the array"):
        swapped("array_links_stray.spice")


def test_garbled_input_fails():
    with pytest.raises(swap_links.SwapError):
        swapped("array_links_garbled.spice")


def test_command_exits_non_zero_and_writes_nothing(tmp_path):
    target = tmp_path / "links.spice"
    for name in ("array_links_missing.spice", "array_links_garbled.spice", "no_such_file.spice"):
        result = subprocess.run([sys.executable, str(ROOT / "design" / "swap_links.py"),
                                 str(CASES / name), "--out", str(target)],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "swap_links:" in result.stderr
        assert not target.exists()


def test_command_writes_the_netlist(tmp_path):
    target = tmp_path / "links.spice"
    result = subprocess.run([sys.executable, str(ROOT / "design" / "swap_links.py"),
                             str(CASES / "array_links_full.spice"), "--out", str(target)])
    assert result.returncode == 0
    assert target.read_text().count(" efuse ") == 32



def test_command_includes_the_link_model_after_the_array(tmp_path):
    target = tmp_path / "links.spice"
    subprocess.run([sys.executable, str(ROOT / "design" / "swap_links.py"),
                    str(CASES / "array_links_full.spice"), "--out", str(target)], check=True)
    text = target.read_text()
    assert text.rstrip().endswith(f".include {(ROOT / 'cells' / 'efuse.spice').resolve()}")
    assert text.index(".ends") < text.index(".include")
