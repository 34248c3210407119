#!/usr/bin/env python3
"""V2V error after trim: the code that a 25 C production test picks, read back at the corner's temperature."""

import os
import pathlib
import re
import subprocess
import sys

TARGET_V = 2.0
CODES = (0, 1, 2, 3)
TEST_TEMP = 25

DECK = """V2V trim search, every code at {test_temp} C and at the corner temperature
.include "{header}"
.include "{netlist}"

.param code0=0 code1=0

* supplies and reference
vdd vdd_s 0 {{vdd}}
rvdd vdd_s vdd 1
vddd vddd_s 0 {{vddd}}
rvddd vddd_s vddd 1
vss vss 0 0
vref vref_s 0 1.0
rvref vref_s vref 1k

* logic inputs through 1 kohm
vt0 t0_s 0 {{code0*vddd}}
rt0 t0_s trim0 1k
vt1 t1_s 0 {{code1*vddd}}
rt1 t1_s trim1 1k

* regulator and its bias
xbias ib ib_blb vdd vss bias
xreg vref v2v trim0 trim1 ib vddd vdd vss v2v_reg

* idle loads: the replica sense inverter of bl_bias, and the second bias output
xmnrep vt vt vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmprep vt vt v2v v2v sg13_hv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmblb ib_blb ib_blb vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
{steps}
.endc
.end
"""

STEP = """alterparam code0 = {bit0}
alterparam code1 = {bit1}
reset
{temp_line}op
let {name} = v(v2v)
print {name}
"""


def value_name(code: int, at_test: bool) -> str:
    return f"v2v_{'test' if at_test else 'corner'}_{code}"


def make_deck(header: str, netlist: str, corner_temp: float) -> str:
    steps = []
    for at_test in (True, False):
        temp = TEST_TEMP if at_test else corner_temp
        for code in CODES:
            steps.append(STEP.format(bit0=code & 1, bit1=code >> 1, name=value_name(code, at_test),
                                     temp_line=f"option temp={temp:g}\n"))
    return DECK.format(test_temp=TEST_TEMP, header=header, netlist=netlist, steps="\n".join(steps))


def parse_values(log: str) -> dict:
    """Every 'name = number' line of an ngspice log. A name printed twice must not disagree."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(v2v_(?:test|corner)_\d)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError as error:
            raise ValueError(f"garbled value for {name}: {text!r}") from error
        if name in values and values[name] != number:
            raise ValueError(f"{name} printed twice with different values")
        values[name] = number
    return values


def code_voltages(values: dict, at_test: bool) -> dict:
    voltages = {}
    for code in CODES:
        name = value_name(code, at_test)
        if name not in values:
            raise ValueError(f"missing value {name}")
        voltages[code] = values[name]
    return voltages


def choose_code(voltages: dict, target: float = TARGET_V) -> int:
    """The code whose V2V is nearest the target; on a tie the lower code."""
    if not voltages:
        raise ValueError("no code voltages")
    for code, volts in voltages.items():
        if not 0.5 < volts < 5.0:
            raise ValueError(f"code {code} gives an implausible V2V of {volts} V")
    return min(sorted(voltages), key=lambda code: abs(voltages[code] - target))


def error_pct(volts: float, target: float = TARGET_V) -> float:
    return abs(volts - target) / target * 100


def check_log(log: str) -> None:
    """A failed operating point turns silently into a transient one, whose V2V may not have settled."""
    if "Transient op" in log:
        raise RuntimeError("an operating point did not converge")
    for line in log.splitlines():
        if re.match(r"^\s*(Error|Fatal)\b", line, re.I):
            raise RuntimeError(f"ngspice: {line.strip()}")


def main() -> int:
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print(f"trim: SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}", file=sys.stderr)
        return 2

    deck = folder / "trim.sp"
    deck.write_text(make_deck(header, netlist, corner_temp))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if done.returncode != 0:
        print(f"trim: ngspice exited with {done.returncode}, see {folder / 'trim.log'}", file=sys.stderr)
        return 1

    try:
        check_log(log)
        values = parse_values(log)
        at_test = code_voltages(values, at_test=True)
        at_corner = code_voltages(values, at_test=False)
        code = choose_code(at_test)
    except (ValueError, RuntimeError) as error:
        print(f"trim: {error}, see {folder / 'trim.log'}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"v2v_at_test_v = {at_test[code]:.5f}")
    print(f"v2v_at_corner_v = {at_corner[code]:.5f}")
    print(f"v2v_untrimmed_error_pct = {error_pct(at_corner[0]):.4f}")
    print(f"v2v_error_pct = {error_pct(at_corner[code]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
