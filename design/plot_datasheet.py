#!/usr/bin/env python3
"""Datasheet plots from the run logs of a trimlink sign-off."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typical", "slow", "fast", "sf", "fs")
TEMPS = (-40, 85)
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MissingRun(Exception):
    pass


def figures(log):
    """Every 'name = value' line of a log, in order."""
    if not log.is_file():
        raise MissingRun(f"no log: {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run_folders(spec, bench, prefix):
    folders = sorted((spec / bench).glob(prefix + "*"))
    if not folders:
        raise MissingRun(f"no {bench} runs for {prefix}")
    return folders


# flip resistances
def flip_plot(spec, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    positions = []
    for index, (corner, temp) in enumerate((c, t) for c in CORNERS for t in TEMPS):
        normal, verify = [], []
        for folder in run_folders(spec, "sense", f"{corner}_temp_{temp}_sample"):
            found = figures(folder / "run.log")
            reads = found.get("r_read_kohm", [])
            ratios = found.get("r_ratio", [])
            normal += reads
            verify += [read * ratio for read, ratio in zip(reads, ratios)]
        if not normal:
            raise MissingRun(f"sense at {corner}, {temp} C printed no flip")
        axis.plot([index] * len(normal), normal, "o", color="tab:blue", markersize=2)
        axis.plot([index] * len(verify), verify, "o", color="tab:red", markersize=2)
        positions.append(f"{corner}\n{temp} C")

    axis.axhspan(2, 25, color="tab:blue", alpha=0.08)
    axis.set_xticks(range(len(positions)), positions, fontsize=7)
    axis.set_yscale("log")
    axis.set_ylabel("flip resistance (kohm)")
    axis.plot([], [], "o", color="tab:blue", label="normal read")
    axis.plot([], [], "o", color="tab:red", label="program-verify-read")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


# V2V before and after trim
def trim_plot(spec, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for index, corner in enumerate(CORNERS):
        before, after = [], []
        for folder in run_folders(spec, "trim", f"{corner}_sample"):
            found = figures(folder / "command.log")
            if "v2v_untrimmed_error_pct" not in found or "v2v_error_pct" not in found:
                raise MissingRun(f"trim run {folder.name} printed no error")
            before += found["v2v_untrimmed_error_pct"]
            after += found["v2v_error_pct"]
        axis.plot([index - 0.1] * len(before), before, "o", color="tab:gray", markersize=3)
        axis.plot([index + 0.1] * len(after), after, "o", color="tab:green", markersize=3)

    axis.axhline(4, color="tab:red", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("|V2V - 2.0 V| (%)")
    axis.plot([], [], "o", color="tab:gray", label="untrimmed, code 00")
    axis.plot([], [], "o", color="tab:green", label="trimmed at 25 C")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


# program current against VDD
def program_plot(spec, output):
    points = []
    for folder in run_folders(spec, "prog", ""):
        match = re.search(r"(\w+)_temp_(-?\d+)_vdd_([0-9.]+)$", folder.name)
        if not match:
            raise MissingRun(f"unexpected prog run {folder.name}")
        found = figures(folder / "run.log")
        if "i_link_ma" not in found:
            raise MissingRun(f"prog run {folder.name} printed no current")
        points.append((float(match.group(3)), found["i_link_ma"][0], match.group(1)))

    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    for vdd, current, corner in sorted(points):
        axis.plot(vdd, current, "o", color="tab:blue")
        axis.annotate(f"{corner}, 85 C", (vdd, current), textcoords="offset points",
                      xytext=(6, -10), fontsize=8)
    axis.axhline(10, color="tab:red", linewidth=0.8)
    axis.set_xlim(3.05, 3.55)
    axis.set_ylim(0, 25)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("link current (mA)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff", type=pathlib.Path, help="a sign-off folder, build/signoff/trimlink")
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path("doc"))
    args = parser.parse_args()

    spec = args.signoff / "spec"
    try:
        flip_plot(spec, args.output / "datasheet_flip.png")
        trim_plot(spec, args.output / "datasheet_trim.png")
        program_plot(spec, args.output / "datasheet_program.png")
    except MissingRun as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
