import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import stress  # noqa: E402

NETLIST = """
.subckt pair in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=2u l=0.5u
xn out in vss vss sg13_hv_nmos w=1u
+ l=0.45u
.ends pair
.subckt top in out vdd
xa in mid vdd 0 pair
xb mid out vdd 0 pair
.ends top
xdut in out vdd top
"""


def write_raw(path, names, columns):
    header = [
        "Title: stress test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names) + 1}", f"No. Points: {len(columns[0])}", "Variables:",
        "\t0\ttime\ttime",
    ]
    header += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    time = np.arange(len(columns[0]), dtype=float)
    data = np.column_stack([time] + [np.asarray(c, dtype=float) for c in columns]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def devices():
    return stress.flatten(*stress.parse(NETLIST))


def test_flatten_maps_ports_and_lengths():
    found = {path: (model, length, d, g, s) for path, model, length, d, g, s in devices()}
    assert found["xdut.xa.xn"] == ("sg13_hv_nmos", pytest.approx(0.45), "xdut.mid", "in", "0")
    assert found["xdut.xb.xp"] == ("sg13_hv_pmos", pytest.approx(0.5), "out", "xdut.mid", "vdd")
    assert len(found) == 4


def test_known_voltages(tmp_path):
    # Input swings 0 to 3.6 V, so every gate sees 3.6 V and the 0.45 um NMOS are overstressed.
    write_raw(tmp_path / "s.raw", ["in", "xdut.mid", "out", "vdd"],
              [[0, 3.6], [3.6, 0], [0, 3.6], [3.6, 3.6]])
    vgs, vds, short = stress.stress(devices(), stress.read_raw(tmp_path / "s.raw"))
    assert vgs == pytest.approx(3.6)
    assert vds == pytest.approx(3.6)
    assert sorted(short) == ["xdut.xa.xn", "xdut.xb.xn"]


def test_rated_swing_is_not_short(tmp_path):
    write_raw(tmp_path / "s.raw", ["in", "xdut.mid", "out", "vdd"],
              [[0, 1.6], [1.6, 0], [0, 1.6], [1.6, 1.6]])
    vgs, vds, short = stress.stress(devices(), stress.read_raw(tmp_path / "s.raw"))
    assert vgs == pytest.approx(1.6)
    assert short == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_either_order(tmp_path, order):
    # The first stage sees 3.0 V, the second 1.5 V; the worst must not depend on listing order.
    write_raw(tmp_path / "s.raw", ["in", "xdut.mid", "out", "vdd"],
              [[0, 3.0], [1.5, 0], [0, 1.5], [3.0, 3.0]])
    listed = devices()
    halves = [listed[:2], listed[2:]]
    vgs, vds, _ = stress.stress(halves[order[0]] + halves[order[1]],
                                stress.read_raw(tmp_path / "s.raw"))
    assert vgs == pytest.approx(3.0)
    assert vds == pytest.approx(3.0)


def test_real_ngspice_raw(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("raw\nv1 a 0 pwl(0 0 1n 2)\nr1 a b 1k\nr2 b 0 1k\n.tran 0.1n 1n\n"
                    ".control\nrun\nset filetype=binary\nwrite d.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    waves = stress.read_raw(tmp_path / "d.raw")
    assert np.max(waves["a"]) == pytest.approx(2.0)
    assert np.max(waves["b"]) == pytest.approx(1.0, rel=1e-3)


def test_missing_node_fails(tmp_path):
    write_raw(tmp_path / "s.raw", ["in", "out", "vdd"], [[0, 1], [1, 0], [1, 1]])
    with pytest.raises(stress.StressError):
        stress.stress(devices(), stress.read_raw(tmp_path / "s.raw"))


def test_garbled_inputs_fail(tmp_path):
    (tmp_path / "bad.raw").write_text("this is not a raw file\n")
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "bad.raw")
    with pytest.raises(stress.StressError):
        stress.flatten(*stress.parse("xdut a b c d sg13_hv_nmos w=1u l=fast\n"))
    with pytest.raises(stress.StressError):
        stress.parse(".subckt open a b\nx1 a b 0 0 sg13_hv_nmos l=1u\n")
    with pytest.raises(stress.StressError):
        stress.flatten(*stress.parse("* nothing here\n"))


def test_main_fails_without_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 1


def test_included_subcircuits_are_flattened(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "pair.spice").write_text(NETLIST.split(".subckt top")[0])
    text = f'.include "{tmp_path / "sub" / "pair.spice"}"\n.subckt top' + NETLIST.split(".subckt top")[1]
    found = stress.flatten(*stress.parse(stress.expand_includes(text, tmp_path)))
    assert len(found) == 4


def test_missing_include_fails(tmp_path):
    with pytest.raises(stress.StressError, match="cannot be read"):
        stress.expand_includes(".include nothing_here.spice\n", tmp_path)
