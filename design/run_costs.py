#!/usr/bin/env python3
"""Minutes of each testbench in a sign-off or sim folder, from the times its run logs were written.

Every run is one ngspice thread, so on a machine with a free core for each run its wall time is its
CPU time. A run's start is the time its command file was written, and its end the last write of
its log.
"""

import argparse
import collections
import pathlib
import sys


def run_times(spec: pathlib.Path):
    """(bench, run, seconds) for every run folder under spec/BENCH/RUN."""
    times = []
    for command in sorted(spec.glob("*/*/*.log.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise FileNotFoundError(f"{command} has no log beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log} is older than its command file")
        times.append((command.parent.parent.name, command.parent.name, seconds))
    if not times:
        raise FileNotFoundError(f"no run logs under {spec}")
    return times


def table(times):
    runs = collections.defaultdict(list)
    for bench, _, seconds in times:
        runs[bench].append(seconds)
    lines = ["| Testbench | Runs | CPU minutes | Longest run, minutes |", "|---|---|---|---|"]
    for bench, seconds in sorted(runs.items(), key=lambda item: -sum(item[1])):
        lines.append(f"| {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} | {max(seconds) / 60:.1f} |")
    total = sum(seconds for _, _, seconds in times)
    lines.append(f"| all | {len(times)} | {total / 60:.1f} | {max(s for _, _, s in times) / 60:.1f} |")
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=pathlib.Path,
                        help="sign-off or sim folders, each holding spec/")
    arguments = parser.parse_args()
    try:
        times = [entry for folder in arguments.folders for entry in run_times(folder / "spec")]
    except (OSError, ValueError) as error:
        print(f"run_costs: {error}", file=sys.stderr)
        return 1
    print(table(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
