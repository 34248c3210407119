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


# merged fingers

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def mos(text):
    """Name, drain-source pair, gate, model, w, l and m of every kit MOS line."""
    devices = []
    for line in elements(text, "x"):
        words = line.split()
        if not words[5].startswith("sg13_"):
            continue
        parameters = dict(word.split("=") for word in words[6:])
        devices.append({"name": words[0], "channel": frozenset((words[1], words[3])), "gate": words[2],
                        "model": words[5], "w": number(parameters["w"]), "l": number(parameters["l"]),
                        "m": int(parameters.get("m", "1")), "line": line})
    return devices


def total_width(devices):
    totals = {}
    for device in devices:
        key = (device["gate"], device["channel"], device["model"], device["l"])
        totals[key] = totals.get(key, 0) + device["w"] * device["m"]
    return totals


def test_fingers_merge_into_one_device_each():
    source = mos((CASES / "array_fingers.spice").read_text())
    merged = mos(swapped("array_fingers.spice"))
    assert len(source) == 47
    assert len(merged) == 7
    counts = sorted((device["gate"], device["m"]) for device in merged)
    assert counts == [("pd0", 10), ("pd5", 10), ("rwl2", 1), ("rwl2", 1), ("slnd0", 4), ("slpb1", 20),
                      ("vdd", 1)]


def test_merged_width_equals_the_extraction():
    source = total_width(mos((CASES / "array_fingers.spice").read_text()))
    merged = total_width(mos(swapped("array_fingers.spice")))
    assert merged.keys() == source.keys()
    for key, width in source.items():
        assert merged[key] == pytest.approx(width, rel=1e-9), key
    assert source[("pd0", frozenset(("n_0_0", "vssa")), "sg13_hv_nmos", 0.6e-6)] == pytest.approx(60e-6)
    assert source[("slpb1", frozenset(("sl_1", "vdd")), "sg13_hv_pmos", 0.5e-6)] == pytest.approx(200e-6)


def test_merged_device_keeps_its_first_finger():
    merged = {device["name"]: device for device in mos(swapped("array_fingers.spice"))}
    assert merged["X0"]["line"] == ("X0 n_0_0 pd0 vssa vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u "
                                    "w=6u l=0.6u pre_layout=0 m=10")
    assert "X2" not in merged


def test_read_nmos_is_never_merged():
    text = swapped("array_fingers.spice")
    read = [device for device in mos(text) if device["gate"].startswith("rwl")]
    assert [device["name"] for device in read] == ["X1", "X142"]
    assert all(" m=" not in device["line"] for device in read)


def test_fingers_that_differ_are_kept_apart():
    source = mos((CASES / "array_fingers_mixed.spice").read_text())
    merged = {device["name"]: device for device in mos(swapped("array_fingers_mixed.spice"))}
    assert len(source) == 15
    assert len(merged) == 12
    assert merged["X100"]["m"] == 4
    # one node, the width, a junction, a junction drawn the other way, the gate, the length,
    # and a line that already has m
    for name in ("X104", "X105", "X106", "X107", "X108", "X111"):
        assert merged[name]["line"] == next(device["line"] for device in source if device["name"] == name)
    assert merged["X109"]["m"] == 1 and merged["X110"]["m"] == 1
    assert merged["X111"]["m"] == 2


def test_fingers_drawn_the_other_way_merge_with_their_junctions_swapped():
    text = (CASES / "array_fingers_mixed.spice").read_text()
    text = text.replace("X107 vssa pd2 n_1_2 vss sg13_hv_nmos ad=2.4p pd=12.68u as=2.04p",
                        "X107 vssa pd2 n_1_2 vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.4p")
    merged = {device["name"]: device for device in mos(swap_links.swap(text))}
    assert merged["X106"]["m"] == 2
    assert "X107" not in merged


def test_capacitors_and_links_survive_the_merge():
    source = (CASES / "array_fingers.spice").read_text()
    text = swapped("array_fingers.spice")
    assert elements(text, "c") == elements(source, "c")
    assert len([line for line in elements(text, "x") if " efuse " in line]) == 32
