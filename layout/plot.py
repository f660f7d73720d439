# Draws a cell's GDS as a PNG with the kit's layer colours.
# usage: klayout -zz -r layout/plot.py -rd gds=build/layout/bail_ring.gds -rd png=doc/bail_ring.png [-rd size=900]
import os

import pya

gds = globals().get("gds")
png = globals().get("png")
size = int(globals().get("size", "900"))
if not gds or not png:
    raise SystemExit("give -rd gds=FILE -rd png=FILE")

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(1, int(size * box.height() / max(box.width(), 1e-9)))
view.save_image(png, size, height)
print(f"wrote {png} ({size} x {height})")
