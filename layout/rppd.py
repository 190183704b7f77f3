import os
import re
import sys

import pya


def fail(message):
    sys.stderr.write(f"rppd.py: {message}\n")
    sys.exit(1)


# Two decimals, or three where the 0.005 um grid needs them (1p805)
def label(value):
    text = f"{value:.3f}"
    if text.endswith("0"):
        text = text[:-1]
    return text.replace(".", "p")


# PARAMETERS
sizes = {}
for key in ("w", "l"):
    word = globals().get(key)
    if word is None:
        fail(f"no {key} given (-rd {key}=...)")
    if not re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)", word):
        fail(f"{key} = '{word}' is not a number in um")
    sizes[key] = float(word)
out = globals().get("out", "")
if not out:
    fail("no output file given (-rd out=...)")

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    fail("library SG13_dev not found; set KLAYOUT_PATH to the kit's libs.tech/klayout")
declaration = library.layout().pcell_declaration("rppd")
if declaration is None:
    fail("the rppd PCell is missing from SG13_dev")
from cni.numeric import Numeric

# KIT LIMITS
# The PCell quietly widens a w or l under the minimum, so the check is made here.
rules = declaration.tech.getTechParams()
grid = float(rules["grid"])
steps = {}
for key in ("w", "l"):
    exact = sizes[key] / grid
    steps[key] = round(exact)
    if abs(exact - steps[key]) > 1e-6:
        fail(f"{key} = {sizes[key]:g} um is off the {grid:g} um grid")
    minimum = Numeric(rules[f"rppd_min{key.upper()}"]) * 1e6
    if steps[key] < round(minimum / grid):
        fail(f"{key} = {sizes[key]:g} um is under the kit's minimum of {minimum:.2f} um")

# RESISTOR
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
width = steps["w"] * grid
length = steps["l"] * grid
top = layout.create_cell(f"rppd_w{label(width)}_l{label(length)}")
parameters = {"w": f"{width:.3f}e-6", "l": f"{length:.3f}e-6", "b": "0", "ps": "0.18e-6"}
device = layout.create_cell("rppd", "SG13_dev", parameters)
if device is None:
    fail("the rppd PCell could not be made")
top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
top.flatten(True)

# WRITE
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
partial = out + ".part.gds"
layout.write(partial)
os.replace(partial, out)
