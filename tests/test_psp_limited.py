"""The Newton-limited copy of the kit's PSP103 against the kit's own build."""

import os
import pathlib
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITED = ROOT / "build" / "psp103_limited.osdi"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_MODEL = KIT / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"

# Drain currents of the four device types at bias points set by sources, so the two builds
# must agree to rounding. The internal nodes of a device in cut-off are still solved by
# Newton, and there the currents of about 1 fA differ by up to 0.5 aA, so the bound has a
# floor of 1 aA, a millionth of ngspice's abstol.
DEVICES_DECK = """psp103 copies: drain currents at fixed bias
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 0
vd d 0 0
vb b 0 0
vgp gp 0 0
vdp dp 0 0
vbp bp 0 0
xlvn d g 0 b sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhvn d g 0 b sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlvp dp gp 0 bp sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhvp dp gp 0 bp sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.control
save @n.xlvn.nsg13_lv_nmos[ids] @n.xhvn.nsg13_hv_nmos[ids]
+ @n.xlvp.nsg13_lv_pmos[ids] @n.xhvp.nsg13_hv_pmos[ids]
{sweeps}.endc
.end
"""

SWEEP = """alter vb dc = {body}
alter vbp dc = {body_p}
dc vg 0 1.2 0.3 vd 0 1.2 0.4
wrdata lv_{body}.txt @n.xlvn.nsg13_lv_nmos[ids]
dc vgp 0 -1.2 -0.3 vdp 0 -1.2 -0.4
wrdata lvp_{body}.txt @n.xlvp.nsg13_lv_pmos[ids]
dc vg 0 3.3 0.55 vd 0 3.3 1.1
wrdata hv_{body}.txt @n.xhvn.nsg13_hv_nmos[ids]
dc vgp 0 -3.3 -0.55 vdp 0 -3.3 -1.1
wrdata hvp_{body}.txt @n.xhvp.nsg13_hv_pmos[ids]
"""
DEVICES_DECK = DEVICES_DECK.replace("{sweeps}", "".join(
    SWEEP.format(body=body, body_p=-body if body else 0) for body in (0, -0.4)))

# A CMOS inverter's transfer curve, where the operating point at each sweep point is solved by
# Newton from the point before, so the limiting takes part.
INVERTER_DECK = """psp103 copies: inverter transfer curve
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
.option reltol=1e-6
vdd vdd 0 3.3
vin in 0 0
xn out in 0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp out in vdd vdd sg13_hv_pmos w=3u l=0.4u as=0.9p ad=0.9p ps=6.6u pd=6.6u
.control
dc vin 0 3.3 0.01
wrdata inverter.txt v(out)
.endc
.end
"""

# A transient from a biased operating point, in which nothing moves. Its first points must keep
# the operating point: a limited first iteration would store the charges of other voltages as
# the step's history, and the mirror output then jumped from 3.1 to 1.7 V in the first step.
START_DECK = """psp103 copies: transient from an operating point
.lib cornerMOShv.lib mos_tt
.temp 27
vdd vdd 0 3.3
vbias bias 0 1.0
r1 vdd a 100k
xdiode a a 0 0 sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmirror b a vdd vdd sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xload b bias 0 0 sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.control
tran 1n 100n
wrdata start.txt v(a) v(b)
.endc
.end
"""


def simulate(folder, model, deck):
    folder.mkdir(parents=True, exist_ok=True)
    models = KIT / "libs.tech" / "ngspice" / "models"
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set numdgt=15\n"
        f"setcs sourcepath = ( $sourcepath {models} )\n"
        f"osdi {model}\n"
    )
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"), timeout=300,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return folder


def read(path):
    assert path.exists(), f"{path.name} was not written"
    data = numpy.loadtxt(path)
    assert data.ndim == 2 and data.shape[0] > 1 and numpy.all(numpy.isfinite(data))
    return data


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert LIMITED.exists(), f"{LIMITED} is missing: make build/psp103_limited.osdi"
    assert KIT_MODEL.exists(), f"{KIT_MODEL} is missing"
    base = tmp_path_factory.mktemp("psp")
    return {
        (name, deck_name): simulate(base / f"{name}_{deck_name}", model, deck)
        for name, model in (("kit", KIT_MODEL), ("limited", LIMITED))
        for deck_name, deck in (("devices", DEVICES_DECK), ("inverter", INVERTER_DECK), ("start", START_DECK))
    }


@pytest.mark.parametrize("table", ["lv_0", "lv_-0.4", "lvp_0", "lvp_-0.4",
                                   "hv_0", "hv_-0.4", "hvp_0", "hvp_-0.4"])
def test_drain_current_equal(runs, table):
    kit = read(runs["kit", "devices"] / f"{table}.txt")
    limited = read(runs["limited", "devices"] / f"{table}.txt")
    assert kit.shape == limited.shape
    currents = numpy.abs(kit[:, 1])
    assert currents.max() > 1e-5, "no device was on: the bias points are wrong"
    difference = numpy.abs(limited[:, 1] - kit[:, 1])
    assert numpy.all(difference <= 1e-9 * currents + 1e-18)


def test_inverter_transfer_equal(runs):
    kit = read(runs["kit", "inverter"] / "inverter.txt")
    limited = read(runs["limited", "inverter"] / "inverter.txt")
    assert kit.shape == limited.shape
    assert kit[0, 1] > 3.2 and kit[-1, 1] < 0.1, "the inverter did not switch"
    assert numpy.max(numpy.abs(limited[:, 1] - kit[:, 1])) < 1e-6



@pytest.mark.parametrize("name", ["kit", "limited"])
def test_transient_starts_at_the_operating_point(runs, name):
    data = read(runs[name, "start"] / "start.txt")
    a, b = data[:, 1], data[:, 2]
    assert 1.0 < a[0] < 1.5 and 2.8 < b[0] < 3.3, "the operating point is not the one this deck sets up"
    assert numpy.max(numpy.abs(a - a[0])) < 1e-4
    assert numpy.max(numpy.abs(b - b[0])) < 1e-4
