# Render the array to a PNG for the docs
# klayout -zz -r layout/plot.py -rd gds=FILE -rd png=FILE
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 2400, 900)
