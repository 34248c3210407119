"""ngspice runs of the command testbenches, and the checks that every one of their logs needs."""

import os
import pathlib
import re
import subprocess


class SimulationError(Exception):
    pass


# Lines that void a run. A failed operating point turns silently into a transient one, a failed
# meas keeps its old value, and a stopped transient still leaves its vectors behind.
FAILURES = (
    re.compile(r"^\s*(Error|Fatal)\b", re.I),
    re.compile(r"\bmeas\b.*\bfailed\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"\bis nan\b", re.I),
)


def check_log(log: str) -> None:
    if "Transient op" in log:
        raise SimulationError("an operating point did not converge")
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            raise SimulationError(f"ngspice: {line.strip()}")


def run_deck(folder: pathlib.Path, name: str, text: str, init_dir: pathlib.Path = None) -> str:
    """Writes NAME.sp in folder, runs it on one thread and returns its checked log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if init_dir is not None:
        env["SPICE_USERINIT_DIR"] = str(init_dir)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {name}.sp")
    check_log(log)
    return log
