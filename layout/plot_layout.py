import os
import sys
from pathlib import Path

import klayout.lay as lay

gds, png = sys.argv[1:3]
layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(str(layers))
view.max_hier()
view.zoom_fit()

# Implants and markers hide the devices at this scale, so only wells, diffusion and conductors are shown.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

Path(png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(png, 900, 1200)
