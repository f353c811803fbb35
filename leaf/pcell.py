# Leaf cells from the SG13_dev PCells

import json
import os
import re
import sys
from fractions import Fraction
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
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
NWELL = (31, 0)
POLYRES = (128, 0)
MIM = (36, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
CUT_LAYERS = [CONT, (19, 0), (29, 0), (49, 0), (66, 0), VMIM]

PARAMETER_TYPES = {
    int: pya.PCellParameterDeclaration.TypeInt,
    str: pya.PCellParameterDeclaration.TypeString,
}


class LeafError(Exception):
    pass


# MOS limits in nm, the kit's Wmin and Lmin
MOS_MIN_WIDTH = 150
MOS_MIN_LENGTH = 130

# Finger width under which the MOS PCells pad each Cont column
MOS_PAD_WIDTH = 300


class NameField(NamedTuple):
    parameter: str
    pattern: str
    placeholder: str
    value: Callable


def length_value(text):
    # Turn the name's 0u5 into the PCell's 0.5u
    whole, fraction = text.split("u")
    return f"{whole}.{fraction}u" if fraction else f"{whole}u"


def nanometres(value):
    return Fraction(value[:-1]) * 1000


def count_field(parameter, value):
    return NameField(parameter, "[1-9][0-9]*", "N", value)


def length_field(parameter):
    return NameField(parameter, "0u[0-9]*[1-9]|[1-9][0-9]*u(?:[0-9]*[1-9])?", "XuY", length_value)


class Device(NamedTuple):
    model: str
    terminals: tuple
    name_fields: tuple
    fixed_parameters: dict
    terminal_rule: Callable
    size_rule: Callable = None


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


def rectangles(region, layer, leaf):
    # Merge first, since the pmos PCell draws each pin shape twice
    found = []
    for polygon in region.each_merged():
        if not polygon.is_box():
            raise LeafError(f"leaf {leaf}: {layer[0]}/{layer[1]} shape {polygon} is not a rectangle")
        found.append(polygon.bbox())
    return sorted(found, key=lambda box: (box.left, box.bottom))


def npn13G2_terminals(layout, cell, leaf, parameters):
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


def mos_terminals(layout, cell, leaf, parameters):
    fingers = int(parameters["ng"])

    # Take the Metal1 over each Cont column of the Activ, sources and drains in turn
    contacts = layer_region(layout, cell, CONT).inside(layer_region(layout, cell, ACTIV))
    metal = layer_region(layout, cell, METAL1).interacting(contacts)
    strips = rectangles(metal, METAL1, leaf)
    if len(strips) != fingers + 1:
        raise LeafError(
            f"leaf {leaf}: {len(strips)} source and drain strips for ng = {fingers}, "
            f"expected ng + 1 = {fingers + 1}"
        )

    # Take one GatPoly rectangle per finger
    gates = rectangles(layer_region(layout, cell, GATPOLY), GATPOLY, leaf)
    if len(gates) != fingers:
        raise LeafError(
            f"leaf {leaf}: terminal g counts {len(gates)} GatPoly fingers for ng = {fingers}, "
            "expected one per finger"
        )
    return {
        "d": [(METAL1, box) for box in strips[1::2]],
        "g": [(GATPOLY, box) for box in gates],
        "s": [(METAL1, box) for box in strips[0::2]],
    }


def nmos_terminals(layout, cell, leaf, parameters):
    terminals = mos_terminals(layout, cell, leaf, parameters)

    # Take the Activ box that the gates cross, leaving out the pads of a narrow finger
    gates = layer_region(layout, cell, GATPOLY)
    bodies = {}
    for box in layer_boxes(layout, cell, ACTIV):
        if not pya.Region(box).overlapping(gates).is_empty():
            bodies[(box.left, box.bottom, box.right, box.top)] = box
    terminals["b"] = [(ACTIV, bodies[key]) for key in sorted(bodies)]
    return terminals


def pmos_terminals(layout, cell, leaf, parameters):
    terminals = mos_terminals(layout, cell, leaf, parameters)
    wells = rectangles(layer_region(layout, cell, NWELL), NWELL, leaf)
    terminals["b"] = [(NWELL, box) for box in wells]
    return terminals


def mos_size(leaf, parameters):
    fingers = int(parameters["ng"])
    finger = nanometres(parameters["w"]) / fingers
    length = nanometres(parameters["l"])

    # Refuse what the PCell would floor to its grid or draw below the kit's minimum
    for quantity, value in (("finger width w/ng", finger), ("length l", length)):
        if value % GRID:
            raise LeafError(
                f"leaf {leaf}: {quantity} = {float(value):.6g} nm is off the {GRID} nm grid, "
                "the PCell would draw it shorter"
            )
    if finger < MOS_MIN_WIDTH:
        raise LeafError(f"leaf {leaf}: finger width w/ng = {finger} nm is under Wmin = {MOS_MIN_WIDTH} nm")
    if length < MOS_MIN_LENGTH:
        raise LeafError(f"leaf {leaf}: length l = {length} nm is under Lmin = {MOS_MIN_LENGTH} nm")

    # Refuse a narrow finger off the 10 nm grid, since the PCell floors the two margins
    # of its 300 nm pad to 5 nm and leaves no room for a row of Cont
    if finger < MOS_PAD_WIDTH and finger % (2 * GRID):
        raise LeafError(
            f"leaf {leaf}: finger width w/ng = {finger} nm is under {MOS_PAD_WIDTH} nm and "
            f"no multiple of {2 * GRID} nm, the PCell would draw it without contacts"
        )


# rppd limits in nm, the kit's Rppd.a width and the PCell's Lmin
RPPD_MIN_WIDTH = 500
RPPD_MIN_LENGTH = 500


def rppd_terminals(layout, cell, leaf, parameters):
    # Take the Metal1 over each end's Cont, below the body's centre as 1 and above it as 2
    contacts = layer_region(layout, cell, CONT).inside(layer_region(layout, cell, GATPOLY))
    ends = rectangles(layer_region(layout, cell, METAL1).interacting(contacts), METAL1, leaf)
    centre = cell.bbox().center().y
    terminals = {
        "1": [(METAL1, box) for box in ends if box.center().y < centre],
        "2": [(METAL1, box) for box in ends if box.center().y > centre],
    }

    # Take the body as the substrate terminal, which the kit's LVS ties to the well under it
    terminals["bn"] = [(POLYRES, box) for box in rectangles(layer_region(layout, cell, POLYRES), POLYRES, leaf)]
    return terminals


def rppd_size(leaf, parameters):
    # Refuse what the PCell would silently widen or lengthen to its minimum
    for quantity, value, least in (
        ("width w", nanometres(parameters["w"]), RPPD_MIN_WIDTH),
        ("length l", nanometres(parameters["l"]), RPPD_MIN_LENGTH),
    ):
        if value % GRID:
            raise LeafError(f"leaf {leaf}: {quantity} = {float(value):.6g} nm is off the {GRID} nm grid")
        if value < least:
            raise LeafError(f"leaf {leaf}: {quantity} = {value} nm is under the minimum of {least} nm")


# MIM limits in nm and nm2, the kit's MIM.a, MIM.f and MIM.g
MIM_MIN_WIDTH = 1140
MIM_MIN_AREA = 1_300_000
MIM_MAX_AREA = 5_625_000_000


def cmim_terminals(layout, cell, leaf, parameters):
    # Take the TopMetal1 that reaches the MIM through Vmim, and the Metal5 under the MIM
    mim = layer_region(layout, cell, MIM)
    vias = layer_region(layout, cell, VMIM) & mim
    top = layer_region(layout, cell, TOPMETAL1).interacting(vias)
    bottom = layer_region(layout, cell, METAL5).covering(mim)
    return {
        "PLUS": [(TOPMETAL1, box) for box in rectangles(top, TOPMETAL1, leaf)],
        "MINUS": [(METAL5, box) for box in rectangles(bottom, METAL5, leaf)],
    }


def cmim_size(leaf, parameters):
    width, length = nanometres(parameters["w"]), nanometres(parameters["l"])

    # Refuse what the kit's MIM rules forbid, since the PCell draws it anyway
    for quantity, value in (("width w", width), ("length l", length)):
        if value % GRID:
            raise LeafError(f"leaf {leaf}: {quantity} = {float(value):.6g} nm is off the {GRID} nm grid")
        if value < MIM_MIN_WIDTH:
            raise LeafError(f"leaf {leaf}: {quantity} = {value} nm is under MIM.a = {MIM_MIN_WIDTH} nm")
    area = width * length
    if area < MIM_MIN_AREA:
        raise LeafError(f"leaf {leaf}: area {area / 1e6:.4g} um2 is under MIM.f = {MIM_MIN_AREA / 1e6:.4g} um2")
    if area > MIM_MAX_AREA:
        raise LeafError(f"leaf {leaf}: area {area / 1e6:.6g} um2 is over MIM.g = {MIM_MAX_AREA / 1e6:.6g} um2")


# The MOS PCells take w, l and ng as the sg13_lv models do, w being the total of all fingers
DEVICES = {
    "npn13G2": Device(
        model="npn13G2",
        terminals=("c", "b", "e", "bn"),
        name_fields=(count_field("Nx", int),),
        fixed_parameters={"le": "0.9u", "we": "0.07u"},
        terminal_rule=npn13G2_terminals,
    ),
    "nmos": Device(
        model="sg13_lv_nmos",
        terminals=("d", "g", "s", "b"),
        name_fields=(length_field("w"), length_field("l"), count_field("ng", str)),
        fixed_parameters={},
        terminal_rule=nmos_terminals,
        size_rule=mos_size,
    ),
    "pmos": Device(
        model="sg13_lv_pmos",
        terminals=("d", "g", "s", "b"),
        name_fields=(length_field("w"), length_field("l"), count_field("ng", str)),
        fixed_parameters={},
        terminal_rule=pmos_terminals,
        size_rule=mos_size,
    ),
    # A straight rppd, b = 0, so that l is the drawn body length
    "rppd": Device(
        model="rppd",
        terminals=("1", "2", "bn"),
        name_fields=(length_field("w"), length_field("l")),
        fixed_parameters={"b": "0"},
        terminal_rule=rppd_terminals,
        size_rule=rppd_size,
    ),
    "cmim": Device(
        model="cap_cmim",
        terminals=("PLUS", "MINUS"),
        name_fields=(length_field("w"), length_field("l")),
        fixed_parameters={},
        terminal_rule=cmim_terminals,
        size_rule=cmim_size,
    ),
}


def parse_leaf(leaf):
    # Read the PCell name, then one value per name field
    pcell = leaf.split("_")[0]
    if pcell not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise LeafError(f"leaf {leaf}: unknown PCell {pcell}, known are {known}")
    device = DEVICES[pcell]
    pattern = re.escape(pcell) + "".join(
        f"_{field.parameter.lower()}({field.pattern})" for field in device.name_fields
    )
    match = re.fullmatch(pattern, leaf)
    if match is None:
        form = pcell + "".join(
            f"_{field.parameter.lower()}{field.placeholder}" for field in device.name_fields
        )
        if "XuY" in form:
            form += ", where XuY is X.Y um (w0u5 is w = 0.5u)"
        raise LeafError(f"leaf {leaf}: name does not parse, expected {form}")
    parameters = {
        field.parameter: field.value(text) for field, text in zip(device.name_fields, match.groups())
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
    if device.size_rule:
        device.size_rule(leaf, parameters)
    layout, cell = make_flat_cell(leaf, pcell, parameters)
    if edit:
        run_edit(edit, layout, cell)
    check_grid(leaf, layout, cell)
    boundary = cell.bbox()

    # Read the terminals in model order
    terminals = device.terminal_rule(layout, cell, leaf, parameters)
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
