# Prints the name of a GDS cell, then the boxes of one of its layers, flattened, in um.
# Run: python3 lef/gds_shapes.py FILE LAYER DATATYPE [CELL]; the top cell by default.

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[4]) if len(sys.argv) > 4 else layout.top_cell()
if cell is None:
    sys.stderr.write("gds_shapes.py: no such cell\n")
    sys.exit(1)
print(cell.name)
index = layout.find_layer(int(sys.argv[2]), int(sys.argv[3]))
if index is not None:
    for polygon in db.Region(cell.begin_shapes_rec(index)).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
