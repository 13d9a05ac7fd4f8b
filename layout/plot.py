# Render the array to a PNG for the docs
# klayout -zz -r layout/plot.py -rd gds=FILE -rd png=FILE
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# image shaped like the cell, 3000 pixels across
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, 3000, max(300, int(3000 * 1.1 * box.height() / box.width())))
