# Generates doc/qvco_core_layout.png, a picture of the drawn core without text.
# gds, png and lyp come from klayout's -rd options.
import pya

WIDTH, HEIGHT = 900, 1100

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
