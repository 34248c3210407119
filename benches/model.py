#!/usr/bin/env python3
"""Read-path model from block simulations, against one column on transistors."""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import readpath  # noqa: E402

INTACT_LEVEL_V = 0.1

SUPPLIES = """
* supplies and reference
vvdd vdd_src 0 {{vdd}}
rvdd vdd_src vdd 1
vvddd vddd_src 0 {{vddd}}
rvddd vddd_src vddd 1
vvref vref_src 0 1.0
rvref vref_src vref 1k

* read rail and load bias
.nodeset v(v2v)=2.0 v(xreg.fb)=1.0 v(pbias)={{vdd - 1.0}} v(xblbias.vr)=0.8 v(xblbias.vt)=0.8
+ v(xreg.gate)={{vdd - 0.7}}
xreg vref v2v low low ib_reg vddd vdd 0 v2v_reg
xbias ib_reg ib_blb vdd 0 bias
xblbias pbias ib_blb v2v vdd 0 bl_bias

* SL stages on, PD low, load switches on
vlow low 0 0
vslhigh slhigh_src 0 {{vdd}}
rslhigh slhigh_src slhigh 1k
vlds lds_src 0 {vddd}
rlds lds_src lds 1k
"""

LOADS_DECK = """trimlink model: bit-line loads and sense inverter
.include "{header}"
.include "{netlist}"
""" + SUPPLIES + """
* strong and weak loads side by side, bit lines held by sources
* The weak copy reads its current through vweak, so one sweep and one cold operating point
* serve both loads.
xstrong bl0 blrest blrest blrest blrest blrest blrest blrest d0 d1 d2 d3 d4 d5 d6 d7
+ low lds low low pbias v2v vdd vddd 0 dout_buffer
xweak wbl0 blrest blrest blrest blrest blrest blrest blrest wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ low low lds low pbias v2v vdd vddd 0 dout_buffer
vbl0 bl0 0 {intact}
vweak bl0 wbl0 0
vblrest blrest 0 {intact}

.control
save v(bl0) v(xstrong.s0) i(vbl0) i(vweak) v(v2v) @n.xblbias.xmp_ref.nsg13_hv_pmos[ids]
dc vbl0 0 1.4 0.01
let input = v(bl0)
let strong = i(vbl0) + i(vweak)
let weak = -i(vweak)
let reference = @n.xblbias.xmp_ref.nsg13_hv_pmos[ids]
let rail = v(v2v)
meas dc v_trip when v(xstrong.s0)=input
meas dc i_strong find strong at=v_trip
meas dc i_strong_low find strong at={intact}
meas dc i_weak find weak at=v_trip
meas dc i_weak_low find weak at={intact}
meas dc i_ref find reference at=v_trip
meas dc v2v find rail at=v_trip
wrdata strong_load.txt strong
echo model_v_trip = $&v_trip
echo model_i_strong = $&i_strong
echo model_i_strong_low = $&i_strong_low
echo model_i_weak = $&i_weak
echo model_i_weak_low = $&i_weak_low
echo model_i_ref = $&i_ref
echo model_v2v = $&v2v
.endc
.end
"""

CELL_DECK = """trimlink model: read NMOS and SL stage of row 0
.include "{header}"
.include "{netlist}"

* row 0 at its read bias, fed with the load currents, column 0 blown
* The word line is a gate, so a source at the regulator's V2V carries no current here.
vrwl rwl0 0 {v2v}
vvdd vdd_src 0 {{vdd}}
rvdd vdd_src vdd 1
vlow low 0 0
vslhigh slhigh_src 0 {{vdd}}
rslhigh slhigh_src slhigh 1k
xarray slhigh slhigh slhigh slhigh slhigh slhigh slhigh slhigh rwl0 low low low
+ low low low low low low low low cbl0 cbl1 cbl2 cbl3 cbl4 cbl5 cbl6 cbl7 vdd 0 0 fuse_array row0=1
icbl0 0 cbl0 {i_strong}
icbl1 0 cbl1 {i_strong_low}
icbl2 0 cbl2 {i_strong_low}
icbl3 0 cbl3 {i_strong_low}
icbl4 0 cbl4 {i_strong_low}
icbl5 0 cbl5 {i_strong_low}
icbl6 0 cbl6 {i_strong_low}
icbl7 0 cbl7 {i_strong_low}

.control
save v(cbl0) v(cbl1) v(xarray.n_0_0) v(xarray.n_0_1) v(xarray.sl_0)

* strong load
dc r.xarray.xf_0_0.rb 1k 30k 250
wrdata strong_cell.txt v(cbl0) v(xarray.n_0_0) v(xarray.sl_0) v(cbl1) v(xarray.n_0_1)

* weak load
alter icbl0 dc={i_weak}
alter icbl1 dc={i_weak_low}
alter icbl2 dc={i_weak_low}
alter icbl3 dc={i_weak_low}
alter icbl4 dc={i_weak_low}
alter icbl5 dc={i_weak_low}
alter icbl6 dc={i_weak_low}
alter icbl7 dc={i_weak_low}
dc r.xarray.xf_0_0.rb 5k 80k 1000
wrdata weak_cell.txt v(cbl0) v(xarray.n_0_0) v(xarray.sl_0)
.endc
.end
"""

COLUMN_DECK = """trimlink model: normal-read flip of column 0 on transistors
.include "{header}"
.include "{netlist}"
""" + SUPPLIES + """
* read path of row 0, column 0 blown, the other links intact
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7
+ low lds low low pbias v2v vdd vddd 0 dout_buffer
xarray slhigh slhigh slhigh slhigh slhigh slhigh slhigh slhigh v2v low low low
+ low low low low low low low low bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 0 fuse_array row0=1

* next stage, the control latch
xload0 dn0 d0 vddd 0 sg13g2_inv_1

.control
save v(d0) v(vddd)

* one DC sweep of the link itself
* Each point starts from its neighbour, so only the first pays the thousand iterations of
* the regulator's cold operating point.
dc r.xarray.xf_0_0.rb {start} {stop} {step}
let half = 0.5 * v(vddd)
meas dc r_flip when v(d0)=half rise=1
echo column_r_flip = $&r_flip
.endc
.end
"""

