"""Tests of the flow script's report parsing and its failures."""

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

REPORT = """[INFO ORD-0030] Using 2 thread(s).
max_delay/setup group clk
target[7]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)   20.0974    6.3753   13.7221 (MET)
sequencer_slack setup 13.7221
sequencer_slack hold 0.3374
"""

ROUTE_LOG = """[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 34.
[INFO DRT-0195] Start 4th optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Short
    srcs: net12 net40
    bbox = ( 30.1, 40.2 ) - ( 30.4, 40.5) on Layer Metal2
violation type: Metal2.a
    srcs: net7
    bbox = ( 50.1, 20.2 ) - ( 50.4, 20.5) on Layer Metal2
"""


# Slack

def test_slack_read_from_report():
    assert run_flow.parse_slack(REPORT, "setup") == pytest.approx(13.7221)
    assert run_flow.parse_slack(REPORT, "hold") == pytest.approx(0.3374)


def test_negative_slack_is_a_figure():
    assert run_flow.parse_slack("sequencer_slack hold -0.0120\n", "hold") == pytest.approx(-0.012)


@pytest.mark.parametrize("text", [
    "",
    "sequencer_slack setup\n",
    "sequencer_slack setup 13.72ns\n",
    "sequencer_slack setup nan\n",
    "sequencer_slack setup 1e+30\n",
    "sequencer_slack setup INF\n",
    "sequencer_slack setup 1.0\nsequencer_slack setup 2.0\n",
    "sequencer_slack setup 13.7221 extra\n",
])
def test_bad_slack_is_no_figure(text):
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_slack(text, "setup")


# Route violations

def test_clean_route():
    assert run_flow.parse_route_violations(ROUTE_LOG, "") == 0


def test_violations_counted_from_last_iteration():
    log = ROUTE_LOG.replace("violations = 0.", "violations = 2.")
    assert run_flow.parse_route_violations(log, DRC_REPORT) == 2


@pytest.mark.parametrize("log, drc", [
    ("", ""),
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    (ROUTE_LOG, DRC_REPORT),
    (ROUTE_LOG.replace("violations = 0.", "violations = many."), ""),
])
def test_bad_route_report_is_no_figure(log, drc):
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_route_violations(log, drc)


# Whole script with stand-in tools

FAKE_MAKE = """#!/bin/bash
for word in "$@"; do case $word in WORK_HOME=*) work=${word#WORK_HOME=};; esac; done
base=ihp-sg13g2/sequencer/base
mkdir -p $work/logs/$base $work/reports/$base $work/results/$base
"""

FAKE_OPENROAD = """#!/bin/bash
echo "sequencer_slack setup 5.0000"
echo "sequencer_slack hold 0.2000"
"""


def run_script(tmp_path, make_body, openroad_body=FAKE_OPENROAD):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, body in (("make", make_body), ("openroad", openroad_body)):
        (tools / name).write_text(body)
        (tools / name).chmod(0o755)
    verilog = tmp_path / "sequencer.sv"
    verilog.write_text("module sequencer; endmodule\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FLOW_HOME=str(tmp_path))
    return subprocess.run([sys.executable, SCRIPT, "--verilog", verilog, "--work", tmp_path / "work"],
                          capture_output=True, text=True, env=environment)


def write_outputs(body):
    return body + """touch $work/results/$base/6_final.odb $work/results/$base/6_final.spef
printf '[INFO DRT-0199]   Number of violations = 0.\\n[INFO DRT-0198] Complete detail routing.\\n' > $work/logs/$base/5_2_route.log
"""


def test_complete_run_prints_five_figures(tmp_path):
    done = run_script(tmp_path, write_outputs(FAKE_MAKE))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "setup_slack_slow_ns = 5.0000", "hold_slack_slow_ns = 0.2000",
        "setup_slack_fast_ns = 5.0000", "hold_slack_fast_ns = 0.2000",
        "route_violations = 0",
    ]


@pytest.mark.parametrize("make_body, openroad_body", [
    (write_outputs(FAKE_MAKE) + "exit 2\n", FAKE_OPENROAD),
    (FAKE_MAKE, FAKE_OPENROAD),
    (write_outputs(FAKE_MAKE), "#!/bin/bash\necho 'sequencer_slack setup 5.0000'\n"),
    (write_outputs(FAKE_MAKE), FAKE_OPENROAD + "echo '[ERROR STA-0001] cannot read file'\n"),
    (write_outputs(FAKE_MAKE), FAKE_OPENROAD + "exit 1\n"),
    (write_outputs(FAKE_MAKE).replace("Complete detail routing", "Start detail routing"), FAKE_OPENROAD),
])
def test_unfinished_run_fails_without_figures(tmp_path, make_body, openroad_body):
    done = run_script(tmp_path, make_body, openroad_body)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_rtl_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--verilog", tmp_path / "absent.sv", "--work", tmp_path / "work"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
