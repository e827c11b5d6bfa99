# Layout snapshot
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# keep the aspect of the cell
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-6)))
view.set_config("background-color", "#ffffff")
view.save_image(png, width, min(height, 2 * width))
print(f"snapshot: {png} ({width} px wide)")
