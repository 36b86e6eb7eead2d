# Picture of the drawn layout for doc/integ1_layout.png, run by `make png`
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1200)
