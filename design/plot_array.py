"""Writes doc/fuse_array_layout.png from build/gds/fuse_array.gds.

Run by KLayout: klayout -zz -r design/plot_array.py, with KLAYOUT_PATH on the kit's klayout folder.
"""

import os
import pathlib

import pya

root = pathlib.Path(__file__).resolve().parent.parent
layers = pathlib.Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(str(root / "build" / "gds" / "fuse_array.gds"), True)
view.load_layer_props(str(layers))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# TopMetal1 would hide the cells, so it is drawn as an outline only
for layer in view.each_layer():
    if layer.source_layer == 126:
        layer.fill_color = 0xffffff
        layer.dither_pattern = 1

view.zoom_fit()
view.save_image(str(root / "doc" / "fuse_array_layout.png"), 1600, 480)
