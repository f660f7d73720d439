# Adds EXTBlock (111/0) over each rppd that Magic wrote without it: the resistor's whole GatPoly
# (body and contact heads), grown by 0.18 um (Rppd.d). Magic leaves that layer out of its GDS.
# usage: klayout -zz -r layout/extblock.py -rd gds=build/layout/CELL.gds
import pya

gds = globals().get("gds")
if not gds:
    raise SystemExit("give -rd gds=FILE")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(body) + body).merged().sized(180)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"{gds}: EXTBlock over {block.count()} resistor(s)")
