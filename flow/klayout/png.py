"""Render a cell's GDS to PNG with the kit's layer colours (klayout -zz -r png.py).

-rd gds=PATH -rd png=PATH [-rd width=PIXELS]
"""
import os
import sys
import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("png: usage: klayout -zz -rd gds=F.gds -rd png=F.png -r png.py")
width = int(globals().get("width", "1600"))
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.zoom_box(box)
view.save_image(png + ".tmp.png", width, height)
os.replace(png + ".tmp.png", png)
