#!/usr/bin/env python3
# int1 layout picture for the documentation: GDS in, small PNG out
import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 440)
