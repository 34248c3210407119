#!/usr/bin/env python3
"""Sequencer through the stock ORFS flow on ihp-sg13g2, with routed slack at both corners and route violations."""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
SDC = ROOT / "flow" / "sequencer" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# Beyond this OpenSTA is reporting an unconstrained design, not a slack.
LARGEST_SLACK_NS = 1e6

REPORT_TCL = """\
read_db {odb}
read_liberty {liberty}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -format end -digits 4
report_checks -path_delay min -format end -digits 4
puts "sequencer_slack setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "sequencer_slack hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
"""


class ReportError(Exception):
    pass


# Report parsing

def parse_slack(text, check):
    """The one worst slack of a check ('setup' or 'hold') that the report step printed, in ns."""
    found = re.findall(rf"(?m)^sequencer_slack {check} (\S+)\s*$", text)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines of {check} slack in the report, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{check} slack {found[0]!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise ReportError(f"{check} slack {found[0]} means no path was timed")
    return value


def parse_route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", log_text):
        raise ReportError("the detailed router never completed")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text)
    if not counts:
        raise ReportError("the detailed router's log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    if listed != count:
        raise ReportError(f"the router's log counts {count} violations but its DRC report lists {listed}")
    return count


# Flow run

def folders(work):
    return {kind: work / kind / PLATFORM / DESIGN / "base" for kind in ("logs", "objects", "reports", "results")}


def run_flow(verilog, work, cores, log):
    for folder in folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    command = [
        "make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"NUM_CORES={cores}", f"VERILOG_FILES={verilog}", "finish",
    ]
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ReportError(f"the flow exited with {done.returncode}, see {log}")


def report_corner(work, corner, cores):
    results = folders(work)["results"]
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"the flow left no {name}")
    script = work / f"report_{corner}.tcl"
    log = work / f"report_{corner}.log"
    script.write_text(REPORT_TCL.format(
        odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
        liberty=pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner],
        early=DERATE_EARLY, late=DERATE_LATE))
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(cores), str(script)],
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\[?ERROR\b", text):
        raise ReportError(f"timing at the {corner} corner failed, see {log}")
    return {check: parse_slack(text, check) for check in ("setup", "hold")}


def route_violations(work):
    log = folders(work)["logs"] / "5_2_route.log"
    drc = folders(work)["reports"] / "5_route_drc.rpt"
    if not log.is_file():
        raise ReportError(f"no detailed-route log at {log}")
    return parse_route_violations(log.read_text(), drc.read_text() if drc.is_file() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", type=pathlib.Path, default=ROOT / "rtl" / "sequencer.sv")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=2)
    options = parser.parse_args()
    verilog, work = options.verilog.resolve(), options.work.resolve()

    if "FLOW_HOME" not in os.environ:
        print("run_flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    if not verilog.is_file():
        print(f"run_flow: no RTL at {verilog}", file=sys.stderr)
        return 1
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        run_flow(verilog, work, options.cores, work / "flow.log")
        slacks = {corner: report_corner(work, corner, options.cores) for corner in CORNERS}
        violations = route_violations(work)
    except ReportError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"run_flow: {wall:.0f} s wall time, {used.ru_utime + used.ru_stime:.0f} s CPU time", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
