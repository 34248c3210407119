"""Tests of the read-path model, its testbench's parsing and the yield sweep."""

import importlib.util
import json
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import readpath  # noqa: E402
import yield_sweep  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def flat_cell(current, r_mn2, v_sl, links=(1e3, 5e3, 20e3, 80e3)):
    links = list(links)
    nodes = [current * r + v_sl for r in links]
    return readpath.ArrayCurve(current, links, [n + current * r_mn2 for n in nodes], nodes, [v_sl] * len(links))


def make_blocks(i_strong=50e-6, i_weak=15e-6):
    volts = [0.05 * k for k in range(1, 29)]
    return readpath.Blocks(
        v2v=2.0, i_ref=5e-6, v_trip=0.8, i_strong=i_strong, i_weak=i_weak,
        strong_load=readpath.LoadCurve(volts, [80e-6 - 10e-6 * v for v in volts]),
        strong_cell=flat_cell(i_strong, 2e3, 0.05),
        weak_cell=flat_cell(i_weak, 3e3, 0.02),
        r_intact=100.0, r_mn2_intact=1500.0, r_sl=50.0,
    )


# model equations
def test_flip_known_answer():
    # 0.8 V / 50 uA - 2 kohm - 0.05 V / 50 uA
    cell = flat_cell(50e-6, 2e3, 0.05)
    assert readpath.flip_resistance(0.8, 50e-6, cell) == pytest.approx(13e3, rel=1e-6)


def test_read_uses_strong_and_verify_uses_weak():
    blocks = make_blocks()
    assert blocks.k_strong == pytest.approx(10)
    assert blocks.k_weak == pytest.approx(3)
    assert readpath.r_read(blocks) == pytest.approx(13e3, rel=1e-6)
    # 0.8 V / 15 uA - 3 kohm - 0.02 V / 15 uA
    assert readpath.r_verify(blocks) == pytest.approx(0.8 / 15e-6 - 3e3 - 0.02 / 15e-6, rel=1e-6)


def test_read_follows_the_strong_current_both_ways():
    low = readpath.r_read(make_blocks(i_strong=40e-6))
    high = readpath.r_read(make_blocks(i_strong=60e-6))
    assert low > high


def test_flip_outside_the_sweep_fails():
    cell = flat_cell(50e-6, 2e3, 0.05, links=(1e3, 5e3))
    with pytest.raises(ValueError):
        readpath.flip_resistance(0.8, 50e-6, cell)


def test_intact_current_known_answer():
    # I = 80 uA - 10 uA/V * I * (100 + 1500 + 8 * 50) ohm
    expected = 80e-6 / (1 + 10e-6 * 2000)
    assert readpath.intact_read_current(make_blocks()) == pytest.approx(expected, rel=1e-6)


def test_error_is_absolute_in_both_orders():
    assert readpath.error_pct(9e3, 10e3) == pytest.approx(10)
    assert readpath.error_pct(11e3, 10e3) == pytest.approx(10)
    assert readpath.error_pct(10e3, 5e3) == pytest.approx(100)


def test_interpolation_refuses_to_extrapolate():
    assert readpath.interpolate([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(ValueError):
        readpath.interpolate([0, 1, 2], [0, 10, 30], 2.5)
    with pytest.raises(ValueError):
        readpath.interpolate([0, 2, 1], [0, 10, 30], 0.5)


# simulator output
LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
model_v_trip = 0.796067
model_i_strong = 6.93879E-05
"""


def test_parse_known_log():
    values = bench.parse_echoes(LOG, ("v_trip", "i_strong"), "model")
    assert values == {"v_trip": pytest.approx(0.796067), "i_strong": pytest.approx(6.93879e-05)}


def test_missing_value_fails():
    with pytest.raises(ValueError, match="missing"):
        bench.parse_echoes(LOG, ("v_trip", "i_strong", "i_weak"), "model")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="garbled"):
        bench.parse_echoes(LOG.replace("0.796067", "0.79x"), ("v_trip", "i_strong"), "model")


def test_repeated_value_fails():
    with pytest.raises(ValueError, match="twice"):
        bench.parse_echoes(LOG + "model_v_trip = 0.8\n", ("v_trip", "i_strong"), "model")


@pytest.mark.parametrize("line", [
    "Warning: Transient op started",
    "Error: no such vector r_coarse",
    " meas dc r_flip when v(d0)=half rise=1 failed!",
])
def test_log_failures_are_caught(line):
    with pytest.raises(ValueError):
        bench.check_log("Circuit: x\n" + line.replace("Warning: ", "") + "\n")


def test_wrdata_file(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n")
    assert bench.read_columns(path, 2) == [[1.0, 2.0], [2.0, 4.0], [3.0, 5.0]]
    with pytest.raises(ValueError, match="missing"):
        bench.read_columns(tmp_path / "absent.txt", 2)
    path.write_text(" 1.0 2.0 1.0 nan?\n")
    with pytest.raises(ValueError):
        bench.read_columns(path, 2)
    path.write_text(" 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(ValueError, match="numbers"):
        bench.read_columns(path, 2)


def test_bench_without_simulator_output_prints_no_figure(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    ngspice = fake / "ngspice"
    ngspice.write_text("#!/bin/sh\necho 'Circuit: garbled'\necho 'model_v_trip = 0.8'\n")
    ngspice.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_HEADER="h.spice",
               SIGNOFF_NETLIST="n.spice", SIGNOFF_DIR=str(run), SIGNOFF_VDDD="1.2")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "r_read_error_pct" not in done.stdout


# yield sweep
def test_log_normal_fractions():
    assert yield_sweep.fraction_above(50e3, 50e3, 0.5) == pytest.approx(0.5)
    assert yield_sweep.fraction_above(50e3 * math.exp(0.5), 50e3, 0.5) == pytest.approx(0.158655, rel=1e-5)
    assert yield_sweep.fraction_above(50e3 / math.exp(1.0), 50e3, 0.5) == pytest.approx(0.977250, rel=1e-5)


def corner_table(reads):
    return {corner: {"corner": corner, "r_read_kohm": read, "r_verify_kohm": 30.0}
            for corner, read in zip(yield_sweep.CORNERS, reads)}


@pytest.mark.parametrize("reads", [(8, 12, 9, 7, 10), (12, 8, 9, 7, 10)])
def test_worst_read_is_the_highest_in_either_order(reads):
    rows = yield_sweep.sweep(corner_table(reads), 50e3, 0.5)
    assert all(row["margin_least"] == pytest.approx(30 / 12) for row in rows)
    assert rows[0]["margin_median"] == pytest.approx(50 / reads[0])


def test_corner_runs_are_read(tmp_path):
    for corner, figures in corner_table((8, 12, 9, 7, 10)).items():
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model.json").write_text(json.dumps(figures))
    assert yield_sweep.load_corners(tmp_path)["slow"]["r_read_kohm"] == 12
    (tmp_path / "fs" / "model.json").write_text('{"corner": "fs", "r_read_kohm": "ten"}')
    with pytest.raises(ValueError):
        yield_sweep.load_corners(tmp_path)
    (tmp_path / "fs" / "model.json").unlink()
    with pytest.raises(ValueError, match="fs"):
        yield_sweep.load_corners(tmp_path)
