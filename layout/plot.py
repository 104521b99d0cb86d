# ==============================================================================
# plot.py  PNG view of a drawn layout
# ==============================================================================

import sys

import klayout.lay as lay

gds, png, width, properties = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4]

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, int(width * 0.7))
