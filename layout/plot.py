import pya

# gds, lyp, out and width (pixels) come from klayout -rd.
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = round(int(width) * box.height() / box.width())
view.save_image_with_options(out, int(width), height, 0, 0, 0, box, False)
