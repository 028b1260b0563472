import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

frame = view.active_cellview().cell.dbbox().enlarged(4, 4)
width = 1600
height = round(width * frame.height() / frame.width())
view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)
