# Draws a layout (build/gds/integrator1.gds by default) to a PNG with the kit's layer colours.
# Run through `make plot` with KLayout's Python ($PYTHON_EXE).
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator1_layout.png"
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(gds):
    sys.exit(f"plot: {gds} is missing, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
if os.path.exists(colours):
    view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = 900
view.save_image(png, max(300, int(height * box.width() / box.height())), height)
print(f"plot: wrote {png}")
