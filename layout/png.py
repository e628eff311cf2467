# klayout -zz -r layout/png.py -rd gds=build/layout/ota.gds -rd png=layout/ota.png [-rd size=800]

import os
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
pixels = int(globals().get("size", "800"))
view.save_image(png, pixels, pixels)
