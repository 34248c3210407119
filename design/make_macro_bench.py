#!/usr/bin/env python3
"""Writes the whole-macro testbenches: macro (program, verify, read back), readback (read a
preset pattern), access (read timing) and stress (device voltages while reading at vdd and
programming at vprog)."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Pattern: every column is blown exactly once, and each byte has no more ones than the one
# before it, so a data latch left at 1 from the byte before would fail its verify.
PATTERN = [0x0F, 0x30, 0x40, 0x80]

# The readback testbench reads a denser preset pattern, with ones and zeros next to each other.
READ_PATTERN = [0xE7, 0x21, 0x5A, 0x90]

EDGE = 1e-9
SETUP = 20e-9
BLOW_PULSE = 0.8e-6
LATCH_PULSE = 100e-9
PULSE_GAP = 50e-9
READ_WIDTH = 300e-9
SAMPLE_AFTER = 280e-9
READ_GAP = 200e-9
START = 1.0e-6
SUPPLY_STEP = 1.0e-6

# Time steps. TSTEP only sets the print grid; TMAX is the longest step the integrator may take
# while nothing switches, and the edges set the step wherever something does. A 5 ns TMAX
# stopped at the same time point as 20 ns, so the stall is not a matter of the step cap.
TSTEP = 10e-9
TMAX = 20e-9

INPUTS = ["a0", "a1", "a2", "a3", "a4", "din", "pgm", "rd", "tm_en"]


class Waves:
    """Piecewise-linear logic waveforms with 1 ns edges, in units of {vddd}."""

    def __init__(self):
        self.points = {name: [(0.0, 0)] for name in INPUTS}

    def set(self, name, time, level):
        last_time, last_level = self.points[name][-1]
        if level == last_level:
            return
        if time <= last_time:
            raise ValueError(f"{name} steps back in time at {time}")
        self.points[name] += [(time, last_level), (time + EDGE, level)]

    def address(self, time, row, column):
        value = row * 8 + column
        for bit in range(5):
            self.set(f"a{bit}", time, (value >> bit) & 1)

    def source(self, name):
        pairs = " ".join(f"{t * 1e9:.3f}n {{{level}*vddd}}" for t, level in self.points[name])
        return f"v{name} {name}_src 0 pwl({pairs})\nr{name} {name}_src {name} 1k"


def latch_writes(latches, byte):
    """Columns that a byte pulses: all eight for the first byte, whose latches start unknown,
    and after that each column that blows or whose data latch must change. A latch that is
    already right keeps its value, so the verify also shows that the latches hold between
    bytes, and every pulse with DIN = 0 clears a latch that the byte before had set."""
    if latches is None:
        return list(range(8))
    return [column for column in range(8) if (byte >> column) & 1 or ((latches ^ byte) >> column) & 1]


def program_and_read(waves):
    """Returns the sample list [(time, kind, row, expected)] and the end time."""
    samples = []
    t = START
    latches = None
    for row, byte in enumerate(PATTERN):
        for column in latch_writes(latches, byte):
            bit = (byte >> column) & 1
            waves.address(t, row, column)
            waves.set("din", t, bit)
            waves.set("pgm", t + SETUP, 1)
            t += SETUP + (BLOW_PULSE if bit else LATCH_PULSE)
            waves.set("pgm", t, 0)
            t += PULSE_GAP
        latches = byte
        waves.set("din", t, 0)
        waves.set("tm_en", t, 1)
        waves.set("rd", t + SETUP, 1)
        samples.append((t + SETUP + SAMPLE_AFTER, "verify", row, 1))
        t += SETUP + READ_WIDTH
        waves.set("rd", t, 0)
        waves.set("tm_en", t + SETUP, 0)
        t += SETUP + READ_GAP
    read_start = t + SUPPLY_STEP
    t = read_start
    for row, byte in enumerate(PATTERN):
        waves.address(t, row, 0)
        waves.set("rd", t + SETUP, 1)
        samples.append((t + SETUP + SAMPLE_AFTER, "read", row, byte))
        t += SETUP + READ_WIDTH
        waves.set("rd", t, 0)
        t += READ_GAP
    return samples, read_start, t


def read_only(waves):
    samples = []
    t = START
    for row, byte in enumerate(READ_PATTERN):
        waves.address(t, row, 0)
        waves.set("rd", t + SETUP, 1)
        samples.append((t + SETUP + SAMPLE_AFTER, "read", row, byte))
        t += SETUP + READ_WIDTH
        waves.set("rd", t, 0)
        t += READ_GAP
    return samples, t


def measurements(samples):
    # Every check starts as an error and a good bit takes one off. A check whose measurement
    # failed leaves its let undone, so it stays counted.
    checks = sum(1 if kind == "verify" else 8 for _, kind, _, _ in samples)
    lines = [f"let bit_errors = {checks}"]
    for index, (time, kind, row, expected) in enumerate(samples):
        at = f"at={time * 1e9:.3f}n"
        lines.append(f"meas tran vddd{index} find v(vddd) {at}")
        if kind == "verify":
            lines.append(f"meas tran pfb{index} find v(pfb) {at}")
            lines.append(f"let bit_errors = bit_errors - (pfb{index} gt vddd{index} / 2)")
            continue
        for column in range(8):
            name = f"dout{index}_{column}"
            lines.append(f"meas tran {name} find v(dout{column}) {at}")
            if (expected >> column) & 1:
                lines.append(f"let bit_errors = bit_errors - ({name} gt vddd{index} / 2)")
            else:
                lines.append(f"let bit_errors = bit_errors - ({name} lt vddd{index} / 2)")
    lines.append("print bit_errors")
    for index, (time, kind, row, expected) in enumerate(samples):
        if kind == "read":
            bits = " + ".join(f"{2 ** c} * (dout{index}_{c} gt vddd{index} / 2)" for c in range(8))
            lines.append(f"let read_row{row} = {bits}")
            lines.append(f"print read_row{row}")
    return "\n".join(lines)


DUT = """\
.include $ROOT/cells/trimlink.spice
xdut vdd vddd 0 vref trim0 trim1 a0 a1 a2 a3 a4 din pgm rd tm_en rstb
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb trimlink {params}

