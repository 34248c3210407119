"""Writes build/gds/array_pcells.gds, one cell for each kit device that the fuse array places.

Run by KLayout: klayout -zz -r design/array_pcells.py, with KLAYOUT_PATH on the kit's klayout folder.
"""

import pathlib

import pya

# name: (PCell, parameters); every MOS is one finger, repeated by the drawing script
DEVICES = {
    "program_finger": ("nmosHV", {"w": "6u", "l": "0.6u", "ng": "1"}),
    "read_device": ("nmosHV", {"w": "4u", "l": "0.6u", "ng": "1"}),
    "pull_up_finger": ("pmosHV", {"w": "10u", "l": "0.5u", "ng": "1"}),
    "return_finger": ("nmosHV", {"w": "5u", "l": "0.6u", "ng": "1"}),
    "hold_device": ("nmosHV", {"w": "0.3u", "l": "20u", "ng": "1"}),
    "link": ("rsil", {"w": "0.5u", "l": "5u"}),
}

target = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "array_pcells.gds"
target.parent.mkdir(parents=True, exist_ok=True)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

# One PCell at a time, each flattened into a plain cell of our own name
for name, (pcell, parameters) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"PCell {pcell} not found; is KLAYOUT_PATH set to the kit's klayout folder?")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.write(str(target))
