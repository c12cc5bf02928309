# picture of the drawn core for the documents
#   klayout -zz -r scripts/layout_png.py
# reads build/layout/core.gds and writes doc/layout.png

import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/core.gds"
PNG = "doc/layout.png"
WIDTH = 1100

# layers drawn, as GDS layer and datatype, lowest first; implants, wells and markers are left
# out so that the devices and the wiring stay readable
SHOWN = [
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (30, 0),   # Metal3
    (50, 0),   # Metal4
    (67, 0),   # Metal5
    (36, 0),   # MIM
    (126, 0),  # TopMetal1
]

if not os.path.exists(GDS):
    raise SystemExit(f"layout_png: {GDS} is missing, run make layout first")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 1
view.save_image(PNG, WIDTH, height)
print(f"layout_png: wrote {PNG}, {WIDTH} x {height}")
