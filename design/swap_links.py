#!/usr/bin/env python3
"""Turns the extracted fuse array into the netlist that the macro simulates, with each rsil link an
efuse and the drawn fingers of MN1 and the SL stages merged back into one instance each."""

import argparse
import pathlib
import re
import sys

ROWS = 4
COLUMNS = 8

PARAMETERS = "+ r_intact=75 r_blown=20k t_blow=0.5u row0=0 row1=0 row2=0 row3=0"

SL_NET = re.compile(r"sl_(\d+)$")
CELL_NET = re.compile(r"n_(\d+)_(\d+)$")

KIT_MOS = re.compile(r"sg13_(hv_nmos|hv_pmos|lv_\w+)$")

# Devices whose fingers are merged, by their gate net
# Every finger extracts as its own instance, and each one costs load time at every time step.
# Fingers of one device share all four nodes, so only their summed current reaches the circuit,
# and the split of mismatch between fingers takes no part in any figure. The kit scales each
# instance's mismatch as 1/sqrt(m*w*l) with one draw, so a merged device keeps the sigma of the
# whole device. MN1 (gate pd) is off in every read and takes part only in the program figures,
# and the SL PMOS (gate slpb) conducts only while programming. Neither has a mismatch row. The
# SL NMOS (gate slnd) returns the read current of all eight columns of its row, so its mismatch
# moves every flip of the row together, as one device. MN2 (gate rwl) is one finger a cell and
# its mismatch sets its own column's flip, so it and any other device are left as extracted.
MERGED_GATES = re.compile(r"(pd|slpb|slnd)\d+$")
MOS_NODES = 4


class SwapError(Exception):
    pass


def logical_lines(text):
    """Joins continuation lines; returns (line number, text) pairs."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise SwapError(f"line {number}: continuation with nothing before it")
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def place(number, nets):
    """Row and column of a link from its two terminal nets, in either order."""
    rows = [int(m.group(1)) for m in map(SL_NET.match, nets) if m]
    cells = [(int(m.group(1)), int(m.group(2))) for m in map(CELL_NET.match, nets) if m]
    if len(rows) != 1 or len(cells) != 1:
        raise SwapError(f"line {number}: link between {nets[0]} and {nets[1]} joins no SL to one cell")
    row, column = cells[0]
    if rows[0] != row or not (0 <= row < ROWS and 0 <= column < COLUMNS):
        raise SwapError(f"line {number}: link between {nets[0]} and {nets[1]} is not a cell of the array")
    return row, column


def efuse(row, column):
    sl = f"sl_{row}"
    cell = f"n_{row}_{column}"
    preset = f"blown={{floor(row{row}/{2 ** column}) - 2*floor(row{row}/{2 ** (column + 1)})}}"
    return (f"xf_{row}_{column} {sl} {cell} efuse r_intact={{r_intact}} r_blown={{r_blown}} "
            f"blow_time={{t_blow}}\n+ {preset}")


def swap(text):
    lines = logical_lines(text)
    output = []
    links = {}
    inside = False
    ended = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            output.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or ended or len(words) < 2 or words[1] != "fuse_array":
                raise SwapError(f"line {number}: expected one .subckt fuse_array")
            inside = True
            output.append(line)
            output.append(PARAMETERS)
            continue
        if keyword == ".ends":
            if not inside:
                raise SwapError(f"line {number}: .ends without .subckt fuse_array")
            inside = False
            ended = True
            output.append(line)
            continue
        if not inside:
            if keyword.startswith("."):
                output.append(line)
                continue
            raise SwapError(f"line {number}: element outside the subcircuit: {line}")
        if keyword[0] not in "xcrmd" or len(words) < 3:
            raise SwapError(f"line {number}: not an element this script knows: {line}")
        if keyword[0] == "x" and "rsil" in (word.lower() for word in words[1:]):
            model = [word.lower() for word in words].index("rsil")
            if model != 4:
                raise SwapError(f"line {number}: rsil with {model - 1} terminals")
            row, column = place(number, words[1:3])
            if (row, column) in links:
                raise SwapError(f"line {number}: a second link for cell {row},{column} "
                                f"(the first is on line {links[(row, column)]})")
            links[(row, column)] = number
            output.append(efuse(row, column))
            continue
        output.append(line)

    if not ended:
        raise SwapError("no complete .subckt fuse_array ... .ends")
    missing = [f"{r},{c}" for r in range(ROWS) for c in range(COLUMNS) if (r, c) not in links]
    if missing:
        raise SwapError(f"no link found for cells {' '.join(missing)}")
    return "\n".join(merge_fingers(output)) + "\n"


def mos_parts(line):
    """Name, nodes, model and parameters of a kit MOS instance, or None for any other line."""
    words = line.split()
    if len(words) < MOS_NODES + 2 or not words[0].lower().startswith("x"):
        return None
    model = words[MOS_NODES + 1].lower()
    if not KIT_MOS.match(model):
        return None
    parameters = {}
    for word in words[MOS_NODES + 2:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            return None
        parameters[key.lower()] = value.lower()
    return words[0], [node.lower() for node in words[1:MOS_NODES + 1]], model, parameters


def finger_key(nodes, model, parameters):
    """The same key for every parallel finger of one device, drain and source in either order."""
    drain, gate, source, bulk = nodes
    sides = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    if source < drain:
        drain, source = source, drain
        parameters = {sides.get(key, key): value for key, value in parameters.items()}
    return (model, drain, gate, source, bulk, tuple(sorted(parameters.items())))


def merge_fingers(lines):
    """Lines with the parallel fingers of MN1 and the SL stages as one instance each, m=N."""
    groups = {}
    order = []
    inside = False
    for index, line in enumerate(lines):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        parts = mos_parts(line) if inside else None
        if parts is None:
            order.append([index])
            continue
        name, nodes, model, parameters = parts
        if not MERGED_GATES.match(nodes[1]) or "m" in parameters or "ng" in parameters:
            order.append([index])
            continue
        key = finger_key(nodes, model, parameters)
        if key not in groups:
            groups[key] = [index]
            order.append(groups[key])
        else:
            groups[key].append(index)

    merged = []
    for group in order:
        first = lines[group[0]]
        merged.append(first if len(group) == 1 else f"{first} m={len(group)}")
    return merged


def mos_count(text):
    return sum(mos_parts(line) is not None for _, line in logical_lines(text))


def with_link_model(text, model):
    """The netlist with the link model's subcircuit included after it. The macro's
    configuration takes this file as it is, so nothing else brings efuse in."""
    return text + f".include {model.resolve()}\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    root = pathlib.Path(__file__).resolve().parent.parent
    parser.add_argument("extracted", nargs="?", type=pathlib.Path,
                        default=root / "build" / "extracted" / "fuse_array.spice")
    parser.add_argument("--out", type=pathlib.Path,
                        default=root / "build" / "extracted" / "fuse_array_links.spice")
    arguments = parser.parse_args()
    try:
        extracted = arguments.extracted.read_text()
        text = with_link_model(swap(extracted), root / "cells" / "efuse.spice")
    except (OSError, SwapError) as error:
        print(f"swap_links: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"swap_links: {mos_count(extracted)} MOS instances extracted, {mos_count(text)} after merging fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
