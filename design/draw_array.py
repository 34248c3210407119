#!/usr/bin/env python3
"""Draws fuse_array into build/gds/fuse_array.gds from the kit devices in build/gds/array_pcells.gds."""

import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "gds" / "array_pcells.gds"
TARGET = ROOT / "build" / "gds" / "fuse_array.gds"

ROWS = 4
COLUMNS = 8

# GDS layers of the kit
ACTIV = 1
GATPOLY = 5
CONT = 6
METAL1 = 8
METAL2 = 10
METAL3 = 30
METAL4 = 50
METAL5 = 67
TOPMETAL1 = 126
VIA1 = 19
VIA2 = 29
VIA3 = 49
VIA4 = 66
TOPVIA1 = 125
NWELL = 31
PSD = 14
THICKGATEOX = 44
PIN = 2
TEXT = 25

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# Program current of 20 mA, held to the maximum current densities of the
# SG13G2 Process Specification, section 2.15: Metal1 1 mA/um, Metal2 to Metal5
# 2 mA/um, TopMetal1 15 mA/um, 0.3 mA a contact, 0.4 mA a via, 1.4 mA a TopVia1.
# Each finger of MN1 (2 mA) and of the SL pull-up (1 mA) has its own contact
# column, and every region that two fingers share is 2.26 um of Metal1 and
# Metal2. The link itself, with its one contact at each head, is the part that
# must open, so it is the one part not held to these figures.
PROGRAM_MA = 20.0
VIA_MA = 0.4
TOPVIA_MA = 1.4

# Finger rows: fingers mirrored in turn, so that neighbours share a region
ACTIVE_WIDTH = 1.28
FINGER_GAP = 1.8
FINGER_PITCH = ACTIVE_WIDTH + FINGER_GAP
REGION_WIDTH = FINGER_GAP + 0.46

# Row plan, in um from the bottom of the program fingers
ROW_PITCH = 25.5
TAP_Y = (-2.0, -1.4)
GATE_BAR_Y = (-0.75, -0.15)
PROGRAM_W = 6.0
DRAIN_BUS_Y = (6.8, 12.3)
LINK_Y = 12.0
READ_Y = 8.0
WORD_LINE_Y = (14.0, 14.6)
SL_STACK_Y = (17.07, 22.0)
SL_RAIL_Y = (16.6, 22.4)
PULL_UP_W = 10.0
NTAP_Y = (11.2, 11.7)
HOLD_Y = 12.8

# Cell plan, in um from the first program finger
CELL_PITCH = 40.0
LINK_X = 30.0
READ_X = 32.0
BIT_LINE_X = 34.3
PD_LINE_X = 36.3
FIRST_CELL_X = 82.0

