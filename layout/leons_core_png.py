# ------------------------------------------------------------------------------
# leons_core_png.py  picture of the core layout for the documents
# ------------------------------------------------------------------------------
# klayout -zz -r layout/leons_core_png.py -rd gds=build/layout/leons_core.gds -rd png=doc/leons_core.png
import os
import pya

WIDTH = 480

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
