"""Write a small PNG of a layout; run as klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT."""
import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("layout_png.py: give -rd gds=FILE -rd png=FILE")

layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 450)
