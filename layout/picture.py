#!/usr/bin/env python3
# Picture of the drawn ring core for the docs: python3 layout/picture.py GDS PNG
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ringosc.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout.png"
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# turned a quarter, so that the six slices lie along the page
layout = db.Layout()
layout.read(gds)
layout.transform(db.Trans(db.Trans.R90))

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

frame = layout.top_cell().dbbox().enlarged(1, 1)
width = 1000
height = int(width * frame.height() / frame.width())
view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)
