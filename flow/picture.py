# PNG of the routed GDS, run as: klayout -zz -r flow/picture.py -rd gds=... -rd lyp=... -rd png=...
import pya

SIZE = 512

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, SIZE, SIZE)
