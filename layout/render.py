import pya

# klayout -zz -r layout/render.py -rd gds=FILE -rd png=FILE [-rd width=N]
width = int(globals().get("width", 1200))
lyp = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
bbox = view.cellview(0).layout().top_cell().dbbox()
height = int(width * bbox.height() / bbox.width())
view.zoom_box(bbox.enlarged(2.0, 2.0))
view.save_image(png, width, height)
