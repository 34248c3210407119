#!/usr/bin/env python3
"""Runs a plain testbench, or a command testbench that runs ngspice itself (a .py file), with the
Newton-limited copy of the kit's PSP103, outside the sign-off."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

from ngspice_run import SimulationError, run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITED = ROOT / "build" / "psp103_limited.osdi"
KIT_LINE = re.compile(r"^osdi\s+'?(\S*/psp103\.osdi)'?\s*$")


def limited_init(kit_init: str, limited: pathlib.Path) -> str:
    """The run's .spiceinit with the kit's PSP103 swapped for the limited copy. ngspice keeps
    the first model of a name that it loads, so the kit's line must go, not be followed."""
    lines = kit_init.splitlines()
    found = [index for index, line in enumerate(lines) if KIT_LINE.match(line.strip())]
    if len(found) != 1:
        raise SimulationError(f"expected one osdi line of the kit's psp103, found {len(found)}")
    lines[found[0]] = f"osdi '{limited}'"
    return "\n".join(lines) + "\n"


def limited_deck(text: str, header: str, netlist: str) -> str:
    """The plain deck with its title kept, the corner's header and cells included, and $ROOT set."""
    title, _, body = text.partition("\n")
    if not title.strip() or not body.strip():
        raise SimulationError("the testbench has no title line or no body")
    return (f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n"
            + body.replace("$ROOT", str(ROOT)))


def cpu_minutes() -> float:
    """User and system CPU time of the ngspice runs so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def run_command(script: pathlib.Path, init_dir: pathlib.Path) -> int:
    """A command testbench, with every ngspice run it starts reading the limited .spiceinit;
    its figures and its exit status pass through."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir))
    done = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=env)
    if done.returncode == 0:
        print(f"cpu_minutes = {cpu_minutes():.2f}")
    return done.returncode


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=pathlib.Path)
    arguments = parser.parse_args()
    name = arguments.deck.stem
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        kit_init = pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    except KeyError as missing:
        print(f"{name}: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        if not LIMITED.exists():
            raise SimulationError(f"{LIMITED} is missing (make build/psp103_limited.osdi)")
        init_dir = folder / "init"
        init_dir.mkdir(exist_ok=True)
        (init_dir / ".spiceinit").write_text(limited_init(kit_init.read_text(), LIMITED))
        if arguments.deck.suffix == ".py":
            return run_command(arguments.deck, init_dir)
        deck = limited_deck((ROOT / arguments.deck).read_text(), header, netlist)
        log = run_deck(folder, name, deck, init_dir)
    except (OSError, SimulationError) as error:
        print(f"{name}: {error} after {cpu_minutes():.1f} CPU minutes, see {folder}", file=sys.stderr)
        return 1

    # The deck's own figures, as it prints them
    figures = [line.strip() for line in log.splitlines()
               if re.match(r"^\s*\w+\s*=\s*\S+\s*$", line)]
    if not figures:
        print(f"{name}: the testbench printed no figure, see {folder}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