SWEEP = {"start": 1500, "stop": 30000, "step": 100}

SCALARS = ("v_trip", "i_strong", "i_strong_low", "i_ref", "v2v", "i_weak", "i_weak_low")


def parse_echoes(log: str, names: tuple, prefix: str) -> dict:
    """Every 'prefix_name = number' line; a missing, repeated or unreadable one is an error."""
    values = {}
    for line in log.splitlines():
        match = re.match(rf"^{prefix}_(\w+) = (.*)$", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in values:
            raise ValueError(f"{prefix}_{name} printed twice")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise ValueError(f"garbled value for {prefix}_{name}: {text!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing {', '.join(prefix + '_' + name for name in missing)}")
    return values


def read_columns(path: pathlib.Path, count: int) -> list:
    """A wrdata file: scale and value pairs, one row a point. Returns the scale and the values."""
    if not path.is_file():
        raise ValueError(f"missing simulator output {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError as error:
            raise ValueError(f"garbled line in {path.name}: {line!r}") from error
        if len(numbers) != 2 * count:
            raise ValueError(f"{path.name}: {len(numbers)} numbers in a row, expected {2 * count}")
        rows.append(numbers)
    if len(rows) < 2:
        raise ValueError(f"{path.name} holds fewer than two points")
    scale = [row[0] for row in rows]
    return [scale] + [[row[2 * k + 1] for row in rows] for k in range(count)]


def check_log(log: str) -> None:
    """A failed operating point turns silently into a transient one, and a failed meas keeps its old value."""
    if "Transient op" in log:
        raise ValueError("an operating point did not converge")
    for line in log.splitlines():
        if re.match(r"^\s*(Error|Fatal)\b", line, re.I) or re.search(r"\bmeas\b.*\bfailed\b", line):
            raise ValueError(f"ngspice: {line.strip()}")


def build_blocks(values: dict, folder: pathlib.Path) -> readpath.Blocks:
    bit_line, load = read_columns(folder / "strong_load.txt", 1)
    link, cbl0, n0, sl, cbl1, n1 = read_columns(folder / "strong_cell.txt", 5)
    weak_link, weak_cbl0, weak_n0, weak_sl = read_columns(folder / "weak_cell.txt", 3)

    # intact neighbour, column 1, at the first point of the sweep
    i_low = values["i_strong_low"]
    row_current = values["i_strong"] + (readpath.COLUMNS - 1) * i_low
    return readpath.Blocks(
        v2v=values["v2v"],
        i_ref=values["i_ref"],
        v_trip=values["v_trip"],
        i_strong=values["i_strong"],
        i_weak=values["i_weak"],
        strong_load=readpath.LoadCurve(bit_line, load),
        strong_cell=readpath.ArrayCurve(values["i_strong"], link, cbl0, n0, sl),
        weak_cell=readpath.ArrayCurve(values["i_weak"], weak_link, weak_cbl0, weak_n0, weak_sl),
        r_intact=(n1[0] - sl[0]) / i_low,
        r_mn2_intact=(cbl1[0] - n1[0]) / i_low,
        r_sl=sl[0] / row_current,
    )


def run_deck(folder: pathlib.Path, name: str, text: str) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {name}.sp")
    check_log(log)
    return log


def main() -> int:
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print("model: SIGNOFF_VDDD is not a number", file=sys.stderr)
        return 2

    try:
        # old outputs would stand in for a failed run
        for name in ("strong_load.txt", "strong_cell.txt", "weak_cell.txt"):
            (folder / name).unlink(missing_ok=True)

        log = run_deck(folder, "loads", LOADS_DECK.format(
            header=header, netlist=netlist, vddd=vddd, intact=INTACT_LEVEL_V))
        values = parse_echoes(log, SCALARS, "model")
        run_deck(folder, "cell", CELL_DECK.format(header=header, netlist=netlist, **values))
        blocks = build_blocks(values, folder)
        model_read = readpath.r_read(blocks)
        model_verify = readpath.r_verify(blocks)
        model_intact = readpath.intact_read_current(blocks)

        log = run_deck(folder, "column", COLUMN_DECK.format(header=header, netlist=netlist, vddd=vddd, **SWEEP))
        transistors = parse_echoes(log, ("r_flip",), "column")["r_flip"]
        error = readpath.error_pct(model_read, transistors)
    except ValueError as problem:
        print(f"model: {problem}, see the logs in {folder}", file=sys.stderr)
        return 1

    figures = {
        "corner": corner,
        "v2v_v": blocks.v2v,
        "i_ref_ua": blocks.i_ref * 1e6,
        "k_strong": blocks.k_strong,
        "k_weak": blocks.k_weak,
        "v_trip_v": blocks.v_trip,
        "r_mn2_kohm": blocks.strong_cell.r_mn2(model_read) / 1e3,
        "r_sl_ohm": blocks.r_sl,
        "r_read_kohm": model_read / 1e3,
        "r_verify_kohm": model_verify / 1e3,
        "r_ratio": model_verify / model_read,
        "i_intact_ua": model_intact * 1e6,
        "r_read_transistors_kohm": transistors / 1e3,
    }
    (folder / "model.json").write_text(json.dumps(figures, indent=1) + "\n")

    for name, value in figures.items():
        if name != "corner":
            print(f"{name} = {value:.5g}")
    print(f"r_read_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
