#!/usr/bin/env python3
"""Sizing tables for the SG13G2 devices that trimlink uses, from ngspice sweeps of the kit models."""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"

DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", "cornerMOSlv.lib", +1),
    "lv_pmos": ("sg13_lv_pmos", "cornerMOSlv.lib", -1),
    "hv_nmos": ("sg13_hv_nmos", "cornerMOShv.lib", +1),
    "hv_pmos": ("sg13_hv_pmos", "cornerMOShv.lib", -1),
}

WIDTH_UM = 10.0


def run_ngspice(deck: str, workdir: pathlib.Path) -> str:
    (workdir / ".spiceinit").write_text((MODELS / ".spiceinit").read_text())
    path = workdir / "sweep.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def read_table(path: pathlib.Path, columns: int) -> np.ndarray:
    data = np.atleast_2d(np.loadtxt(path))
    if data.shape[1] < columns:
        raise RuntimeError(f"{path} holds no sweep")
    return data


def gm_id_sweep(device: str, length_um: float, vds: float, corner: str, temp: float,
                workdir: pathlib.Path) -> np.ndarray:
    """Columns: vgs, id per um, gm/id, intrinsic gain gm/gds."""
    model, lib, sign = DEVICES[device]
    stop = 1.5 if device.startswith("lv") else 3.6
    deck = f"""gm/id sweep
.lib {lib} mos_{corner}
.temp {temp}
.option savecurrents
xm d g 0 0 {model} w={WIDTH_UM}u l={length_um}u
vd d 0 {sign * vds}
vg g 0 0
.control
dc vg 0 {sign * stop} {sign * 0.01}
let id = abs(i(vd))
let vgs = abs(v(g))
let gm = abs(deriv(id) / deriv(vgs))
wrdata id.txt id
alter vd dc={sign * (vds + 0.01)}
dc vg 0 {sign * stop} {sign * 0.01}
let id2 = abs(i(vd))
wrdata id2.txt id2
.endc
.end
"""
    run_ngspice(deck, workdir)
    first = read_table(workdir / "id.txt", 2)
    second = read_table(workdir / "id2.txt", 2)
    vgs = np.abs(first[:, 0])
    drain = first[:, 1]
    gm = np.gradient(drain, vgs)
    gds = (second[:, 1] - drain) / 0.01
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_over_id = np.where(drain > 0, gm / drain, np.nan)
        gain = np.where(gds > 0, gm / gds, np.nan)
    return np.column_stack([vgs, drain / WIDTH_UM, gm_over_id, gain])


def switch_resistance(device: str, length_um: float, vgs: float, corner: str, temp: float,
                      workdir: pathlib.Path) -> float:
    """On-resistance times width (ohm um) at 50 mV drain-source."""
    model, lib, sign = DEVICES[device]
    deck = f"""switch resistance
.lib {lib} mos_{corner}
.temp {temp}
xm d g 0 0 {model} w={WIDTH_UM}u l={length_um}u
vd d 0 {sign * 0.05}
vg g 0 {sign * vgs}
.control
op
let r = abs(0.05 / i(vd))
wrdata r.txt r
.endc
.end
"""
    run_ngspice(deck, workdir)
    return float(read_table(workdir / "r.txt", 2)[0, 1]) * WIDTH_UM


def print_gm_id(args) -> None:
    with tempfile.TemporaryDirectory() as scratch:
        table = gm_id_sweep(args.device, args.length, args.vds, args.corner, args.temp,
                            pathlib.Path(scratch))
    print(f"# {args.device} L={args.length} um Vds={args.vds} V {args.corner} {args.temp} C")
    print(f"{'gm/id':>6} {'vgs_V':>7} {'id_uA_per_um':>13} {'gm_gds':>7}")
    for target in args.gm_id:
        usable = table[np.isfinite(table[:, 2])]
        row = usable[np.argmin(np.abs(usable[:, 2] - target))]
        print(f"{target:6.1f} {row[0]:7.3f} {row[1] * 1e6:13.3f} {row[3]:7.1f}")


def print_switches(args) -> None:
    with tempfile.TemporaryDirectory() as scratch:
        for vgs in args.vgs:
            r = switch_resistance(args.device, args.length, vgs, args.corner, args.temp,
                                  pathlib.Path(scratch))
            print(f"{args.device} L={args.length} Vgs={vgs:.2f} {args.corner} {args.temp} C: "
                  f"Ron*W = {r:.1f} ohm um")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="table", required=True)

    gm = sub.add_parser("gmid", help="Vgs, current density and gain against gm/ID")
    gm.add_argument("device", choices=DEVICES)
    gm.add_argument("--length", type=float, default=1.0)
    gm.add_argument("--vds", type=float, default=0.6)
    gm.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    gm.add_argument("--temp", type=float, default=25)
    gm.add_argument("--gm-id", type=float, nargs="+", default=[5, 8, 10, 12, 15, 18, 20])
    gm.set_defaults(handler=print_gm_id)

    sw = sub.add_parser("switch", help="on-resistance of a switch or driver")
    sw.add_argument("device", choices=DEVICES)
    sw.add_argument("--length", type=float, default=0.6)
    sw.add_argument("--vgs", type=float, nargs="+", default=[1.08, 1.2, 2.0, 3.13, 3.3])
    sw.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    sw.add_argument("--temp", type=float, default=25)
    sw.set_defaults(handler=print_switches)

    args = parser.parse_args(argv)
    args.handler(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
