# Run: $PYTHON_EXE layout/snapshot.py build/layout/CELL.gds doc/CELL.png [width_px]
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(0.05 * box.width(), 0.05 * box.width()))
view.save_image(png, width, height + int(0.1 * width))
print(f"wrote {png} ({width} x {height} px)")
