# Layout picture of one drawn cell for the design notes:
#   $PYTHON_EXE scripts/layout_plot.py CELL.gds LAYER_PROPERTIES OUT.png
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: layout_plot.py CELL.gds LAYER_PROPERTIES OUT.png")
gds, properties, png = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# keep the picture small: 800 pixels on the long side
box = view.active_cellview().cell.dbbox()
width, height = (800, max(120, int(800 * box.height() / box.width()))) if box.width() >= box.height() \
    else (max(120, int(800 * box.width() / box.height())), 800)
view.save_image(png, width, height)
print(f"layout_plot: {png}, {box.width():.1f} x {box.height():.1f} um")
