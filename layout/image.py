# ------------------------------------------------------------------------------
# image.py  Picture of a drawn GDS in the kit's colours
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1400

gds, png = sys.argv[1:3]
if not os.path.isfile(gds):
    sys.exit(f"image: no layout at {gds}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)
