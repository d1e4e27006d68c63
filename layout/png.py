# klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import os
import sys

import pya

if "gds" not in globals() or "png" not in globals():
    sys.exit("usage: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG")
if not os.path.isfile(gds):
    sys.exit(f"png.py: no layout {gds}")

# the kit's layer colours and names
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"png.py: no layer properties {properties}; is PDK_ROOT set?")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1000
view.save_image(png, width, max(200, int(width * box.height() / box.width())))
print(f"wrote {png}")
