# Leaf cells from the SG13_dev PCells

import json
import os
import re
import sys
from typing import Callable, NamedTuple

import pya

USAGE = (
    "usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout "
    "klayout -zz -r leaf/pcell.py -rd name=LEAF -rd out=DIR [-rd edit=FILE], "
    "where FILE is a hook for tests, a KLayout Python file run on the flattened cell "
    "with layout and cell bound, before the terminals are read"
)

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DATABASE_UNIT = 0.001
GRID = 5

TEXT = (63, 0)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
CUT_LAYERS = [CONT, (19, 0), (29, 0), (49, 0), (66, 0)]

PARAMETER_TYPES = {
    int: pya.PCellParameterDeclaration.TypeInt,
    str: pya.PCellParameterDeclaration.TypeString,
}


class LeafError(Exception):
    pass


class Device(NamedTuple):
    model: str
    terminals: tuple
    name_parameters: tuple
    fixed_parameters: dict
    terminal_rule: Callable


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.shapes(index))


def layer_boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.box for shape in cell.shapes(index).each() if shape.is_box()]


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each(pya.Shapes.STexts):
        text = shape.text
        found.setdefault(text.string, []).append(pya.Point(text.x, text.y))
    return found


def ring_rectangles(polygon):
    # Split a rectangular ring into bottom, top, left and right
    outer = polygon.bbox()
    if polygon.holes() != 1 or not pya.Polygon(outer).is_box():
        return None
    inner = pya.Polygon(list(polygon.each_point_hole(0))).bbox()
    rectangles = [
        pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        pya.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    if not (pya.Region(polygon) ^ pya.Region(rectangles)).is_empty():
        return None
    return rectangles


def npn13G2_terminals(layout, cell, leaf):
    terminals = {}

    # Take the metal under each terminal text
    texts = labels(layout, cell, TEXT)
    metal = [(layer, box) for layer in (METAL1, METAL2) for box in layer_boxes(layout, cell, layer)]
    metal.sort(key=lambda item: (item[0], item[1].left, item[1].bottom))
    for terminal in ("c", "b", "e"):
        points = texts.get(terminal.upper(), [])
        terminals[terminal] = [
            (layer, box) for layer, box in metal if any(box.contains(point) for point in points)
        ]

    # Find the substrate ring, pSD Activ without Cont or Metal1
    activ = layer_region(layout, cell, ACTIV)
    ring = activ.interacting(layer_region(layout, cell, PSD))
    ring = ring.not_interacting(layer_region(layout, cell, CONT))
    ring = ring.not_interacting(layer_region(layout, cell, METAL1))
    terminals["bn"] = []
    for polygon in ring.each_merged():
        rectangles = ring_rectangles(polygon)
        if rectangles is None:
            raise LeafError(f"leaf {leaf}: substrate ring {polygon} is not a rectangular ring")
        terminals["bn"] += [(ACTIV, box) for box in rectangles]
    return terminals


DEVICES = {
    "npn13G2": Device(
        model="npn13G2",
        terminals=("c", "b", "e", "bn"),
        name_parameters=("Nx",),
        fixed_parameters={"le": "0.9u", "we": "0.07u"},
        terminal_rule=npn13G2_terminals,
    ),
}


def parse_leaf(leaf):
    # Read the PCell name, then one integer per name parameter
    pcell = leaf.split("_")[0]
    if pcell not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise LeafError(f"leaf {leaf}: unknown PCell {pcell}, known are {known}")
    device = DEVICES[pcell]
    pattern = re.escape(pcell) + "".join(
        f"_{parameter.lower()}([1-9][0-9]*)" for parameter in device.name_parameters
    )
    match = re.fullmatch(pattern, leaf)
    if match is None:
        form = pcell + "".join(f"_{parameter.lower()}N" for parameter in device.name_parameters)
        raise LeafError(f"leaf {leaf}: name does not parse, expected {form}")
    parameters = {
        parameter: int(value) for parameter, value in zip(device.name_parameters, match.groups())
    }
    parameters.update(device.fixed_parameters)
    return pcell, device, parameters


def check_declaration(leaf, pcell, parameters):
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise LeafError(
            f"leaf {leaf}: library {LIBRARY} is not loaded, "
            "KLAYOUT_PATH must name the kit's KLayout folder"
        )
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise LeafError(f"leaf {leaf}: library {LIBRARY} has no PCell {pcell}")

    # Refuse a misspelt or mistyped parameter, since create_cell ignores unknown names
    declared = {parameter.name: parameter.type for parameter in declaration.get_parameters()}
    for key, value in parameters.items():
        if declared.get(key) != PARAMETER_TYPES[type(value)]:
            raise LeafError(
                f"leaf {leaf}: PCell {pcell} has no {type(value).__name__} parameter {key}"
            )


def make_flat_cell(leaf, pcell, parameters):
    layout = pya.Layout()
    layout.dbu = DATABASE_UNIT
    layout.technology_name = TECHNOLOGY

    # Place the PCell in the leaf cell and flatten it
    variant = layout.create_cell(pcell, LIBRARY, parameters)
    if variant is None:
        raise LeafError(f"leaf {leaf}: PCell {pcell} of {LIBRARY} cannot be made")
    cell = layout.create_cell(leaf)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    if cell.bbox().empty():
        raise LeafError(f"leaf {leaf}: PCell {pcell} of {LIBRARY} drew nothing")
    return layout, cell


def run_edit(path, layout, cell):
    if not os.path.isfile(path):
        raise LeafError(f"edit file {path} not found")
    with open(path) as source:
        code = compile(source.read(), path, "exec")
    exec(code, {"pya": pya, "layout": layout, "cell": cell})


def check_grid(leaf, layout, cell):
    # Skip texts: the PCell places its E label at y = -7 nm
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(pya.Shapes.SAll - pya.Shapes.STexts):
            polygon = shape.polygon
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            for point in points:
                if point.x % GRID or point.y % GRID:
                    layer = layout.get_info(index)
                    raise LeafError(
                        f"leaf {leaf}: {layer} shape at {point} is off the {GRID} nm grid"
                    )
    box = cell.bbox()
    if any(value % GRID for value in (box.left, box.bottom, box.right, box.top)):
        raise LeafError(f"leaf {leaf}: boundary {box} is off the {GRID} nm grid")


def split_runs(values):
    # Cut sorted values into maximal runs of one nonzero step, from the left
    runs = []
    start = 0
    while start < len(values):
        end = start + 1
        step = values[end] - values[start] if end < len(values) else 0
        while end < len(values) and step and values[end] - values[end - 1] == step:
            end += 1
        runs.append((values[start], step, end - start))
        start = end
    return runs


def find_grids(corners):
    # Join the runs of each row, then stack equal runs into columns
    rows = {}
    for x, y in corners:
        rows.setdefault(y, []).append(x)
    stacks = {}
    for y, xs in rows.items():
        for run in split_runs(sorted(xs)):
            stacks.setdefault(run, []).append(y)
    grids = []
    for (x, x_step, columns), ys in sorted(stacks.items()):
        for y, y_step, rows_count in split_runs(sorted(ys)):
            grids.append((x, y, x_step, y_step, columns, rows_count))
    return grids


def array_cuts(layout, cell):
    arrays = 0
    for layer in CUT_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue

        # Group the cut boxes by size
        shapes = cell.shapes(index)
        by_size = {}
        for shape in shapes.each(pya.Shapes.SBoxes):
            box = shape.box
            by_size.setdefault((box.width(), box.height()), []).append(shape)

        for (width, height), members in sorted(by_size.items()):
            by_corner = {}
            for shape in members:
                by_corner.setdefault((shape.box.left, shape.box.bottom), []).append(shape)
            corners = [corner for corner, found in by_corner.items() for _ in found]
            for x, y, x_step, y_step, columns, rows_count in find_grids(corners):
                if columns * rows_count < 2:
                    continue

                # Make the one-cut cell once per layer and size
                name = f"cut_{layer[0]}_{layer[1]}_{width}x{height}"
                child = layout.cell(name)
                if child is None:
                    child = layout.create_cell(name)
                    child.shapes(index).insert(pya.Box(0, 0, width, height))

                # Give a single column or row a nonzero step, so that no AREF has a null vector
                column_vector = pya.Vector(x_step if columns > 1 else width, 0)
                row_vector = pya.Vector(0, y_step if rows_count > 1 else height)
                cell.insert(
                    pya.CellInstArray(
                        child.cell_index(),
                        pya.Trans(pya.Vector(x, y)),
                        column_vector,
                        row_vector,
                        columns,
                        rows_count,
                    )
                )
                arrays += 1

                # Remove the cuts that the array now draws
                for column in range(columns):
                    for row in range(rows_count):
                        corner = (x + column * x_step, y + row * y_step)
                        shapes.erase(by_corner[corner].pop())
    return arrays


def pin_table(leaf, pcell, device, parameters, boundary, terminals):
    # Keep each terminal's shapes on one line
    head = {
        "leaf": leaf,
        "pcell": pcell,
        "model": device.model,
        "params": {key: str(value) for key, value in parameters.items()},
        "boundary": [boundary.left, boundary.bottom, boundary.right, boundary.top],
    }
    lines = ["{"]
    lines += [f"  {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    lines.append('  "terminals": {')
    entries = []
    for terminal in device.terminals:
        shapes = [
            {"layer": list(layer), "box": [box.left, box.bottom, box.right, box.top]}
            for layer, box in terminals[terminal]
        ]
        entries.append(f"    {json.dumps(terminal)}: {json.dumps(shapes)}")
    lines.append(",\n".join(entries))
    lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def build(leaf, out, edit):
    pcell, device, parameters = parse_leaf(leaf)
    check_declaration(leaf, pcell, parameters)
    layout, cell = make_flat_cell(leaf, pcell, parameters)
    if edit:
        run_edit(edit, layout, cell)
    check_grid(leaf, layout, cell)
    boundary = cell.bbox()

    # Read the terminals in model order
    terminals = device.terminal_rule(layout, cell, leaf)
    for terminal in device.terminals:
        if not terminals.get(terminal):
            raise LeafError(f"leaf {leaf}: terminal {terminal} of {device.model} has no shape")

    arrays = array_cuts(layout, cell)
    if len(layout.top_cells()) != 1:
        raise LeafError(f"leaf {leaf}: layout has {len(layout.top_cells())} top cells")

    # Write both files, without time stamps so that a rebuild is identical
    os.makedirs(out, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    gds = os.path.join(out, f"{leaf}.gds")
    layout.write(gds, options)
    pins = os.path.join(out, f"{leaf}.pins.json")
    with open(pins, "w") as table:
        table.write(pin_table(leaf, pcell, device, parameters, boundary, terminals))
    print(f"pcell.py: wrote {gds} and {pins}, terminals {' '.join(device.terminals)}, cut arrays {arrays}")


try:
    if not globals().get("name") or not globals().get("out"):
        raise LeafError(USAGE)
    build(name, out, globals().get("edit"))
except LeafError as error:
    sys.stderr.write(f"pcell.py: {error}\n")
    sys.exit(1)
