# Writes the kit's npn13G2 PCell, unchanged, as a flat cell npn13G2_nxN.
# Run: klayout -zz -rd nx=1 -rd out=build/npn/npn13G2_nx1.gds -r layout/npn13g2.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

import pya


def fail(message):
    sys.stderr.write(f"npn13g2.py: {message}\n")
    sys.exit(1)


try:
    nx = int(globals().get("nx", ""))
except ValueError:
    fail("nx must be a whole number")
if nx not in (1, 2):
    fail(f"nx = {nx} is outside 1..2")
out = globals().get("out", "")
if not out:
    fail("no output file given (-rd out=...)")

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    fail("library SG13_dev not found; set KLAYOUT_PATH to the kit's libs.tech/klayout")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
name = f"npn13G2_nx{nx}"
top = layout.create_cell(name)
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
if device is None:
    fail("the npn13G2 PCell could not be made")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)

# WRITE

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
partial = out + ".part.gds"
layout.write(partial)
os.replace(partial, out)
