#!/usr/bin/env python3
"""Largest gate-source and drain-source voltage of every MOS in the stress testbench's run."""

import os
import pathlib
import re
import sys

import numpy as np

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# Shortest gate length at which the kit rates a thick-oxide gate for more than 3.3 V
RATED_LENGTH_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
RATED_GATE_V = 3.3

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class StressError(RuntimeError):
    pass


def number(text):
    """A SPICE number such as 0.6u or 1.5e-6; anything else is an error."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise StressError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def split_instance(line):
    """Instance name, nodes, subcircuit name and parameters of an x line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    if len(positional) < 2:
        raise StressError(f"instance without a subcircuit: {line!r}")
    return positional[0], positional[1:-1], positional[-1], params


def expand_includes(text, folder, depth=0):
    """The text with every .include line replaced by the file it names, relative to folder."""
    if depth > 8:
        raise StressError("includes nested too deep")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise StressError(f"cannot read include line {line!r}")
            path = pathlib.Path(words[1].strip('"\''))
            path = path if path.is_absolute() else folder / path
            try:
                included = path.read_text()
            except OSError as error:
                raise StressError(f"included file {path} cannot be read: {error}") from error
            lines.append(expand_includes(included, path.parent, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def parse(text):
    """Returns (subcircuits, top-level instance lines); a subcircuit is (ports, lines)."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            header = [w for w in re.sub(r"\s*=\s*", "=", line).split()[1:] if "=" not in w]
            current = (header[0], header[1:], [])
        elif word == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif word.startswith("x"):
            (current[2] if current else top).append(line)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} is not closed")
    return subcircuits, top


def flatten(subcircuits, top):
    """Every kit MOS as (path, model, length_um, drain, gate, source) with full node names."""
    devices = []

    def walk(lines, prefix, mapping):
        for line in lines:
            name, nodes, model, params = split_instance(line)
            nodes = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            if model in KIT_MOS:
                if len(nodes) != 4:
                    raise StressError(f"{prefix}{name} has {len(nodes)} terminals")
                if "l" not in params:
                    raise StressError(f"{prefix}{name} has no length")
                length = number(params["l"]) * 1e6
                devices.append((prefix + name, model, length, nodes[0], nodes[1], nodes[2]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise StressError(f"{prefix}{name} gives {len(nodes)} nodes to {model}")
                walk(body, prefix + name + ".", dict(zip(ports, nodes)))

    walk(top, "", {})
    if not devices:
        raise StressError("no kit MOS in the netlist")
    return devices


def read_raw(path):
    """Node voltages of an ngspice binary or ascii raw file, by lower-case name."""
    data = pathlib.Path(path).read_bytes()
    names, points, offset, binary = [], None, 0, None
    lines = iter(data.split(b"\n"))
    variables = None
    for line in lines:
        offset += len(line) + 1
        text = line.decode("latin-1").strip()
        if text.lower().startswith("no. points:"):
            points = int(text.split(":")[1])
        elif text.lower().startswith("no. variables:"):
            variables = int(text.split(":")[1])
        elif text.lower() == "variables:":
            for _ in range(variables):
                entry = next(lines)
                offset += len(entry) + 1
                names.append(entry.decode("latin-1").split()[1].lower())
        elif text.lower() in ("binary:", "values:"):
            binary = text.lower() == "binary:"
            break
    if binary is None or not names or not points:
        raise StressError(f"{path} is not an ngspice raw file")
    if binary:
        values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=offset)
        values = values.reshape(points, len(names))
    else:
        numbers = [float(word.split()[-1]) for word in data[offset:].decode().split("\n") if word.strip()]
        values = np.array(numbers).reshape(points, len(names))
    waves = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        waves[match.group(1) if match else name] = values[:, index]
    return waves


def stress(devices, waves):
    """Largest |Vgs| and |Vds| over all devices, and the devices stressed beyond their length."""
    length = len(next(iter(waves.values())))
    ground = np.zeros(length)

    def wave(node):
        if node in ("0", "gnd"):
            return ground
        if node not in waves:
            raise StressError(f"node {node} is not in the raw file")
        return waves[node]

    worst_vgs, worst_vds, short = 0.0, 0.0, []
    for path, model, gate_length, drain, gate, source in devices:
        vgs = np.max(np.abs(wave(gate) - wave(source)))
        vgd = np.max(np.abs(wave(gate) - wave(drain)))
        vds = np.max(np.abs(wave(drain) - wave(source)))
        worst_vgs = max(worst_vgs, vgs)
        worst_vds = max(worst_vds, vds)
        rated = RATED_LENGTH_UM.get(model)
        if rated is not None and max(vgs, vgd) > RATED_GATE_V and gate_length < rated - 1e-6:
            short.append(path)
    return worst_vgs, worst_vds, short


def main() -> int:
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
        text = expand_includes(text, folder)
        subcircuits, top = parse(text)
        devices = flatten(subcircuits, top)
        worst_vgs, worst_vds, short = stress(devices, read_raw(folder / "stress.raw"))
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for path in short:
        print(f"short device: {path}")
    print(f"devices = {len(devices)}")
    print(f"vgs_max_v = {worst_vgs:.4f}")
    print(f"vds_max_v = {worst_vds:.4f}")
    print(f"short_devices = {len(short)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