# SL stage plan
RETURN_X = 65.0
SLND_X = 79.1
VSS_SPINE_X = (-6.0, -5.0)
VDD_STRAP_X = (-14.0, -10.0)


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer, datatype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fills a box with square cuts of one size, centred, and returns how many."""
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    pitch = size + space
    left = (x0 + x1 - (columns * pitch - space)) / 2
    bottom = (y0 + y1 - (rows * pitch - space)) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(left + i * pitch, 3)
            y = round(bottom + j * pitch, 3)
            box(cell, layer, x, y, round(x + size, 3), round(y + size, 3))
    return columns * rows


def via_array(cell, via, x0, y0, x1, y1):
    # Arrays of more than 3 x 3 need 0.29 um between vias (V1.b1, Vn.b1)
    return cuts(cell, via, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.19, 0.29)


def stack(cell, x0, y0, x1, y1, bottom, top, need_ma=0.0):
    """Metal boxes and full via arrays from level bottom to top (0 is Metal1, 5 reaches the TopMetal1 rail above)."""
    for level in range(bottom, min(top, 4) + 1):
        box(cell, METALS[level], x0, y0, x1, y1)
    for level in range(bottom, min(top, 4)):
        count = via_array(cell, VIAS[level], x0, y0, x1, y1)
        if count * VIA_MA < need_ma:
            raise SystemExit(f"{count} vias carry less than {need_ma} mA")
    if top == 5:
        count = cuts(cell, TOPVIA1, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.42, 0.42)
        if count * TOPVIA_MA < need_ma:
            raise SystemExit(f"{count} TopVia1 carry less than {need_ma} mA")


def small_stack(cell, x, y, bottom, top):
    """One via per level, centred on (x, y), with 0.5 um pads."""
    for level in range(bottom, top + 1):
        box(cell, METALS[level], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for level in range(bottom, top):
        box(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def poly_contact(cell, x, y):
    box(cell, GATPOLY, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METAL1, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def label(cell, layer, x, y, text, port=True):
    if port:
        box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, PIN)
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=PIN if port else TEXT))


def load_devices():
    library = gdstk.read_gds(str(DEVICES))
    devices = {}
    for source in library.cells:
        cell = gdstk.Cell(source.name)
        # Keep drawn shapes only; the PCells' pins and device texts would name nets.
        for polygon in source.polygons:
            if polygon.datatype != PIN:
                cell.add(polygon.copy())
        devices[source.name] = cell
    return devices


def finger_row(cell, device, x0, y0, fingers, width, names):
    """Places fingers mirrored in turn and returns the regions, (x0, x1, net) from the left."""
    for k in range(fingers):
        x = x0 + k * FINGER_PITCH
        if k % 2:
            # mirrored about its own centre line
            cell.add(gdstk.Reference(device, (x + ACTIVE_WIDTH, y0), rotation=math.pi,
                                     x_reflection=True))
        else:
            cell.add(gdstk.Reference(device, (x, y0)))
    regions = []
    for i in range(fingers + 1):
        if i == 0:
            left = x0 + 0.23 - REGION_WIDTH
        else:
            left = x0 + (i - 1) * FINGER_PITCH + 1.05
        regions.append((round(left, 3), round(left + REGION_WIDTH, 3), names[i % 2]))
    for left, right, _ in regions:
        box(cell, METAL1, left, y0, right, y0 + width)
    # one thick-oxide box over the row, so that no gap is left between fingers
    right = x0 + (fingers - 1) * FINGER_PITCH + ACTIVE_WIDTH
    box(cell, THICKGATEOX, x0 - 0.62, y0 - 1.05, right + 0.62, y0 + width + 0.7)
    # gate bar under the row
    box(cell, GATPOLY, x0 + 0.2, y0 + GATE_BAR_Y[0], right - 0.2, y0 + GATE_BAR_Y[1])
    return regions


def draw_cell(top, devices, x0, y0, row, column):
    regions = finger_row(top, devices["program_finger"], x0, y0, 10, PROGRAM_W, ("vssa", "n"))
    current = PROGRAM_MA / 5

    for left, right, net in regions:
        if net == "vssa":
            # source regions straight up to the vssa rail
            stack(top, left, y0, right, y0 + PROGRAM_W, 0, 5, need_ma=current)
        else:
            # drain regions up into the drain bus
            box(top, METAL2, left, y0, right, y0 + DRAIN_BUS_Y[1])
            if via_array(top, VIA1, left, y0, right, y0 + PROGRAM_W) * VIA_MA < current:
                raise SystemExit("too few vias in a drain region")

    # drain bus, Metal2 and Metal3 of 5.5 um together carry 22 mA to the link
    link_x = x0 + LINK_X
    bus_left = regions[1][0]
    stack(top, bus_left, y0 + DRAIN_BUS_Y[0], link_x + 1.25, y0 + DRAIN_BUS_Y[1], 1, 2,
          need_ma=PROGRAM_MA)

    # link, bottom head onto the drain bus and top head up to SL
    top.add(gdstk.Reference(devices["link"], (link_x, y0 + LINK_Y)))
    box(top, METAL1, link_x - 4.0, y0 + 7.0, x0 + READ_X + 0.23, y0 + LINK_Y - 0.07)
    if via_array(top, VIA1, link_x - 4.0, y0 + 7.0, link_x + 1.25, y0 + LINK_Y - 0.07) * VIA_MA < PROGRAM_MA:
        raise SystemExit("too few vias under the link")
    stack(top, link_x - 0.95, y0 + SL_STACK_Y[0], link_x + 1.45, y0 + SL_STACK_Y[1], 0, 5,
          need_ma=PROGRAM_MA)
    label(top, METAL1, x0 + READ_X - 0.5, y0 + 10.5, f"n_{row}_{column}", port=False)

    # read device: source on n, drain to the bit line, gate to the word line
    read_x = x0 + READ_X
    top.add(gdstk.Reference(devices["read_device"], (read_x, y0 + READ_Y)))
    box(top, GATPOLY, read_x + 0.34, y0 + READ_Y + 4.0, read_x + 0.94, y0 + WORD_LINE_Y[1])
    gate_y = y0 + (WORD_LINE_Y[0] + WORD_LINE_Y[1]) / 2
    box(top, CONT, read_x + 0.56, gate_y - 0.08, read_x + 0.72, gate_y + 0.08)
    small_stack(top, read_x + 0.64, gate_y, 0, 2)
    bit_x = x0 + BIT_LINE_X
    box(top, METAL1, read_x + 1.05, y0 + 9.5, bit_x + 0.3, y0 + 10.1)
    small_stack(top, bit_x, y0 + 9.8, 0, 3)

    # program gate from the PD column line
    pd_x = x0 + PD_LINE_X
    bar_y = y0 + (GATE_BAR_Y[0] + GATE_BAR_Y[1]) / 2
    box(top, GATPOLY, x0 + 0.2, y0 + GATE_BAR_Y[0], pd_x + 0.3, y0 + GATE_BAR_Y[1])
    poly_contact(top, pd_x, bar_y)
    small_stack(top, pd_x, bar_y, 0, 3)


def draw_sl_stage(top, devices, y0, row):
    # pull-up PMOS, 20 fingers of 10 um
    regions = finger_row(top, devices["pull_up_finger"], 0, y0, 20, PULL_UP_W, ("vdd", "sl"))
    right = 19 * FINGER_PITCH + ACTIVE_WIDTH
    for left, region_right, net in regions:
        if net == "vdd":
            stack(top, left, y0, region_right, y0 + PULL_UP_W, 0, 5, need_ma=2.0)
            box(top, METAL1, left, y0, region_right, y0 + NTAP_Y[1])
        else:
            box(top, METAL2, left, y0, region_right, y0 + SL_STACK_Y[1])
            via_array(top, VIA1, left, y0, region_right, y0 + PULL_UP_W)
            stack(top, left, y0 + SL_STACK_Y[0], region_right, y0 + SL_STACK_Y[1], 1, 5,
                  need_ma=2.0)
    box(top, NWELL, -0.62, y0 - 0.62, right + 0.62, y0 + NTAP_Y[1] + 0.3)
    box(top, ACTIV, 0, y0 + NTAP_Y[0], right, y0 + NTAP_Y[1])
    box(top, METAL1, -1.83, y0 + NTAP_Y[0], regions[-1][1], y0 + NTAP_Y[1])
    cuts(top, CONT, 0.1, y0 + NTAP_Y[0] + 0.17, right - 0.1, y0 + NTAP_Y[1] - 0.17, 0.16, 0.5)

    # gate bar out to the slpb port
    bar_y = y0 + (GATE_BAR_Y[0] + GATE_BAR_Y[1]) / 2
    box(top, GATPOLY, -3.3, y0 + GATE_BAR_Y[0], 0.2, y0 + GATE_BAR_Y[1])
    poly_contact(top, -3.0, bar_y)
    small_stack(top, -3.0, bar_y, 0, 1)
    label(top, METAL2, -3.0, bar_y, f"slpb{row}")

    # read return NMOS, 4 fingers of 5 um
    regions = finger_row(top, devices["return_finger"], RETURN_X, y0, 4, 5.0, ("vss", "sl"))
    for left, region_right, net in regions:
        if net == "vss":
            box(top, METAL1, left, y0 + TAP_Y[0], region_right, y0 + 5.0)
        else:
            box(top, METAL2, left, y0, region_right, y0 + SL_STACK_Y[1])
            via_array(top, VIA1, left, y0, region_right, y0 + 5.0)
            stack(top, left, y0 + SL_STACK_Y[0], region_right, y0 + SL_STACK_Y[1], 1, 5)
    return_right = RETURN_X + 3 * FINGER_PITCH + ACTIVE_WIDTH
    box(top, GATPOLY, return_right - 0.2, y0 + GATE_BAR_Y[0], SLND_X + 0.4, y0 + GATE_BAR_Y[1])
    poly_contact(top, SLND_X, bar_y)
    small_stack(top, SLND_X, bar_y, 0, 1)
    label(top, METAL2, SLND_X, bar_y, f"slnd{row}")

    # weak hold NMOS above the pull-up, gate on vdd through the n-tap strip
    hold_y = y0 + HOLD_Y
    top.add(gdstk.Reference(devices["hold_device"], (0, hold_y)))
    box(top, GATPOLY, 10.0, hold_y - 0.7, 10.6, hold_y - 0.1)
    box(top, CONT, 10.22, hold_y - 0.56, 10.38, hold_y - 0.4)
    box(top, METAL1, 10.1, y0 + NTAP_Y[0], 10.5, hold_y - 0.33)
    box(top, METAL1, VSS_SPINE_X[0], hold_y - 0.05, 0.23, hold_y + 0.35)
    box(top, VIA1, -5.595, hold_y + 0.055, -5.405, hold_y + 0.245)
    box(top, METAL1, 20.33, hold_y - 0.05, 20.73, hold_y + 0.35)
    box(top, VIA1, 20.435, hold_y + 0.055, 20.625, hold_y + 0.245)

    label(top, METAL2, regions[1][0] + 1.1, y0 + 14.0, f"sl_{row}", port=False)


def draw():
    devices = load_devices()
    top = gdstk.Cell("fuse_array")
    last_x = FIRST_CELL_X + (COLUMNS - 1) * CELL_PITCH
    right_edge = last_x + CELL_PITCH - 1.0
    height = (ROWS - 1) * ROW_PITCH + SL_RAIL_Y[1]

    for row in range(ROWS):
        y0 = row * ROW_PITCH
        draw_sl_stage(top, devices, y0, row)
        for column in range(COLUMNS):
            draw_cell(top, devices, FIRST_CELL_X + column * CELL_PITCH, y0, row, column)

        # substrate tie strip on vss along the row
        box(top, ACTIV, VSS_SPINE_X[0], y0 + TAP_Y[0], right_edge, y0 + TAP_Y[1])
        box(top, PSD, VSS_SPINE_X[0] - 0.1, y0 + TAP_Y[0] - 0.1, right_edge + 0.1, y0 + TAP_Y[1] + 0.1)
        box(top, METAL1, VSS_SPINE_X[0], y0 + TAP_Y[0], right_edge, y0 + TAP_Y[1])
        cuts(top, CONT, VSS_SPINE_X[0] + 0.1, y0 + TAP_Y[0] + 0.2, right_edge - 0.1,
             y0 + TAP_Y[1] - 0.2, 0.16, 0.84)
        box(top, VIA1, -5.595, y0 - 1.795, -5.405, y0 - 1.605)

        # rails on TopMetal1
        box(top, TOPMETAL1, VDD_STRAP_X[0], y0 - 0.6, 19 * FINGER_PITCH + 3.31, y0 + PULL_UP_W + 0.6)
        box(top, TOPMETAL1, FIRST_CELL_X - 2.0, y0 - 0.6, right_edge + 4.0, y0 + PROGRAM_W + 0.6)
        box(top, TOPMETAL1, 0.5, y0 + SL_RAIL_Y[0], last_x + LINK_X + 1.9, y0 + SL_RAIL_Y[1])

        # word line across the row
        box(top, METAL3, FIRST_CELL_X - 1.0, y0 + WORD_LINE_Y[0], right_edge, y0 + WORD_LINE_Y[1])
        label(top, METAL3, right_edge - 0.5, y0 + 14.3, f"rwl{row}")

    # column lines on Metal4
    for column in range(COLUMNS):
        x0 = FIRST_CELL_X + column * CELL_PITCH
        for name, x in (("bl", BIT_LINE_X), ("pd", PD_LINE_X)):
            box(top, METAL4, x0 + x - 0.3, TAP_Y[0], x0 + x + 0.3, height)
            label(top, METAL4, x0 + x, height - 0.5, f"{name}{column}")

    # straps and spine
    box(top, TOPMETAL1, VDD_STRAP_X[0], -0.6, VDD_STRAP_X[1], (ROWS - 1) * ROW_PITCH + PULL_UP_W + 0.6)
    box(top, TOPMETAL1, right_edge, -0.6, right_edge + 4.0, (ROWS - 1) * ROW_PITCH + PROGRAM_W + 0.6)
    box(top, METAL2, VSS_SPINE_X[0], TAP_Y[0], VSS_SPINE_X[1], (ROWS - 1) * ROW_PITCH + HOLD_Y + 0.5)
    label(top, TOPMETAL1, (VDD_STRAP_X[0] + VDD_STRAP_X[1]) / 2, 5.0, "vdd")
    label(top, TOPMETAL1, right_edge + 2.0, 3.0, "vssa")
    label(top, METAL2, -5.5, 5.0, "vss")

    library = gdstk.Library("fuse_array")
    library.add(top, *top.dependencies(True))
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(TARGET))


def main():
    if not DEVICES.exists():
        print(f"draw_array: {DEVICES} is missing; build it with design/array_pcells.py in KLayout",
              file=sys.stderr)
        return 1
    draw()
    return 0


if __name__ == "__main__":
    sys.exit(main())
