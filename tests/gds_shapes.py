# Prints the boxes of one layer of a GDS cell, flattened, one per line in um.
# Run: klayout -b -rd gds=FILE -rd cell=NAME -rd layer=33/0 -r tests/gds_shapes.py

import sys

import pya

layout = pya.Layout()
layout.read(gds)
cell = layout.cell(cell)
if cell is None:
    sys.stderr.write("gds_shapes.py: no such cell\n")
    sys.exit(1)
number, datatype = (int(part) for part in layer.split("/"))
region = pya.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
for polygon in region.each():
    box = polygon.bbox()
    print(f"{box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} {box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")
