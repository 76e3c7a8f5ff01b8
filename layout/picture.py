# doc/dorbias_core.png from build/layout/dorbias_core.gds (run after make layout); another cell with
# klayout -zz -rd cell=startup -rd png=doc/startup_layout.png -rd width=800 -r layout/picture.py
import os
import sys

import klayout.lay as lay

CELL = globals().get("cell", "dorbias_core")
GDS = "build/layout/%s.gds" % CELL
PNG = globals().get("png", "doc/%s.png" % CELL)
WIDTH = int(globals().get("width", 1600))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(GDS):
    # klayout -r ends with status 0 on SystemExit, so exit explicitly
    sys.stderr.write("picture.py: %s is missing, run make layout first\n" % GDS)
    sys.exit(1)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()

# devices, wells and Metal1 to Metal4 only
shown = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (128, 0),
         (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

cell = view.active_cellview().cell.dbbox()
view.zoom_fit()
view.save_image(PNG, WIDTH, int(WIDTH * cell.height() / cell.width()) + 40)
print("picture.py: %s, %d bytes" % (PNG, os.path.getsize(PNG)))
