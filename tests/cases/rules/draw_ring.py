# Hand-drawn guard ring cases for the ring check tests
#
# test_rings.py runs this as $PYTHON_EXE draw_ring.py CASE.json OUT.gds. CASE.json names the cell,
# the outer box of its ring, the unit origins, the sides that carry contacts, and the edits that
# make a fault: boxes cut out of a ring layer, and shapes added to the ring cell or the top cell.
# The ring is drawn as latisk draws it, four rectangles a layer with the bottom and top full length,
# and each side's contacts as one array reference of a one-cut cell.

import json
import sys

import klayout.db as db

LEAF = "npn13G2_nx1"
LEAF_BOX = (-3350, -3330, 3350, 3780)
EMITTER_BOX = (-925, -785, 925, 770)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
WIDTH = 500
ENCLOSURE = 200
CUT = 160
CUT_PITCH = 340
CUT_MARGIN = 120
SIDES = ("bottom", "top", "left", "right")


def ring_boxes(left, bottom, right, top, width):
    return {
        "bottom": db.Box(left, bottom, right, bottom + width),
        "top": db.Box(left, top - width, right, top),
        "left": db.Box(left, bottom + width, left + width, top - width),
        "right": db.Box(right - width, bottom + width, right, top - width),
    }


case_path, gds_path = sys.argv[1:3]
with open(case_path) as case_file:
    case = json.load(case_file)
name = case["cell"]

layout = db.Layout()
layout.dbu = 0.001

# Draw the leaf and its role cell
leaf = layout.create_cell(LEAF)
leaf.shapes(layout.layer(*METAL1)).insert(db.Box(*LEAF_BOX))
leaf.shapes(layout.layer(*ACTIV)).insert(db.Box(*EMITTER_BOX))
role = layout.create_cell(f"{name}_unit_a")
role.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))

# Place the units
top = layout.create_cell(name)
for x, y in case["units"]:
    top.insert(db.CellInstArray(role.cell_index(), db.Trans(x, y)))

# Draw the ring less its cut-out boxes
if case.get("ring", True):
    ring = layout.create_cell(f"{name}_guard_ring")
    left, bottom, right, top_edge = case["outer"]
    layers = {
        ACTIV: ring_boxes(left, bottom, right, top_edge, WIDTH),
        METAL1: ring_boxes(left, bottom, right, top_edge, WIDTH),
        PSD: ring_boxes(left - ENCLOSURE, bottom - ENCLOSURE, right + ENCLOSURE, top_edge + ENCLOSURE, WIDTH + 2 * ENCLOSURE),
    }
    for layer, boxes in layers.items():
        removed = db.Region()
        for edit in case.get("remove", []):
            if tuple(edit["layer"]) == layer:
                removed.insert(db.Box(*edit["box"]))
        shapes = ring.shapes(layout.layer(*layer))
        for box in boxes.values():
            for polygon in (db.Region(box) - removed).each():
                shapes.insert(polygon.bbox() if polygon.is_box() else polygon)

    # Place a row of cuts along each side that carries contacts
    sides = case.get("contacts", list(SIDES))
    if sides:
        cut = layout.create_cell(f"cut_{CONT[0]}_{CONT[1]}_{CUT}x{CUT}")
        cut.shapes(layout.layer(*CONT)).insert(db.Box(0, 0, CUT, CUT))
    for side in sides:
        box = layers[ACTIV][side]
        along_x = side in ("bottom", "top")
        span = box.width() if along_x else box.height()
        count = (span - 2 * CUT_MARGIN - CUT) // CUT_PITCH + 1
        start = (span - (count - 1) * CUT_PITCH - CUT) // 2
        across = (WIDTH - CUT) // 2
        if along_x:
            origin = db.Trans(box.left + start, box.bottom + across)
            step, other = db.Vector(CUT_PITCH, 0), db.Vector(0, CUT_PITCH)
        else:
            origin = db.Trans(box.left + across, box.bottom + start)
            step, other = db.Vector(0, CUT_PITCH), db.Vector(CUT_PITCH, 0)
        ring.insert(db.CellInstArray(cut.cell_index(), origin, step, other, count, 1))

    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

# Add the shapes of the case
for edit in case.get("add", []):
    target = ring if edit.get("cell") == "ring" else top
    target.shapes(layout.layer(*edit["layer"])).insert(db.Box(*edit["box"]))

layout.write(gds_path)
print(f"draw_ring.py: wrote {gds_path} with {len(case['units'])} units")
