#!/usr/bin/env python3
"""Generates the pictures of the drawn cells (doc/CELL.png) from their built GDS.

Usage: $PYTHON_EXE scripts/layout_png.py [build/layout/CELL.gds [doc/CELL.png]]
(`make layout` first, or `make layout-png` for every drawn cell; $PYTHON_EXE is a Python with
KLayout's module, klayout.lay). Default: the array.

The array (a cell with no transistors) shows its routing layers only, solid and stacked (met2,
met1, met3, capm, met4), with met5 in outline on top: the met3 plates with their capm, the met4
top-plate line of each column, the met5 pads, strips and TOPP bus, the met4 TOPN bus, and the
met2 bottom-plate buses under the array with the met1 tracks reaching them. A transistor cell
(the comparator, the bootstrap switch) shows n-well, diffusion and poly under the same layers.
A 1000-pixel square keeps each file small.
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


# (GDS layer, datatype, name, colour, filled): the device layers, drawn under LAYERS
DEVICE_LAYERS = [
    (64, 20, "nwell", 0xe8e0c0, True),
    (65, 20, "diff", 0x40c040, True),
    (66, 20, "poly", 0xd03030, True),
    (67, 20, "li1", 0xa080d0, True),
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
    layout = view.active_cellview().layout()
    has_devices = layout.find_layer(66, 20) is not None and not layout.top_cell().bbox_per_layer(
        layout.find_layer(66, 20)).empty()
    for layer, dtype, name, colour, filled in (DEVICE_LAYERS if has_devices else []) + LAYERS:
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