* supplies and reference
* Each supply comes through 1 ohm with 100 pF of the chip's supply grid. Without the grid
* capacitance the supply node is stiff, and ngspice stops at the read strobe.
vvddd vddd_src 0 {{vddd}}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
cvdd vdd 0 100p
vvref vref_src 0 1.0
rvref vref_src vref 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vrstb rstb_src 0 {{vddd}}
rrstb rstb_src rstb 1k

* output loads, one standard-cell input and wire each
{loads}

* The operating point of the whole macro needs a hint for the regulator and the load bias.
* The pass gate sits about 0.8 V below VDD, and at VDD = 2.0 V the regulator is in dropout.
* {start} is the level of VDD at the operating point.
.nodeset v(xdut.v2v)={{min(2.0, {start} - 0.01)}} v(xdut.pbias)={{{start} - 1.0}} v(xdut.xreg.gate)={{{start} - 0.8}} v(xdut.hold)=0
{options}
"""

# The blocks of a read only. column_decode, sl_driver, pd_driver and vddd_monitor take no
# part in one, so the testbench holds their outputs at the levels they keep while VDDD is up
# and PGM is low: no data-latch write, every SL stage pulling its line to VSS, every PD and
# hold low. {data} is the data_latch instance where the compare takes part, or its outputs
# held low where it does not.
READ_DUT = """\
xmode pgm rd tm_en rstb a3 a4 prog read pcg lds ldw
+ slsel0 slsel1 slsel2 slsel3 rwsel0 rwsel1 rwsel2 rwsel3 vddd 0 mode_decode
xtimer read pcg strobe vddd 0 read_timer
{data}
xoutput d0 d1 d2 d3 d4 d5 d6 d7 strobe rstb tm_en
+ data0 data1 data2 data3 data4 data5 data6 data7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vddd 0 output_latch
xwl rwsel0 rwsel1 rwsel2 rwsel3 hold rwl0 rwl1 rwl2 rwl3 v2v vddd 0 wordline_driver
xarray slhigh slhigh slhigh slhigh slhigh slhigh slhigh slhigh rwl0 rwl1 rwl2 rwl3
+ low low low low low low low low bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 0 fuse_array {params}
xdout bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 d0 d1 d2 d3 d4 d5 d6 d7 pcg lds ldw hold pbias v2v vdd vddd 0 dout_buffer
xblbias pbias ib_blb v2v vdd 0 bl_bias
xreg vref v2v trim0 trim1 ib_reg vddd vdd 0 v2v_reg
xbias ib_reg ib_blb vdd 0 bias

* supplies and reference
* Each supply comes through 1 ohm with 100 pF of the chip's supply grid.
vvddd vddd_src 0 {{vddd}}
rvddd vddd_src vddd 1
cvddd vddd 0 100p
cvdd vdd 0 100p
vvref vref_src 0 1.0
rvref vref_src vref 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vrstb rstb_src 0 {{vddd}}
rrstb rstb_src rstb 1k

* levels of the blocks left out
vlow low_src 0 0
rlow low_src low 1k
rhold low_src hold 1k
vslhigh slhigh_src 0 {{vdd}}
rslhigh slhigh_src slhigh 1k

* output loads, one standard-cell input and wire each
{loads}

