"""Renders a GDS to a small PNG with the kit's layer colours (make layout-plot)."""

import os
import sys

import klayout.lay as lay

# layers worth seeing at block scale
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "66/13"}


def main(gds, png, width=1200, height=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
