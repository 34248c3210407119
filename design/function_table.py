#!/usr/bin/env python3
"""Prints the bit errors of each corner of the function stand-in from the logs of its run."""

import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ROWS = 4


class TableError(RuntimeError):
    pass


def figures(log):
    """Every 'name = number' line of a command log. A name printed twice or a value that is
    not a number makes the log unreadable."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"cannot read {line.strip()!r}") from None
        if name in found:
            raise TableError(f"{name} is printed twice")
        found[name] = value
    return found


def corner_line(folder, corner):
    """(corner, bit errors, bytes read, CPU minutes) of one run; a run without its figures fails."""
    log = folder / corner / "command.log"
    if not log.exists():
        raise TableError(f"{corner}: {log} is missing, so the run did not finish")
    try:
        values = figures(log.read_text(errors="replace"))
    except TableError as error:
        raise TableError(f"{corner}: {error} in {log}") from None
    wanted = ["bit_errors", "cpu_minutes"] + [f"read_row{row}" for row in range(ROWS)]
    if missing := [name for name in wanted if name not in values]:
        raise TableError(f"{corner}: no {', '.join(missing)} in {log}, so the run failed")
    errors = values["bit_errors"]
    if errors < 0 or errors != int(errors):
        raise TableError(f"{corner}: bit_errors = {errors} is not a count")
    rows = " ".join(f"{int(values[f'read_row{row}']):02X}" for row in range(ROWS))
    return corner, int(errors), rows, values["cpu_minutes"]


def table(folder, corners):
    """The table text and the number of corners that failed or read wrong."""
    lines = [f"{'corner':<10}{'bit_errors':>11}  {'rows read':<12}{'CPU minutes':>12}"]
    bad = 0
    for corner in corners:
        try:
            name, errors, rows, minutes = corner_line(folder, corner)
        except TableError as error:
            lines.append(f"{corner:<10}{'none':>11}  {str(error)}")
            bad += 1
            continue
        lines.append(f"{name:<10}{errors:>11}  {rows:<12}{minutes:>12.1f}")
        bad += errors > 0
    return "\n".join(lines), bad


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the run's spec/function folder")
    parser.add_argument("--corners", required=True, help="the corners that must have run, with commas between them")
    arguments = parser.parse_args()
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        print("function_table: no corners given", file=sys.stderr)
        return 2
    text, bad = table(arguments.folder, corners)
    print(text)
    if bad:
        print(f"function stand-in not met: {bad} of {len(corners)} corners failed or read wrong")
        return 1
    print("function stand-in met: 0 bit errors at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
