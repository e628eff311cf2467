# klayout -zz -r layout/png.py -rd gds=build/layout/ota.gds,build/layout/sc_network.gds -rd png=FILE.png [-rd size=800]
# several layouts are placed side by side, bottoms aligned, in the order given

import os
import pya

files = [name for name in gds.split(",") if name]
if not files:
    raise RuntimeError("no layout given")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("picture")
x = 0
for name in files:
    if not os.path.isfile(name):
        raise RuntimeError(f"no layout {name}")
    source = pya.Layout()
    source.read(name)
    cell = layout.create_cell(source.top_cell().name + "_view")
    cell.copy_tree(source.top_cell())
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(10 / layout.dbu)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
width = int(globals().get("size", "800"))
height = max(1, round(width * top.bbox().height() / max(1, top.bbox().width())))
view.save_image(png, width, height)
