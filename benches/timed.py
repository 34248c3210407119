#!/usr/bin/env python3
"""Flip resistance of the macro's own timed read against the DC flip of the same read path."""

import math
import os
import pathlib
import re
import subprocess
import sys

# a read that puts the link within 2 % of its flip
TOLERANCE = 1.02
# first bracket around the DC flip, 5 % either way
START = 1.05
# bracket step when the timed flip lies outside the bracket
WIDEN = 1.25
READ_LIMIT = 16
# a flip outside this is no read at all, ohm
LINK_RANGE = (100, 1e7)

RD_START_NS = 20
RD_WIDTH_NS = 200

READ_PATH = """
* read path of the macro, row 0 with column 0 preset blown to the swept link
* column_decode, data_latch, sl_driver, pd_driver and the VDDD monitor take no part in a
* read, so their outputs are held low (every SL stage pulling its line to VSS) through 1 kohm.
xmode pgm rd tm_en rstb a3 a4 prog read pcg lds ldw
+ slsel0 slsel1 slsel2 slsel3 rwsel0 rwsel1 rwsel2 rwsel3 vddd 0 mode_decode
xtimer read pcg strobe vddd 0 read_timer
xoutput d0 d1 d2 d3 d4 d5 d6 d7 strobe rstb tm_en
+ low low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vddd 0 output_latch
xwl rwsel0 rwsel1 rwsel2 rwsel3 hold rwl0 rwl1 rwl2 rwl3 v2v vddd 0 wordline_driver
xarray slhigh slhigh slhigh slhigh slhigh slhigh slhigh slhigh rwl0 rwl1 rwl2 rwl3
+ low low low low low low low low bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 0 fuse_array
+ row0=1 r_blown={link}
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7 pcg lds ldw hold pbias v2v vdd vddd 0
+ dout_buffer
xblbias pbias ib_blb v2v vdd 0 bl_bias
xreg vref v2v trim0 trim1 ib_reg vddd vdd 0 v2v_reg
xbias ib_reg ib_blb vdd 0 bias

* supplies and reference
vvdd vdd_src 0 {{vdd}}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvddd vddd_src 0 {{vddd}}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
vvref vref_src 0 1.0
rvref vref_src vref 1k

* host inputs, address 0
vlow low 0 0
vhigh high 0 {{vddd}}
ra0 low a0 1k
ra1 low a1 1k
ra2 low a2 1k
ra3 low a3 1k
ra4 low a4 1k
rdin low din 1k
rpgm low pgm 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rrstb high rstb 1k
vtm tm_src 0 0
rtm tm_src tm_en 1k
{rd_source}
rrd rd_src rd 1k
rhold low hold 1k
vslhigh slhigh_src 0 {{vdd}}
rslhigh slhigh_src slhigh 1k

* output loads
xload0 n0 dout0 vddd 0 sg13g2_inv_1
xload1 n1 dout1 vddd 0 sg13g2_inv_1
xload2 n2 dout2 vddd 0 sg13g2_inv_1
xload3 n3 dout3 vddd 0 sg13g2_inv_1
xload4 n4 dout4 vddd 0 sg13g2_inv_1
xload5 n5 dout5 vddd 0 sg13g2_inv_1
xload6 n6 dout6 vddd 0 sg13g2_inv_1
xload7 n7 dout7 vddd 0 sg13g2_inv_1
xloadp np pfb vddd 0 sg13g2_inv_1

.nodeset v(v2v)=2.0 v(pbias)={{vdd - 1.0}} v(xreg.gate)={{vdd - 0.7}}
"""

DC_DECK = """trimlink timed flip: DC flip of column 0, {mode}
.include "{header}"
.include "{netlist}"
""" + READ_PATH + """
.option klu

.control
* RD is held high, so the read path sits in its read state. Each point of the link sweep
* starts from its neighbour. The sweep runs downwards from a blown link, because at fast,
* -40 C every ngspice fallback failed on the first point of the weak load's sweep upwards.
save v(d0)
alter vtm dc = {tm}
dc r.xarray.xf_0_0.rb {top} {bottom} -{step}
meas dc flip when v(d0) = {half} fall = 1
echo dc_{mode} = $&flip
.endc
.end
"""

