#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus Verilog, each printing one figure."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER = "rtl/sequencer.sv"
MODEL = "rtl/macro_model.sv"
TIMEOUT_S = 300

# figure, testbench top, sources
RUNS = (
    ("sequencer.failures", "tb_sequencer", (SEQUENCER, MODEL, "tests/sequencer/tb_sequencer.sv")),
    ("sequencer.unknown_outputs", "tb_reset", (SEQUENCER, "tests/sequencer/tb_reset.sv")),
)


def parse_figure(log: str, figure: str) -> int:
    """The count on the one 'figure = N' line of a log. A missing, repeated or garbled line fails."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(figure)]
    if not lines:
        raise ValueError(f"no {figure} line")
    if len(lines) > 1:
        raise ValueError(f"{figure} printed {len(lines)} times")
    match = re.fullmatch(re.escape(figure) + r" = (\d+)", lines[0])
    if not match:
        raise ValueError(f"garbled line {lines[0]!r}")
    return int(match.group(1))


def simulate(top: str, sources: tuple, folder: pathlib.Path) -> str:
    """Compile and run one testbench, returning its log. Raises RuntimeError when it can't run."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")

    image = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    run_log = folder / f"{top}.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
                               cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
        compile_log.write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            raise RuntimeError(f"iverilog exited with {built.returncode}, see {compile_log}")

        ran = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{error.cmd[0]} ran over {TIMEOUT_S} s") from error
    log = ran.stdout + ran.stderr
    run_log.write_text(log)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode}, see {run_log}")
    return log


def main() -> int:
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for figure, top, sources in RUNS:
        try:
            value = parse_figure(simulate(top, sources, folder), figure)
        except (RuntimeError, ValueError) as error:
            print(f"sequencer: {top}: {error}", file=sys.stderr)
            status = 1
            continue

        # signoff adds the bench's name to each figure, so the testbench's prefix goes
        print(f"{figure.removeprefix('sequencer.')} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
