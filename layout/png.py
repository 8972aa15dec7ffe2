import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)}
WIDTH = 1600

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# drawing layers only, no implants or labels
layout = view.cellview(0).layout()
for layer in view.each_layer():
    index = layer.layer_index()
    info = layout.get_info(index) if index >= 0 else None
    layer.visible = info is not None and (info.layer, info.datatype) in SHOWN

box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