* The pass gate sits about 0.8 V below VDD, and at VDD = 2.0 V the regulator is in dropout.
* With RD low the strong switch gates are off; without that hint the operating point of one
* mismatch sample of the program-verify-read testbench at typical failed every fallback.
.nodeset v(v2v)={{min(2.0, vdd - 0.01)}} v(pbias)={{vdd - 1.0}} v(xreg.gate)={{vdd - 0.8}}
+ v(xdout.gs)=0 v(xdout.gsb)={{vdd}} v(xdout.gsr)={{vdd}}
{options}
"""

DATA_LATCH = """xdata din low low low low low low low low rstb
+ data0 data1 data2 data3 data4 data5 data6 data7 vddd 0 data_latch"""
NO_DATA_LATCH = "* data latches left out, their outputs held low\n" + "\n".join(
    f"rdata{c} low data{c} 1k" for c in range(8))


# Gear with a tight truncation-error tolerance (ngspice's default trtol is 7). Looser settings
# stopped with 'timestep too small' where a read timer's RC node (tdelay, or twidth at the
# strobe's end) crosses its inverter's threshold and the strobe switches the output latches:
# gear at 7 in a readback at 2.0 V, gear at 2 in a program-verify-read at 3.3 V, with a 20 ns
# or a 5 ns maximum step alike. A read costs about a quarter more time points at 1 than at 2.
# KLU factors the 9,859-equation matrix about 15 times faster than ngspice's own solver.
OPTIONS = ".option method=gear trtol=1 klu"

# The macro testbench runs at reltol 1e-3, a fifth of the cost of trtol=1 at reltol 1e-4. There
# ngspice's truncation-error test passes a one-step jump of any charge below about 30 x trtol x
# reltol x chgtol, 2e-15 C with the default chgtol, which is more than a standard-cell latch
# node holds, so output and data latches flipped between strobes. chgtol=1e-16 brings that
# floor to 2e-17 C, near the 3e-17 C of the other whole-macro decks.
MACRO_OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 klu"


def loads():
    lines = []
    for name in [f"dout{c}" for c in range(8)] + ["pfb"]:
        lines.append(f"xload_{name} {name}_load {name} vddd 0 sg13g2_inv_1")
        lines.append(f"cwire_{name} {name} 0 10f")
    return "\n".join(lines)


def tran(end, card=True):
    return f"{'.' if card else ''}tran {TSTEP * 1e9:.0f}n {end * 1e9:.0f}n 0 {TMAX * 1e9:.0f}n"


def save(*nodes):
    """A save list of the nodes that the measurements read; nothing else is kept."""
    return ".save " + " ".join(f"v({node})" for node in nodes)


DOUT = [f"dout{c}" for c in range(8)]


def deck(title, notes, params, options, supply, waves, tran, control, dut=None, start="vdd"):
    """A testbench around the whole macro (or dut), the host inputs and a control block; start
    is the parameter that VDD holds at the operating point."""
    return "\n".join([
        title,
        "* Generated by design/make_macro_bench.py; edit the generator, not this file.",
        *notes,
        "",
        (dut or DUT).format(params=params, loads=loads(), options=options, start=start),
        supply,
        "",
        "* host inputs",
        *[waves.source(name) for name in INPUTS],
        "",
        tran,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])



def macro_deck():
    waves = Waves()
    samples, read_start, end = program_and_read(waves)
    supply = (f"vvdd vdd_src 0 pwl(0 {{vprog}} {read_start * 1e9 - 1000:.3f}n {{vprog}} "
              f"{read_start * 1e9 - 200:.3f}n {{vdd}})\nrvdd vdd_src vdd 1")
    return deck("trimlink whole-macro testbench: program a pattern at vprog, verify each byte, read back at vdd",
                ["* The links blow to 100 kohm, a good blow that passes program-verify-read."],
                "r_blown=100k", MACRO_OPTIONS, supply, waves, tran(end) + "\n" + save("vddd", "pfb", *DOUT),
                ["run", measurements(samples)], start="vprog")


def readback_deck():
    waves = Waves()
    samples, end = read_only(waves)
    params = " ".join(f"row{row}={byte}" for row, byte in enumerate(READ_PATTERN))
    dut = READ_DUT.replace("{data}", NO_DATA_LATCH)
    return deck("trimlink readback testbench: read a preset pattern at vdd, read blocks only", [], params,
                OPTIONS, "vvdd vdd_src 0 {vdd}\nrvdd vdd_src vdd 1", waves, tran(end) + "\n" + save("vddd", *DOUT),
                ["run", measurements(samples)], dut)


# figures that the access testbench prints where a measurement failed
FAILED_STROBE_V = 1e3
FAILED_ACCESS_NS = 1e6


def access_deck():
    """Reads row 1 (0xAA) and then row 0 (0x55), so every DOUT bit moves on the second read."""
    waves = Waves()
    t = START
    starts = []
    ends = []
    for row in (1, 0):
        waves.address(t, row, 0)
        waves.set("rd", t + SETUP, 1)
        starts.append(t + SETUP)
        t += SETUP + READ_WIDTH
        waves.set("rd", t, 0)
        ends.append(t)
        t += READ_GAP
    second = starts[1]
    settled = second + READ_WIDTH - 2e-9
    lines = [f"meas tran vddd_level find v(vddd) at={second * 1e9:.3f}n"]
    lines += [
        "meas tran v2v_strobe_v find v(xdut.v2v) when v(xdut.xcontrol.strobe)=0.5*vddd_level fall=2",
        f"meas tran v2v_settled_v find v(xdut.v2v) at={settled * 1e9:.3f}n",
        "let v2v_strobe_error_pct = 100 * (v2v_strobe_v - v2v_settled_v) / v2v_settled_v",
        "print v2v_strobe_v v2v_settled_v v2v_strobe_error_pct",
    ]
    lines.append(f"meas tran t_rd when v(rd)=0.5*vddd_level rise=2")

    # Each figure is set to a failing value first, because a let on a failed measurement
    # does nothing and the print would repeat the figure before it.

    # strobe left low while pcg resets the timer
    for read, end in enumerate(ends):
        lines.append(f"meas tran strobe_tail{read} max v(xdut.xcontrol.strobe)"
                     f" from={end * 1e9 + 0.5:.3f}n to={end * 1e9 + 20:.3f}n")
        lines.append(f"let strobe_after_read_v = {FAILED_STROBE_V}")
        lines.append(f"let strobe_after_read_v = strobe_tail{read}")
        lines.append("print strobe_after_read_v")

    # A bit that ends on the wrong level counts as a read that never completed.
    for column in range(8):
        edge, wrong = ("rise", "lt") if column % 2 == 0 else ("fall", "gt")
        lines.append(f"meas tran t_dout{column} when v(dout{column})=0.5*vddd_level "
                     f"{edge}=last td={second * 1e9:.3f}n")
        lines.append(f"meas tran end_dout{column} find v(dout{column}) at={(t - 1e-9) * 1e9:.3f}n")
        lines.append(f"let t_access_ns = {FAILED_ACCESS_NS}")
        lines.append(f"let t_access_ns = (t_dout{column} - t_rd) * 1e9"
                     f" + 1e6 * (end_dout{column} {wrong} 0.5 * vddd_level)")
        lines.append("print t_access_ns")
    return deck("trimlink access-time testbench: RD rising to DOUT valid, reading 0 and 1", [],
                "row0=85 row1=170", OPTIONS, "vvdd vdd_src 0 {vdd}\nrvdd vdd_src vdd 1", waves,
                tran(t) + "\n" + save("vddd", "rd", "xdut.v2v", "xdut.xcontrol.strobe", *DOUT), ["run", *lines])


def stress_deck():
    """A normal read and a verify of row 0 at vdd, then one blow and one latch pulse at vprog."""
    waves = Waves()
    t = START
    for verify in (0, 1):
        waves.address(t, 0, 0)
        waves.set("tm_en", t, verify)
        waves.set("rd", t + SETUP, 1)
        t += SETUP + READ_WIDTH
        waves.set("rd", t, 0)
        t += READ_GAP
    waves.set("tm_en", t, 0)
    program_start = t + SUPPLY_STEP
    t = program_start
    for column, bit in ((3, 1), (4, 0)):
        waves.address(t, 1, column)
        waves.set("din", t, bit)
        waves.set("pgm", t + SETUP, 1)
        t += SETUP + (BLOW_PULSE if bit else LATCH_PULSE)
        waves.set("pgm", t, 0)
        t += PULSE_GAP
    end = t + 200e-9
    supply = (f"vvdd vdd_src 0 pwl(0 {{vdd}} {program_start * 1e9 - 800:.3f}n {{vdd}} "
              f"{program_start * 1e9 - 100:.3f}n {{vprog}})\nrvdd vdd_src vdd 1")
    return deck("trimlink stress testbench: reading at vdd, then programming at vprog",
                ["* benches/stress.py reads stress.raw and prints the largest device voltages."],
                "row0=170", OPTIONS, supply, waves, tran(end),
                ["run", "set filetype=binary", "write stress.raw"])


def main() -> int:
    decks = {"macro": macro_deck(), "readback": readback_deck(), "access": access_deck(), "stress": stress_deck()}
    for name, text in decks.items():
        (ROOT / "benches" / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
