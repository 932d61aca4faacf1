"""Renders a drawn cell's GDS to a small PNG for the docs, with the kit's layer colours.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/layout/X.gds \
        -rd png=docs/X.png -r layout/render.py

(`make layout-png` renders both drawn cells into docs/.)
"""
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds") or os.environ["GDS"]
png = globals().get("png") or os.environ["PNG"]
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 900
height = max(150, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px")
