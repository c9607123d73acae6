import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dtc.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/dtc_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# LAYERS SHOWN
# Implants, markers and text would hide the devices at this scale.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
layout = view.active_cellview().layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
view.max_hier()
view.zoom_fit()

# The drawing is about three times taller than wide.
box = layout.top_cell().dbbox()
height = 1000
width = int(height * box.width() / box.height()) + 40
view.save_image(png, width, height)
