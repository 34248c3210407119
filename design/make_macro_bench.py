#!/usr/bin/env python3
"""Writes the whole-macro testbenches: macro (program, verify, read back), readback (read a
preset pattern), pvr (program-verify-read of weak and good blows), access (read timing) and
stress (device voltages while reading at vdd and programming at vprog)."""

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
PVR_START = 0.2e-6
PVR_SETUP = 10e-9
PVR_SAMPLE_AFTER = 190e-9
PVR_READ_WIDTH = 200e-9
PVR_READ_GAP = 50e-9
PVR_END_AFTER = 5e-9
SUPPLY_STEP = 1.0e-6

# Weak column of each row read in the three program-verify-read transients, None for the byte
# of good blows. Nine reads need three operating points, since only four rows can be set up.
PVR_GROUPS = [[0, 1, 2, 3], [4, 5, 6, None], [7]]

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


def program_and_read(waves):
    """Returns the sample list [(time, kind, row, expected)] and the end time."""
    samples = []
    t = START
    for row, byte in enumerate(PATTERN):
        for column in range(8):
            bit = (byte >> column) & 1
            waves.address(t, row, column)
            waves.set("din", t, bit)
            waves.set("pgm", t + SETUP, 1)
            t += SETUP + (BLOW_PULSE if bit else LATCH_PULSE)
            waves.set("pgm", t, 0)
            t += PULSE_GAP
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
.nodeset v(xdut.v2v)={{min(2.0, vdd - 0.01)}} v(xdut.pbias)=1.0 v(xdut.xreg.gate)={{vdd - 0.8}} v(xdut.hold)=0
{options}
"""

# Gear with a tight truncation-error tolerance (ngspice's default trtol is 7). Looser settings
# stopped with 'timestep too small' where a read timer's RC node (tdelay, or twidth at the
# strobe's end) crosses its inverter's threshold and the strobe switches the output latches:
# gear at 7 in a readback at 2.0 V, gear at 2 in a program-verify-read at 3.3 V, with a 20 ns
# or a 5 ns maximum step alike. A read costs about a quarter more time points at 1 than at 2.
# KLU factors the 9,859-equation matrix about 15 times faster than ngspice's own solver.
OPTIONS = ".option method=gear trtol=1 klu"

# The macro testbench stops with 'timestep too small' under every setting tried, trtol=1 and
# a 1 ns maximum step included, where a slow RC node (the read timer, or the regulator's hold
# node that ends the boost) crosses a gate's threshold. KLU and reltol 1e-3 take it as far as
# the other settings at a fifth of their cost, so its runs end within minutes.
MACRO_OPTIONS = ".option method=gear reltol=1e-3 klu"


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


def deck(title, notes, params, options, supply, waves, tran, control):
    """A whole-macro testbench around the DUT, the host inputs and a control block."""
    return "\n".join([
        title,
        "* Generated by design/make_macro_bench.py; edit the generator, not this file.",
        *notes,
        "",
        DUT.format(params=params, loads=loads(), options=options),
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
                ["run", measurements(samples)])


def readback_deck():
    waves = Waves()
    samples, end = read_only(waves)
    params = " ".join(f"row{row}={byte}" for row, byte in enumerate(READ_PATTERN))
    return deck("trimlink readback testbench: read a preset pattern at vdd", [], params, OPTIONS,
                "vvdd vdd_src 0 {vdd}\nrvdd vdd_src vdd 1", waves, tran(end) + "\n" + save("vddd", *DOUT),
                ["run", measurements(samples)])


def pvr_deck():
    """Nine program-verify-reads in three transients, with the data latches loaded with ones.

    Every row is preset to 0xFF at 50 kohm. In each transient, some rows get one link altered
    to 10 kohm, and a row left alone gives the byte of good blows.
    """
    waves = Waves()
    t = PVR_START
    waves.set("tm_en", t, 1)
    samples = []
    for row in range(4):
        waves.address(t, row, 0)
        waves.set("rd", t + PVR_SETUP, 1)
        samples.append(t + PVR_SETUP + PVR_SAMPLE_AFTER)
        t += PVR_SETUP + PVR_READ_WIDTH
        waves.set("rd", t, 0)
        t += PVR_READ_GAP

    # Each transient starts from its own operating point. Pausing one transient to alter the
    # links and resuming it failed to converge on the first step after the change.
    control = []
    for group in PVR_GROUPS:
        control.append("")
        for row in range(4):
            weak = group[row] if row < len(group) else None
            control += [f"alter @r.xdut.xarray.xf_{row}_{column}.rb[resistance] = {'10k' if column == weak else '50k'}"
                        for column in range(8)]
        control.append(tran(samples[len(group) - 1] + PVR_END_AFTER, card=False))
        for row, weak in enumerate(group):
            name = f"{row}_{'good' if weak is None else weak}"
            figure = "pfb_50k_level" if weak is None else "pfb_10k_level"
            at = f"at={samples[row] * 1e9:.3f}n"
            control += [
                f"meas tran pfb{name} find v(pfb) {at}",
                f"meas tran vddd{name} find v(vddd) {at}",
                f"let {figure} = pfb{name} / vddd{name}",
                f"print {figure}",
            ]

    # Every PGM pulse writes its column's data latch, so the latches start loaded instead of
    # being written by eight pulses that take no part in the figure.
    latches = ["* data latches loaded with ones"]
    for columns in (range(4), range(4, 8)):
        latches.append(".ic " + " ".join(f"v(xdut.xcontrol.xdata{c}.qint)={{vddd}} v(xdut.xcontrol.xdata{c}.qint_b)=0"
                                         for c in columns))
    params = "r_blown=50k " + " ".join(f"row{row}=255" for row in range(4))
    return deck("trimlink program-verify-read testbench: links blown only to 10 kohm, then a byte at 50 kohm",
                latches, params, OPTIONS, "vvdd vdd_src 0 {vdd}\nrvdd vdd_src vdd 1", waves,
                save("vddd", "pfb"), control[1:])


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
    decks = {"macro": macro_deck(), "readback": readback_deck(), "pvr": pvr_deck(),
             "access": access_deck(), "stress": stress_deck()}
    for name, text in decks.items():
        (ROOT / "benches" / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
