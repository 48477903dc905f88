# gds, lyp and png come from klayout's -rd options
import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
