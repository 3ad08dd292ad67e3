# PNG of a layout in the kit's layer colours: klayout -zz -rd gds=IN -rd png=OUT [-rd cell=NAME] [-rd window=x0,y0,x1,y1] -r layout/plot.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

settings = globals()
gds = settings.get("gds", "build/layout/namret_core.gds")
png = settings.get("png", "doc/plots/namret_core_layout.png")
cell = settings.get("cell", "namret_core")
window = settings.get("window", "")
size = int(settings.get("size", "900"))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(gds):
    sys.exit(f"plot.py: no layout {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
layout = view.cellview(0).layout()
if not layout.has_cell(cell):
    sys.exit(f"plot.py: {gds} has no cell {cell}")
view.select_cell(layout.cell(cell).cell_index(), 0)
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.max_hier()

# hide the thick-oxide marker, which covers every device
for node in view.each_layer():
    if node.source_layer == 44:
        node.visible = False

if window:
    x0, y0, x1, y1 = (float(value) for value in window.split(","))
    box = db.DBox(x0, y0, x1, y1)
else:
    box = layout.cell(cell).dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
# the longer side gets the size
if box.width() >= box.height():
    width, height = size, max(120, round(size * box.height() / box.width()))
else:
    width, height = max(120, round(size * box.width() / box.height())), size
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
