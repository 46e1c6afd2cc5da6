#!/usr/bin/env python3
"""Small PNG of a GDS with the kit's layer colours: plot.py in.gds out.png."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers worth seeing at this scale; implants, markers and cuts are hidden
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main()
