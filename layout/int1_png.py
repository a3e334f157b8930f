#!/usr/bin/env python3
# int1 layout picture for the documentation: GDS in, small PNG out, groups framed and named
import sys

import pya

# group frames in um, as placed by layout/int1.py
GROUPS = [
    ("drivers", 0.0, 88.0, 11.0, 131.0),
    ("Cref/Coff/Cped array", 15.3, 83.3, 106.3, 149.1),
    ("Chold", 17.4, 5.4, 71.5, 59.5),
    ("CDUM", 17.4, 62.4, 36.8, 81.8),
    ("CPB", 73.4, 5.4, 106.2, 38.2),
    ("CPA", 73.4, 41.4, 106.2, 74.2),
    ("switches", 107.0, 28.0, 132.0, 134.0),
    ("NMOS input pair", 133.4, 105.9, 174.2, 144.5),
    ("NMOS cascodes", 134.4, 66.0, 160.0, 98.5),
    ("PMOS cascodes", 134.4, 39.3, 154.1, 56.5),
    ("PMOS input pair", 132.3, 15.3, 160.6, 32.5),
    ("CMFB, gating", 160.4, 5.0, 174.0, 86.5),
    ("Cint1", 179.4, 30.4, 299.5, 150.1),
    ("VGATE, VCASP", 181.5, 3.0, 308.0, 27.7),
    ("wake", 308.5, 8.8, 334.5, 61.0),
]

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds)
view.max_hier()
layout = view.active_cellview().layout()
top = view.active_cellview().cell

frames = layout.layer(1000, 0)
names = layout.layer(1001, 0)
for name, x1, y1, x2, y2 in GROUPS:
    top.shapes(frames).insert(pya.DPath([pya.DPoint(x1, y1), pya.DPoint(x2, y1), pya.DPoint(x2, y2),
                                         pya.DPoint(x1, y2), pya.DPoint(x1, y1)], 0.6))
    text = pya.DText(name, pya.DTrans(pya.DVector(x1 + 1.0, y2 - 1.0)))
    text.size = 4.0
    text.valign = pya.VAlign.VAlignTop
    top.shapes(names).insert(text)

view.add_missing_layers()
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if node.source_layer in (1000, 1001):
        node.fill_color = node.frame_color = 0x000000
        node.dither_pattern = 1
        node.width = 2
    else:
        node.visible = node.source_datatype == 0 and node.source_layer in (1, 5, 8, 30, 50, 67, 126, 36)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("default-text-size", "4")
view.set_config("text-color", "#000000")
view.zoom_fit()
view.save_image(png, 1200, 620)
