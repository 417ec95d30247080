import pya

# gds, png and lyp come from klayout's -rd options
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_box(view.active_cellview().cell.dbbox().enlarged(1.5, 1.5))
view.save_image(png, 900, 500)
