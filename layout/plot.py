# ==============================================================================
# plot.py  PNG view of a drawn layout
# ==============================================================================

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(sys.argv[4]) if len(sys.argv) > 4 else None
view.max_hier()
view.zoom_fit()
view.save_image(png, width, int(width * 0.7))
