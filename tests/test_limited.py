"""The stand-in command: its .spiceinit swap, its deck and the log checks."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import limited  # noqa: E402
from ngspice_run import SimulationError, check_log  # noqa: E402

KIT_INIT = """set num_threads=1
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi '/work/build/efuse.osdi'
"""


def test_kit_model_swapped_in_place():
    text = limited.limited_init(KIT_INIT, pathlib.Path("/x/psp103_limited.osdi"))
    lines = text.splitlines()
    assert lines[2] == "osdi '/x/psp103_limited.osdi'"
    assert not any(line.endswith("/psp103.osdi") for line in lines)
    # the other models stay, in their order
    assert lines[1].endswith("mosvar.osdi") and lines[3].endswith("psp103_nqs.osdi")
    assert lines[4].endswith("efuse.osdi'")


@pytest.mark.parametrize("init", [
    KIT_INIT.replace("psp103.osdi\n", "psp103x.osdi\n"),
    KIT_INIT + "osdi /elsewhere/psp103.osdi\n",
])
def test_kit_model_missing_or_twice(init):
    with pytest.raises(SimulationError):
        limited.limited_init(init, pathlib.Path("/x/psp103_limited.osdi"))


def test_deck_includes_header_and_cells_after_title():
    deck = limited.limited_deck("macro title\n.include $ROOT/cells/top.spice\n.end\n", "/h.spice", "/n.spice")
    lines = deck.splitlines()
    assert lines[0] == "macro title"
    assert lines[1] == '.include "/h.spice"' and lines[2] == '.include "/n.spice"'
    assert lines[3] == f".include {limited.ROOT}/cells/top.spice"


@pytest.mark.parametrize("text", ["", "title only\n", "\n.end\n"])
def test_deck_without_title_or_body(text):
    with pytest.raises(SimulationError):
        limited.limited_deck(text, "/h.spice", "/n.spice")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 5.27826e-06, timestep = 1.25e-20: trouble with node",
    "run simulation(s) aborted",
    "meas tran vddd0 failed!",
    "Transient op started",
])
def test_failed_run_is_caught(line):
    with pytest.raises(SimulationError):
        check_log("Circuit: macro\n" + line + "\nbit_errors = 0\n")


def test_clean_log_passes():
    check_log("Circuit: macro\nWarning: Model issue on line 233 :\nbit_errors = 0\n")


def test_command_testbench_reads_the_limited_init(tmp_path, capfd):
    (tmp_path / ".spiceinit").write_text("osdi '/x/psp103_limited.osdi'\n")
    assert limited.run_command(pathlib.Path("tests/cases/print_init_dir.py"), tmp_path) == 0
    assert f"init = {tmp_path}" in capfd.readouterr().out


def test_command_testbench_failure_passes_through(tmp_path, capfd):
    assert limited.run_command(pathlib.Path("tests/cases/print_init_dir.py"), tmp_path) == 3
    assert "cpu_minutes" not in capfd.readouterr().out
