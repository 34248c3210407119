#!/usr/bin/env python3
"""Turns the extracted fuse array into the netlist that the macro simulates, with each rsil link an efuse."""

import argparse
import pathlib
import re
import sys

ROWS = 4
COLUMNS = 8

PARAMETERS = "+ r_intact=75 r_blown=20k t_blow=0.5u row0=0 row1=0 row2=0 row3=0"

SL_NET = re.compile(r"sl_(\d+)$")
CELL_NET = re.compile(r"n_(\d+)_(\d+)$")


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
    return "\n".join(output) + "\n"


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
        text = with_link_model(swap(arguments.extracted.read_text()), root / "cells" / "efuse.spice")
    except (OSError, SwapError) as error:
        print(f"swap_links: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
