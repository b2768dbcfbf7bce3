# klayout -zz -r layout/sc_core_png.py, with KLAYOUT_PATH set to the kit's klayout folder
import os
import pya

tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech")
view = pya.LayoutView()
view.load_layout("build/layout/sc_core.gds", True)
view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image_with_options("doc/sc_core_layout.png", 1000, 780, 0, 0, 0, pya.DBox(), False)
