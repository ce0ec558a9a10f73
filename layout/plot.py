import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(4.0, 4.0)
view.zoom_box(box)
width = 1000
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)
