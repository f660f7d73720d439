# One flat cell for the project's own extraction. The device subcells' pin labels (D, G, S) are
# dropped first, because flattened they would name and short the nets they sit on; the rppd's
# EXTBlock, added in the top cell, then lies over the resistor it marks.
# usage: klayout -zz -r layout/flatten.py -rd gds=build/layout/CELL.gds -rd out=build/pex/CELL.gds
import os
import pya

gds = globals().get("gds")
out = globals().get("out")
if not gds or not out:
    raise SystemExit("give -rd gds=FILE -rd out=FILE")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for layer in layout.layer_indexes():
        shapes = cell.shapes(layer)
        for text in list(shapes.each(pya.Shapes.STexts)):
            shapes.erase(text)
top.flatten(-1, True)
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
print(f"{out}: {top.name} flattened")
