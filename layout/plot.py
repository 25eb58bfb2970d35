import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("LNA_CORE_GDS", "build/gds/lna_core.gds")
PNG = os.environ.get("LNA_CORE_PNG", "doc/lna_core_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 900

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the whole core, framed by its own extent
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(PNG, WIDTH, round(WIDTH * box.height() / box.width()))
