#!/usr/bin/env python3
"""Generates doc/bulrush_array.png, the picture of the drawn capacitor array, from the built GDS.

Usage: $PYTHON_EXE scripts/layout_png.py [build/layout/bulrush_array.gds [doc/bulrush_array.png]]
(`make layout` first; $PYTHON_EXE is a Python with KLayout's module, klayout.lay).

Shows the routing layers only, solid and stacked (met2, met1, met3, capm, met4), with met5 in
outline on top: the met3 plates with their capm, the met4 top-plate line of each column, the
met5 pads, strips and TOPP bus, the met4 TOPN bus, and the met2
bottom-plate buses under the array with the met1 tracks reaching them. A 1000-pixel square
keeps the file small.
"""
import os
import sys

import klayout.lay as lay

# (GDS layer, datatype, name, colour, filled): SKY130 drawing layers, drawn in this order
LAYERS = [
    (69, 20, "met2", 0xd070d0, True),
    (68, 20, "met1", 0x3050ff, True),
    (70, 20, "met3", 0x40b8b8, True),
    (89, 44, "capm", 0xff9020, True),
    (71, 20, "met4", 0x30a030, True),
    (72, 20, "met5", 0xc00000, False),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bulrush_array.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/bulrush_array.png"
    if not os.path.isfile(gds):
        sys.exit("layout_png: missing %s (run make layout)" % gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, dtype, name, colour, filled in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, dtype)
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if filled else 1     # solid, or outline only (met5 over all)
        node.width = 1 if filled else 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 1000)
    print("wrote %s (%d bytes)" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main()
