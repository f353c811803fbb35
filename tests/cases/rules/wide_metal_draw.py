# Hand-drawn cases for the wide-metal tests
#
# test_wide_metal.py runs this as $PYTHON_EXE wide_metal_draw.py CASES.json OUT_DIR and gets
# OUT_DIR/CELL.gds for each case. A case names its cell and lists shapes in nm, each on a layer
# named as in the kit's layer table (Metal1 to Metal5, TopMetal2, IND, or Activ), as a box
# [left, bottom, right, top] or a list of points. A case may give its database unit in um as
# dbu, write a second top cell with second_top true, or write a GDS without any cell with
# empty true.

import json
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def outline(shape):
    if "box" in shape:
        return db.Polygon(db.Box(*shape["box"]))
    return db.Polygon([db.Point(x, y) for x, y in shape["points"]])


def draw(case, out):
    layout = db.Layout()
    layout.dbu = case.get("dbu", 0.001)
    if not case.get("empty"):
        top = layout.create_cell(case["cell"])
        for shape in case["shapes"]:
            name = shape["layer"]
            if name not in LAYERS:
                raise SystemExit(f"{case['cell']}: unknown layer {name}, expected one of {', '.join(LAYERS)}")
            top.shapes(layout.layer(*LAYERS[name])).insert(outline(shape))
        if case.get("second_top"):
            stray = layout.create_cell(f"{case['cell']}_stray")
            stray.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(out / f"{case['cell']}.gds"))


def main():
    cases_path, out_dir = sys.argv[1:3]
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    with open(cases_path) as cases_file:
        cases = json.load(cases_file)["cases"]
    for case in cases:
        draw(case, out)
    print(f"wide_metal_draw.py: {len(cases)} cases in {out}")


main()
