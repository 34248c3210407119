#!/usr/bin/env python3
"""Fuse-distribution yield of trimlink from the read-path model at each corner."""

import argparse
import json
import math
import pathlib
import sys

# Blown-link resistance
# Design of Small-Area eFuse OTP Memory for Line Scan Sensors, Section II (row driver) puts a
# programmed link at several tens of kohm, so we take 50 kohm as the median. Neither reference
# gives a spread, so the default is ours. One-time-programmable Electrical Fuse Memory Enabling
# Security of Biomedical Devices, Table 1, gives a programming yield of 97.5 to 99.99 %, which
# the table repeats for comparison.
MEDIAN_OHM = 50e3
SIGMA_LN = 0.5
PUBLISHED_YIELD_PCT = (97.5, 99.99)

CORNERS = ("typical", "slow", "fast", "sf", "fs")
TEST_CORNER = "typical"


def fraction_above(resistance: float, median: float, sigma: float) -> float:
    """Share of a log-normal population of links above a resistance."""
    if resistance <= 0 or median <= 0 or sigma <= 0:
        raise ValueError("resistances and spread must be positive")
    z = math.log(resistance / median) / sigma
    return 0.5 * math.erfc(z / math.sqrt(2))


def load_corners(folder: pathlib.Path) -> dict:
    table = {}
    for path in sorted(folder.glob("**/model.json")):
        figures = json.loads(path.read_text())
        corner = figures.get("corner")
        for key in ("r_read_kohm", "r_verify_kohm"):
            if not isinstance(figures.get(key), (int, float)):
                raise ValueError(f"{path}: no number for {key}")
        if corner in table:
            raise ValueError(f"corner {corner} found twice under {folder}")
        table[corner] = figures
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise ValueError(f"no model run for {', '.join(missing)} under {folder}")
    return table


def sweep(table: dict, median: float, sigma: float) -> list:
    """Per corner of the program-verify-read: links that pass it, and of those, links that read right everywhere."""
    worst_read = max(table[corner]["r_read_kohm"] for corner in CORNERS) * 1e3
    rows = []
    for corner in CORNERS:
        r_read = table[corner]["r_read_kohm"] * 1e3
        r_verify = table[corner]["r_verify_kohm"] * 1e3
        passed = fraction_above(r_verify, median, sigma)
        read_right = fraction_above(max(r_verify, worst_read), median, sigma) / passed
        rows.append({
            "corner": corner,
            "r_read_kohm": r_read / 1e3,
            "r_verify_kohm": r_verify / 1e3,
            "pvr_pass_pct": 100 * passed,
            "read_pct": 100 * read_right,
            "margin_least": r_verify / worst_read,
            "margin_median": median / r_read,
        })
    return rows


def write_rst(rows: list, median: float, sigma: float, source: str, path: pathlib.Path, image: str = "") -> None:
    lines = [
        "Fuse-distribution yield",
        "=======================",
        "",
        "We run the read-path model over a log-normal population of blown links, with a median of",
        f"{median / 1e3:g} kohm and a spread of {sigma:g} in ln(R). The flip resistances are those of {source}.",
        "",
        "A link passes program-verify-read when it lies above the verify flip of the corner where it is",
        "programmed. It then reads right when it also lies above the highest normal-read flip of the five",
        "corners, each at its own supply and temperature. The least retention margin is the verify flip over",
        "that highest normal-read flip, and the median margin is the median link over the corner's own",
        "normal-read flip.",
        "",
        "Published fuse macros give a programming yield of "
        f"{PUBLISHED_YIELD_PCT[0]:g} to {PUBLISHED_YIELD_PCT[1]:g} %",
        "(One-time-programmable Electrical Fuse Memory Enabling Security of Biomedical Devices, Table 1).",
        "The spread used here is our own assumption, since neither reference gives one, so the pass",
        "fractions show the trend rather than a prediction.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Normal-read flip (kohm)",
        "     - Verify flip (kohm)",
        "     - Pass verify (%)",
        "     - Then read right (%)",
        "     - Least margin",
        "     - Median margin",
    ]
    for row in rows:
        lines += [
            f"   * - {row['corner']}",
            f"     - {row['r_read_kohm']:.2f}",
            f"     - {row['r_verify_kohm']:.2f}",
            f"     - {row['pvr_pass_pct']:.2f}",
            f"     - {row['read_pct']:.3f}",
            f"     - {row['margin_least']:.2f}",
            f"     - {row['margin_median']:.2f}",
        ]
    if image:
        lines += ["", "The plot shows the pass fractions against the median blown resistance, and the margins.", "",
                  f".. image:: {image}"]
    path.write_text("\n".join(lines) + "\n")


def write_png(rows: list, median: float, sigma: float, path: pathlib.Path) -> bool:
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return False

    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)

    # pass fractions against the median, at the corner with the highest verify flip
    worst = max(rows, key=lambda row: row["r_verify_kohm"])
    worst_read = max(row["r_read_kohm"] for row in rows) * 1e3
    medians = [10e3 * 10 ** (k / 50) for k in range(101)]
    passed = [fraction_above(worst["r_verify_kohm"] * 1e3, m, sigma) for m in medians]
    read = [fraction_above(max(worst["r_verify_kohm"] * 1e3, worst_read), m, sigma) / p
            for m, p in zip(medians, passed)]
    left.semilogx([m / 1e3 for m in medians], [100 * p for p in passed], label="pass verify")
    left.semilogx([m / 1e3 for m in medians], [100 * r for r in read], "--", label="then read right")
    left.axvline(median / 1e3, color="gray", linewidth=0.8)
    left.set_xlabel(f"median blown link (kohm), verify at {worst['corner']}")
    left.set_ylabel("links (%)")
    left.legend(fontsize=7)

    # retention margins
    names = [row["corner"] for row in rows]
    places = range(len(rows))
    right.bar([x - 0.2 for x in places], [row["margin_least"] for row in rows], 0.4, label="least")
    right.bar([x + 0.2 for x in places], [row["margin_median"] for row in rows], 0.4, label="median link")
    right.set_xticks(list(places), names)
    right.set_ylabel("blown R over normal-read flip")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return True


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder holding one model.json for each corner")
    parser.add_argument("--median-kohm", type=float, default=MEDIAN_OHM / 1e3)
    parser.add_argument("--sigma", type=float, default=SIGMA_LN, help="spread in ln(R)")
    parser.add_argument("--rst", type=pathlib.Path, default=pathlib.Path("doc/yield.rst"))
    parser.add_argument("--png", type=pathlib.Path, default=pathlib.Path("doc/yield.png"))
    parser.add_argument("--source", default="the model testbench's runs")
    args = parser.parse_args()

    try:
        table = load_corners(args.runs)
        rows = sweep(table, args.median_kohm * 1e3, args.sigma)
    except (ValueError, OSError, json.JSONDecodeError) as problem:
        print(f"yield: {problem}", file=sys.stderr)
        return 1

    plotted = write_png(rows, args.median_kohm * 1e3, args.sigma, args.png)
    if not plotted:
        print("yield: matplotlib is not installed, so no plot was written", file=sys.stderr)
    image = args.png.name if plotted and args.png.parent == args.rst.parent else ""
    write_rst(rows, args.median_kohm * 1e3, args.sigma, args.source, args.rst, image)
    for row in rows:
        print(" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                       for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