ROUND_DECK = """trimlink timed flip: timed reads of column 0
.include "{header}"
.include "{netlist}"
""" + READ_PATH + """
* The latches sit behind the figure, so the step control must see their femtofarad nodes:
* trtol=1 at the sign-off's reltol of 1e-4 passes no charge jump above about 3e-17 C.
.option method=gear klu trtol=1

.control
save v(dout0) v(strobe)
{reads}
.endc
.end
"""

READ = """alter @r.xarray.xf_0_0.rb[resistance] = {link}
alter vtm dc = {tm}
tran 0.5n {stop}n 0 2n
meas tran strobe_{index} max v(strobe)
meas tran closed_{index} when v(strobe) = {half} fall = 1
let decided_{index} = closed_{index} + 2n
meas tran level_{index} find v(dout0) at = $&decided_{index}
echo read_{index}_level = $&level_{index}
echo read_{index}_strobe = $&strobe_{index}
"""

MODES = ("normal", "verify")

# DC sweep ranges, ohm
SWEEPS = {
    "normal": (5000, 13000, 50),
    "verify": (18000, 60000, 200),
}


class Search:
    """Link value where a read turns from 0 to 1, by bisection in log(R) from a bracket around a guess.

    The bracket's ends are taken on trust until the bisection narrows down onto one of them,
    and only then read. An end that reads the wrong way becomes the other end, and the
    bracket steps past it, by a factor that grows by WIDEN at every further step, to a new end that
    is read at once.
    """

    def __init__(self, guess, tolerance=TOLERANCE, start=START, widen=WIDEN, limit=READ_LIMIT):
        if guess <= 0:
            raise ValueError(f"a guess of {guess} ohm cannot start a search")
        self.low = guess / start
        self.high = guess * start
        self.low_read = False
        self.high_read = False
        self.tolerance = tolerance
        self.widen = widen
        self.step = widen
        self.limit = limit
        self.reads = 0
        self.stepped = False

    def links(self):
        """The link to read next, or none once both ends are read and within the tolerance."""
        # an end that the bracket has stepped out to is read before any bisection
        if self.stepped and not self.low_read:
            return [self.low]
        if self.stepped and not self.high_read:
            return [self.high]
        if self.high / self.low > self.tolerance:
            return [math.sqrt(self.low * self.high)]
        if not self.low_read:
            return [self.low]
        if not self.high_read:
            return [self.high]
        return []

    def record(self, link, reads_one):
        self.reads += 1
        if self.reads > self.limit or not LINK_RANGE[0] < link < LINK_RANGE[1]:
            raise ValueError(f"no flip found in {self.reads} reads up to {link:g} ohm")
        if self.low < link < self.high:
            if reads_one:
                self.high, self.high_read = link, True
            else:
                self.low, self.low_read = link, True
        elif link == self.low and not self.low_read:
            if reads_one:
                self.high, self.high_read = self.low, True
                self.low = self.low / self.step
                self.step = self.step * self.widen
                self.stepped = True
            else:
                self.low_read = True
        elif link == self.high and not self.high_read:
            if reads_one:
                self.high_read = True
            else:
                self.low, self.low_read = self.high, True
                self.high = self.high * self.step
                self.step = self.step * self.widen
                self.stepped = True
        else:
            raise ValueError(f"{link:g} ohm was not asked for")

    @property
    def flip(self):
        if self.links():
            raise ValueError("the search has not ended")
        return math.sqrt(self.low * self.high)


def error_pct(timed, dc):
    """Timed flip against the DC flip, in percent; below the DC flip is negative."""
    if dc <= 0 or timed <= 0:
        raise ValueError("flip resistances must be positive")
    return 100 * (timed / dc - 1)


