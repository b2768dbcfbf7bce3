# klayout -zz -r layout/sc_core_png.py, with KLAYOUT_PATH set to the kit's klayout folder
import os
import pya

tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech")
view = pya.LayoutView()
view.load_layout("build/layout/sc_core.gds", True)
view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
width = 1000
view.save_image_with_options("doc/sc_core_layout.png", width, int(width * box.height() / box.width()), 0, 0, 0, box, False)

