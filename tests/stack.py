# Stacks each cell on itself (R0 over R0, MX over R0, R0 over MX), runs the
# kit's DRC deck on the stacks and prints one line for each rule broken.
# Run: python3 tests/stack.py RUN_FOLDER CELL_GDS...

import glob
import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb


def fail(message):
    sys.stderr.write(f"stack.py: {message}\n")
    sys.exit(1)


if len(sys.argv) < 3:
    fail("usage: stack.py RUN_FOLDER CELL_GDS...")
folder = os.path.abspath(sys.argv[1])
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
runner = os.path.join(kit, "libs.tech", "klayout", "tech", "drc", "run_drc.py")
if not os.path.exists(runner):
    fail(f"{runner} is missing")
os.makedirs(folder, exist_ok=True)

# STACKS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("stacks")
x = 0.0
for path in sys.argv[2:]:
    if not os.path.exists(path):
        fail(f"{path} is missing")
    name = os.path.splitext(os.path.basename(path))[0]
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        fail(f"{path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    # Placed by the prBoundary, because NWell overhangs the side edges
    boundary = source.find_layer(189, 4)
    if boundary is None or cell.dbbox_per_layer(boundary).empty():
        fail(f"{path} has no prBoundary (189/4) in {name}")
    width = cell.dbbox_per_layer(boundary).width()
    height = cell.dbbox_per_layer(boundary).height()
    placements = [
        [db.DTrans(x, 0.0), db.DTrans(x, height)],
        [db.DTrans(x + width + 5.0, 0.0), db.DTrans(db.DTrans.M0, x + width + 5.0, 2 * height)],
        [db.DTrans(db.DTrans.M0, x + 2 * width + 10.0, 0.0), db.DTrans(x + 2 * width + 10.0, 0.0)],
    ]
    for pair in placements:
        for trans in pair:
            top.insert(db.DCellInstArray(target.cell_index(), trans))
    x += 3 * width + 20.0
stacked = os.path.join(folder, "stacks.gds")
layout.write(stacked)

# KIT DECK
for old in glob.glob(os.path.join(folder, "*.lyrdb")):
    os.remove(old)
# KLayout's deep mode crashed in its teardown in one of five runs here, after
# writing its report, so the deck runs flat, which checks the same rules.
command = [sys.executable, runner, f"--path={stacked}", "--topcell=stacks", f"--run_dir={folder}",
           "--no_density", "--mp=1", "--run_mode=flat"]
with open(os.path.join(folder, "run_drc.log"), "w") as log:
    status = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
reports = glob.glob(os.path.join(folder, "*.lyrdb"))
if not reports:
    fail(f"the kit's DRC wrote no report (exit {status}); see {folder}/run_drc.log")

# VIOLATIONS
broken = {}
for path in reports:
    database = rdb.ReportDatabase("")
    database.load(path)
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        broken[rule] = broken.get(rule, 0) + 1
# run_drc.py exits 1 on violations, so only an exit without them is a crash
if status != 0 and not broken:
    fail(f"the kit's DRC stopped with exit {status} and no violation; see {folder}/run_drc.log")
for rule in sorted(broken):
    print(f"violation {rule} {broken[rule]}")
print(f"rules broken: {len(broken)}")
