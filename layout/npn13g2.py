# Writes the kit's npn13G2 PCells, unchanged and unrotated, as one flat cell
# npn13G2_nxA_B... with the devices in a row at the template's pitch.
# Run: klayout -zz -rd nx=1,1 -rd out=build/npn/npn13G2_nx1_1.gds -r layout/npn13g2.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import re
import sys

import pya


def fail(message):
    sys.stderr.write(f"npn13g2.py: {message}\n")
    sys.exit(1)


def template(name):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech", "template.tcl")
    with open(path) as handle:
        found = re.search(rf"^\s*{name}\s+(\S+)\s*$", handle.read(), re.M)
    if found is None:
        fail(f"{name} is missing from tech/template.tcl")
    return float(found.group(1))


counts = []
for word in globals().get("nx", "").split(","):
    try:
        counts.append(int(word))
    except ValueError:
        fail("nx must be whole numbers separated by commas")
for count in counts:
    if count not in range(1, 5):
        fail(f"nx = {count} is outside 1..4")
out = globals().get("out", "")
if not out:
    fail("no output file given (-rd out=...)")

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    fail("library SG13_dev not found; set KLAYOUT_PATH to the kit's libs.tech/klayout")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
name = "npn13G2_nx" + "_".join(str(count) for count in counts)
top = layout.create_cell(name)

# DEVICES
# Neighbours share a ring bar, so they go into one cell: Magic reports the
# overlap of two read-only subcells as a CIF error when it writes the GDS.
pitch = template("npn_pitch_x")
step = template("npn_nx_step")
x = 0.0
for count in counts:
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if device is None:
        fail("the npn13G2 PCell could not be made")
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, 0.0)))
    x += (count - 1) * step + pitch
top.flatten(True)

# WRITE

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
partial = out + ".part.gds"
layout.write(partial)
os.replace(partial, out)
