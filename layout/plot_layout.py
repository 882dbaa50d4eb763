# png of a gds, all levels shown, for the docs
import sys

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
# the longer side 1200 pixels
scale = 1200 / max(box.width(), box.height())
width = max(300, int(box.width() * scale) + 40)
height = max(300, int(box.height() * scale) + 40)
view.save_image(sys.argv[2], width, height)
