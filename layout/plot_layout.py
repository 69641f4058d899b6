# PNG of a drawn cell: klayout -zz -r layout/plot_layout.py -rd gds=CELL.gds -rd png=CELL.png
import os

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

technology = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.exists(technology):
    view.load_layer_props(technology)
view.max_hier()

# Fill, markers and text-only purposes hide the drawing, so only drawn layers are shown
for layer in view.each_layer():
    layer.visible = layer.source_datatype in (0, 25)

bbox = view.active_cellview().cell.dbbox()
height = max(1, round(WIDTH * bbox.height() / bbox.width()))
view.zoom_box(bbox.enlarged(bbox.width() * 0.02, bbox.height() * 0.02))
view.save_image(png, WIDTH, height)
