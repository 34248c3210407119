"""Read-path error model of trimlink: flip resistances and intact-link read current."""

from bisect import bisect_left
from dataclasses import dataclass

COLUMNS = 8


@dataclass
class LoadCurve:
    """Current of one bit-line load against its bit-line voltage, from bl_bias and dout_buffer."""

    bit_line_v: list
    current_a: list

    def at(self, volts: float) -> float:
        return interpolate(self.bit_line_v, self.current_a, volts)


@dataclass
class ArrayCurve:
    """One cell of row 0 fed a fixed load current while its link is swept, from fuse_array.

    The other seven columns carry their intact-link current, so the SL stage sees a full row.
    """

    current_a: list
    link_ohm: list
    bit_line_v: list
    cell_node_v: list
    source_line_v: list

    def r_mn2(self, link: float) -> float:
        drops = [(bl - n) / self.current_a for bl, n in zip(self.bit_line_v, self.cell_node_v)]
        return interpolate(self.link_ohm, drops, link)

    def v_sl(self, link: float) -> float:
        return interpolate(self.link_ohm, self.source_line_v, link)


@dataclass
class Blocks:
    v2v: float
    i_ref: float
    v_trip: float
    i_strong: float
    i_weak: float
    strong_load: LoadCurve
    strong_cell: ArrayCurve
    weak_cell: ArrayCurve
    r_intact: float
    r_mn2_intact: float
    r_sl: float

    @property
    def k_strong(self) -> float:
        return self.i_strong / self.i_ref

    @property
    def k_weak(self) -> float:
        return self.i_weak / self.i_ref


def interpolate(xs: list, ys: list, x: float) -> float:
    """Linear interpolation on a rising grid; outside it is an error, never a guess."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("interpolation needs two or more points of equal count")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("interpolation grid does not rise")
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:g} lies outside the grid {xs[0]:g} to {xs[-1]:g}")
    i = min(max(bisect_left(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def flip_resistance(v_trip: float, i_load: float, cell: ArrayCurve) -> float:
    """Link resistance at which a column flips with load current i_load.

    From trimlink architecture, Budgets (Read path): the column flips when I (R_link + R_MN2)
    reaches V_T. We add the SL stage, which returns the current of the whole row, so

        R_read = V_T / I - R_MN2(R_read) - V_SL / I

    R_MN2 rises steeply as MN2 nears saturation, so we solve by bisection on the grid.
    """
    if v_trip <= 0 or i_load <= 0:
        raise ValueError("trip voltage and load current must be positive")

    def excess(link: float) -> float:
        return i_load * (link + cell.r_mn2(link)) + cell.v_sl(link) - v_trip

    low, high = cell.link_ohm[0], cell.link_ohm[-1]
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError("the flip lies outside the swept link range")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def r_read(blocks: Blocks) -> float:
    """Normal read, with I_strong = k_s I_ref."""
    return flip_resistance(blocks.v_trip, blocks.k_strong * blocks.i_ref, blocks.strong_cell)


def r_verify(blocks: Blocks) -> float:
    """Program-verify-read, with I_weak = k_w I_ref."""
    return flip_resistance(blocks.v_trip, blocks.k_weak * blocks.i_ref, blocks.weak_cell)


def intact_read_current(blocks: Blocks) -> float:
    """Current of an intact link, where the strong load's curve meets the path's load line.

    The path is R_intact + R_MN2 to the source line, which sits at R_SL times the current of
    all eight columns. Near V2V the load leaves saturation, which is its compliance.
    """
    path = blocks.r_intact + blocks.r_mn2_intact + COLUMNS * blocks.r_sl

    def excess(volts: float) -> float:
        return blocks.strong_load.at(volts) * path - volts

    low, high = blocks.strong_load.bit_line_v[0], blocks.strong_load.bit_line_v[-1]
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("the intact-link operating point lies outside the load curve")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return blocks.strong_load.at(0.5 * (low + high))


def error_pct(model: float, transistors: float) -> float:
    if transistors <= 0:
        raise ValueError("the transistor figure must be positive")
    return abs(model - transistors) / transistors * 100
