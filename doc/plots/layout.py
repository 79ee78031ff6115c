# ilo_core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ilo_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ilo_core_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = 1600

# Open the layout with the kit's layer colours
print(f"layout picture: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Fit the cell with a small margin, at the cell's own aspect
box = view.active_cellview().cell.dbbox()
margin = 0.02 * box.width()
view.zoom_box(box.enlarged(margin, margin))
height = int(width * (box.height() + 2 * margin) / (box.width() + 2 * margin))

# Save the picture
view.save_image(png, width, height)
print(f"layout picture: {png}, {width} x {height} px, {os.path.getsize(png) // 1024} kB")