def parse_echoes(log, names):
    """Every 'name = number' echo of the names; a missing, repeated or unreadable one is an error."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in values:
            raise ValueError(f"{name} printed twice")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise ValueError(f"garbled value for {name}: {text!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return values


def check_log(log):
    """A failed operating point turns silently into a transient one, and a failed meas keeps its old value."""
    if "Transient op" in log:
        raise ValueError("an operating point did not converge")
    for line in log.splitlines():
        text = line.strip()
        if (re.match(r"^(Error|Fatal)\b", text, re.I) or re.search(r"\bmeas\b.*\bfailed\b", text)
                or "Timestep too small" in text or "simulation(s) aborted" in text):
            raise ValueError(f"ngspice: {text}")


def decisions(log, count, vddd):
    """Reads 1 where DOUT0 sits above half of VDDD just after the strobe has closed."""
    names = [f"read_{index}_{what}" for index in range(count) for what in ("level", "strobe")]
    values = parse_echoes(log, names)
    results = []
    for index in range(count):
        if values[f"read_{index}_strobe"] < 0.5 * vddd:
            raise ValueError(f"read {index}: the strobe never rose")
        results.append(values[f"read_{index}_level"] > 0.5 * vddd)
    return results


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {name}.sp")
    check_log(log)
    return log


def rd_pwl(vddd):
    rise, fall = RD_START_NS, RD_START_NS + RD_WIDTH_NS
    return f"vrd rd_src 0 pwl(0 0 {rise}n 0 {rise + 1}n {vddd} {fall}n {vddd} {fall + 1}n 0)"


def dc_flips(folder, header, netlist, vddd):
    flips = {}
    for mode, (bottom, top, step) in SWEEPS.items():
        text = DC_DECK.format(header=header, netlist=netlist, link=top, half=0.5 * vddd, mode=mode,
                              tm=vddd if mode == "verify" else 0, top=top, bottom=bottom, step=step,
                              rd_source=f"vrd rd_src 0 {vddd}")
        log = run_deck(folder, f"dc_{mode}", text)
        flips[mode] = parse_echoes(log, (f"dc_{mode}",))[f"dc_{mode}"]
    return flips


def timed_flips(folder, header, netlist, vddd, dc):
    searches = {mode: Search(dc[mode]) for mode in MODES}
    round_number = 0
    while True:
        asked = [(mode, link) for mode in MODES for link in searches[mode].links()]
        if not asked:
            break
        reads = "\n".join(
            READ.format(link=f"{link:.6g}", tm=vddd if mode == "verify" else 0, half=0.5 * vddd,
                        stop=RD_START_NS + RD_WIDTH_NS + 20, index=index)
            for index, (mode, link) in enumerate(asked))
        text = ROUND_DECK.format(header=header, netlist=netlist, link=f"{asked[0][1]:.6g}",
                                 rd_source=rd_pwl(vddd), reads=reads)
        log = run_deck(folder, f"round{round_number}", text)
        for (mode, link), reads_one in zip(asked, decisions(log, len(asked), vddd)):
            searches[mode].record(link, reads_one)
        round_number += 1
    return {mode: searches[mode].flip for mode in MODES}, sum(s.reads for s in searches.values())


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        print(f"timed: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print("timed: SIGNOFF_VDDD is not a number", file=sys.stderr)
        return 2

    try:
        for old in list(folder.glob("round*.log")) + list(folder.glob("dc_*.log")):
            old.unlink()
        dc = dc_flips(folder, header, netlist, vddd)
        timed, reads = timed_flips(folder, header, netlist, vddd, dc)
        errors = {mode: error_pct(timed[mode], dc[mode]) for mode in MODES}
    except ValueError as problem:
        print(f"timed: {problem}, see the logs in {folder}", file=sys.stderr)
        return 1

    for mode in MODES:
        print(f"r_dc_{mode}_kohm = {dc[mode] / 1e3:.5g}")
        print(f"r_timed_{mode}_kohm = {timed[mode] / 1e3:.5g}")
    print(f"timed_reads = {reads}")
    for mode in MODES:
        print(f"flip_error_pct = {errors[mode]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
