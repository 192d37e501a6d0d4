# Picture of the drawn core for layout/core_layout.png; run by make layout-png
import os

import pya

source = os.environ.get("LAYOUT_GDS", "build/gds/core.gds")
target = os.environ.get("LAYOUT_PNG", "layout/core_layout.png")
if not os.path.exists(source):
    # klayout -zz would end a SystemExit with status 0
    raise RuntimeError("%s is missing, run make layout first" % source)

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 480, 1080)
print("%s: %d bytes" % (target, os.path.getsize(target)))
