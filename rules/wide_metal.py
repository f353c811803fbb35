# Wide-metal spacing check of built cells
#
# The check follows the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR as ihp-sg13g2.drc defines them
# (rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc and 5_25_topmetal2.drc), with the values of
# sg13g2_tech_default.json and the layers of the kit's layer table sg13g2.lyp.
#
# A wide part is what is left of a layer after shrinking it by half the rule's width and growing it
# back, so a line exactly as wide as the rule is not wide. TopMetal2 under IND has no wide part.
# The space is the Euclidean distance from a wide edge to any facing edge of the same layer with no
# metal between, whatever the net, across a notch of one shape too. The run is the projected length
# of one edge on the other, and the rule applies from 1 nm over the rule's run.
#
# The deck checks the layer against its wide part with sep, and there a wide edge lying on the other
# edge shields it, so the deck misses spaces between two wide parts and notches. This check takes
# every facing pair from one space check of the layer and keeps the pairs beside a wide edge.

import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from gds_input import CheckError, read_layout

PROGRAM = "wide_metal.py"
TECH = Path("ihp-sg13g2", "libs.tech", "klayout", "tech")
RULE_VALUES = TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
LAYER_TABLE = TECH / "sg13g2.lyp"

# Rule, layer, keys of space, width and run, and the layer whose area has no wide part
RULES = [
    ("M1.e", "Metal1", "M1_e", "M1_e_w", "M1_e_cr", None),
    ("M1.f", "Metal1", "M1_f", "M1_f_w", "M1_f_cr", None),
    *[(f"M{n}.e", f"Metal{n}", "Mn_e", "Mn_e_w", "Mn_e_cr", None) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", "Mn_f", "Mn_f_w", "Mn_f_cr", None) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr", "IND"),
]
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2", "IND")

# The deck's projection_limits(run + 0.001.um, nil)
RUN_MARGIN = 0.001

# Spaces are reported up to this many times the rule's space
SEARCH = 2

# Violations printed for each rule of a cell
SHOWN = 10

USAGE = f"usage: $PYTHON_EXE rules/{PROGRAM} CELL.gds [CELL.gds ...]"


class Rule(NamedTuple):
    name: str
    layer: str
    space: float
    width: float
    run: float
    exclude: str


class Space(NamedTuple):
    space: float
    run: float
    place: tuple


class Measured(NamedTuple):
    rule: Rule
    smallest: Space
    violations: list


class Result(NamedTuple):
    cell: str
    measured: list


def progress(text):
    print(f"{PROGRAM}: {text}", flush=True)


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def read_rules():
    path = kit_root() / RULE_VALUES
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except OSError as error:
        raise CheckError(f"{path}: cannot read the kit's rule values ({error.strerror})")
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: no drc_rules in the kit's rule values ({error})")

    # Take each rule's space, width and run in um
    rules = []
    for name, layer, space_key, width_key, run_key, exclude in RULES:
        figures = []
        for key in (space_key, width_key, run_key):
            value = values.get(key) if isinstance(values, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise CheckError(f"{path}: drc_rules.{key} = {value!r} is not a length in um")
            figures.append(float(value))
        rules.append(Rule(name, layer, *figures, exclude))
    return path, rules


def read_layers():
    path = kit_root() / LAYER_TABLE
    try:
        root = ElementTree.fromstring(path.read_bytes())
    except OSError as error:
        raise CheckError(f"{path}: cannot read the kit's layer table ({error.strerror})")
    except ElementTree.ParseError as error:
        raise CheckError(f"{path}: the kit's layer table does not parse ({error})")

    # Find NAME.drawing with its source L/D
    found = {}
    for entry in root.iter():
        name, source = entry.findtext("name"), entry.findtext("source")
        if name is None or source is None or not name.endswith(".drawing"):
            continue
        layer = name.removesuffix(".drawing")
        if layer not in LAYERS:
            continue
        numbers = source.split("@")[0].split("/")
        if len(numbers) != 2 or not all(number.isdigit() for number in numbers):
            raise CheckError(f"{path}: {name} has the source {source!r}, not LAYER/DATATYPE")
        pair = (int(numbers[0]), int(numbers[1]))
        if found.setdefault(layer, pair) != pair:
            raise CheckError(f"{path}: {name} is listed as {found[layer][0]}/{found[layer][1]} and as {source}")
    missing = [f"{layer}.drawing" for layer in LAYERS if layer not in found]
    if missing:
        raise CheckError(f"{path}: the kit's layer table has no {', '.join(missing)}")
    return path, found


def units(layout, value, what, cell):
    # Refuse a length that the database unit cannot hold exactly
    count = value / layout.dbu
    if abs(count - round(count)) > 1e-6:
        raise CheckError(f"{cell}: {what} of {value:g} um is no whole number of the {layout.dbu:g} um database unit, it cannot be measured")
    return round(count)


def direction(edge):
    step = math.gcd(abs(edge.dx()), abs(edge.dy()))
    return edge.dx() // step, edge.dy() // step


def skewed(region):
    # Find an edge at an angle that is no multiple of 45 degrees
    for edge in region.edges().each():
        if edge.dx() and edge.dy() and abs(edge.dx()) != abs(edge.dy()):
            return edge
    return None


def line_key(edge):
    ux, uy = direction(edge)
    return ux, uy, ux * edge.p1.y - uy * edge.p1.x


def along(point, ux, uy):
    return ux * point.x + uy * point.y


def interval(edge, ux, uy):
    first, second = along(edge.p1, ux, uy), along(edge.p2, ux, uy)
    return min(first, second), max(first, second)


def index_edges(region):
    # Group the wide part's edges by their direction and line
    lines = {}
    for edge in region.edges().each():
        if edge.length() > 0:
            lines.setdefault(line_key(edge), []).append(edge)
    return lines


def on_line(lines, edge):
    # Take the wide edges of the same direction on the edge's line, or one unit off it where sizing rounded
    ux, uy, offset = line_key(edge)
    return [wide for shift in (-1, 0, 1) for wide in lines.get((ux, uy, offset + shift), [])]


def projected(onto, edge):
    # Length of the projection of edge on onto, within onto
    dx, dy = onto.dx(), onto.dy()
    length = math.hypot(dx, dy)
    ux, uy = dx / length, dy / length
    start = onto.p1.x * ux + onto.p1.y * uy
    first = edge.p1.x * ux + edge.p1.y * uy
    second = edge.p2.x * ux + edge.p2.y * uy
    return max(0.0, min(start + length, max(first, second)) - max(start, min(first, second)))


def point_at(edge, ux, uy, position):
    # Point of an edge of direction (ux, uy) where along() gives position
    scale = (position - along(edge.p1, ux, uy)) / (ux * ux + uy * uy)
    return db.DPoint(edge.p1.x + scale * ux, edge.p1.y + scale * uy)


def facing(side, other, wide, dbu):
    """Spaces from the wide edges on side to other, with their runs and places in um"""
    ux, uy = direction(side)
    low, high = interval(side, ux, uy)
    found = []
    for edge in on_line(wide, side):
        start, end = interval(edge, ux, uy)
        first, last = max(low, start), min(high, end)
        if last <= first:
            continue

        # Measure from the part of the wide edge that lies on the metal edge
        part = db.DEdge(point_at(side, ux, uy, first), point_at(side, ux, uy, last))
        target = db.DEdge(db.DPoint(other.p1.x, other.p1.y), db.DPoint(other.p2.x, other.p2.y))
        space = db.DEdgePair(part, target).distance()
        run = max(projected(edge, other), projected(other, edge))

        # Place the space at the middle of the overlap of the two edges
        begin, finish = interval(other, ux, uy)
        overlap = (max(first, begin), min(last, finish))
        if overlap[1] > overlap[0] and direction(other) == (-ux, -uy):
            middle = (overlap[0] + overlap[1]) / 2
            near, far = point_at(side, ux, uy, middle), point_at(other, -ux, -uy, -middle)
            place = ((near.x + far.x) / 2, (near.y + far.y) / 2)
        else:
            box = db.DEdgePair(part, target).bbox()
            place = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
        key = (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y, other.p1.x, other.p1.y, other.p2.x, other.p2.y)
        found.append((key, Space(space * dbu, run * dbu, (place[0] * dbu, place[1] * dbu))))
    return found


def measure(layout, rule, regions, cell):
    metal = regions[rule.layer]
    if metal.is_empty():
        return f"does not apply, no {rule.layer}", None
    half = units(layout, rule.width / 2, f"half the width of {rule.name}", cell)
    space = units(layout, rule.space, f"the space of {rule.name}", cell)

    # Find the wide part as the deck does
    source = metal - regions[rule.exclude] if rule.exclude else metal
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return f"does not apply, no {rule.layer} wider than {rule.width:g} um", None
    lines = index_edges(wide)

    # Take every facing pair of metal edges and keep those beside a wide edge over the run
    pairs = metal.space_check(SEARCH * space, whole_edges=True, metrics=db.Metrics.Euclidian, shielded=True)
    spaces = {}
    for pair in pairs.each():
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for key, found in facing(side, other, lines, layout.dbu):
                if found.run >= rule.run + RUN_MARGIN - 1e-9 and (key not in spaces or found.space < spaces[key].space):
                    spaces[key] = found
    count = wide.count()
    if not spaces:
        return f"space = none under {SEARCH * rule.space:g} um beside {count} wide part{'s' if count != 1 else ''}", None

    # Count a space between two wide edges once, though each side finds it
    unique = {}
    for found in spaces.values():
        spot = (round(found.place[0], 3), round(found.place[1], 3), round(found.space, 4))
        if spot not in unique or found.run > unique[spot].run:
            unique[spot] = found
    ordered = sorted(unique.values(), key=lambda found: (found.space, found.place))
    violations = [found for found in ordered if found.space < rule.space - 1e-9]
    return None, Measured(rule, ordered[0], violations)


def place(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def check_cell(path, rules, layers):
    progress(f"reading {path}")
    layout, top = read_layout(path)

    # Merge each layer of the rules over the whole hierarchy
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*layers[name])
        regions[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    present = [name for name in LAYERS if name != "IND" and not regions[name].is_empty()]
    if not present:
        names = ", ".join(f"{name} {layers[name][0]}/{layers[name][1]}" for name in LAYERS if name != "IND")
        raise CheckError(f"{top.name} ({path}): no shape on {names}, nothing to measure")
    progress(f"{top.name}: " + ", ".join(f"{name} {regions[name].count()} shapes" for name in present))

    # Refuse edges that the rules' sizing and projection do not measure alike
    for name in present:
        edge = skewed(regions[name])
        if edge is not None:
            angle = math.degrees(math.atan2(edge.dy(), edge.dx()))
            middle = ((edge.p1.x + edge.p2.x) / 2 * layout.dbu, (edge.p1.y + edge.p2.y) / 2 * layout.dbu)
            raise CheckError(
                f"{top.name} ({path}): {name} has an edge at {angle:.2f} degrees at {place(middle)} um, "
                "no multiple of 45 degrees, which the check cannot measure"
            )

    # Measure every rule and print its smallest space
    measured = []
    for rule in rules:
        note, result = measure(layout, rule, regions, top.name)
        if result is None:
            print(f"{top.name} {rule.name} {note}, rule {rule.space:g} um", flush=True)
            continue
        smallest = result.smallest
        print(
            f"{top.name} {rule.name} space = {smallest.space:.3f} um at {place(smallest.place)} um, "
            f"run {smallest.run:.3f} um, rule {rule.space:g} um",
            flush=True,
        )
        for found in result.violations[:SHOWN]:
            print(
                f"  {top.name} {rule.name} violation: {found.space:.3f} um under {rule.space:g} um "
                f"over a run of {found.run:.3f} um at {place(found.place)} um"
            )
        if len(result.violations) > SHOWN:
            print(f"  {top.name} {rule.name} and {len(result.violations) - SHOWN} more violations")
        measured.append(result)

    # Sum up by the least margin to a rule
    if measured:
        least = min(measured, key=lambda result: result.smallest.space - result.rule.space)
        print(
            f"{top.name} wide_metal_space = {least.smallest.space:.3f} um against {least.rule.space:g} um "
            f"of {least.rule.name} at {place(least.smallest.place)} um",
            flush=True,
        )
    else:
        print(f"{top.name} wide_metal_space = none, no wide line has metal within reach", flush=True)
    return Result(top.name, measured)


def main():
    paths = [Path(argument) for argument in sys.argv[1:]]
    if not paths or any(argument.startswith("-") for argument in sys.argv[1:]):
        print(USAGE, file=sys.stderr)
        return 2

    current = "the set-up"
    try:
        rules_path, rules = read_rules()
        layers_path, layers = read_layers()
        progress(f"rule values from {rules_path}")
        progress(f"layers from {layers_path}: " + ", ".join(f"{name} {pair[0]}/{pair[1]}" for name, pair in layers.items()))
        for rule in rules:
            beside = f" outside {rule.exclude}" if rule.exclude else ""
            progress(f"{rule.name}: {rule.layer}{beside} wider than {rule.width:g} um, run over {rule.run:g} um, space {rule.space:g} um")
        progress(
            "wide parts by shrinking and growing by half the width, Euclidean space to any facing metal "
            "of the layer with nothing between, runs by projection, as ihp-sg13g2.drc defines them"
        )
        results = []
        for current in paths:
            results.append(check_cell(current, rules, layers))
    except CheckError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Exit 1 means a space under its rule, so a crash must not end with it
        print(f"{PROGRAM}: error: {current}: the check broke down ({type(error).__name__}: {error})", file=sys.stderr)
        return 2

    # Report the least margin over all cells
    measured = [(result.cell, found) for result in results for found in result.measured]
    if measured:
        cell, least = min(measured, key=lambda item: item[1].smallest.space - item[1].rule.space)
        print(f"worst: {cell} {least.rule.name} space = {least.smallest.space:.3f} um against {least.rule.space:g} um")
    else:
        progress(f"none of the {len(paths)} cells has a wide line with metal within reach")
    failed = [f"{cell} {found.rule.name}" for cell, found in measured if found.violations]
    if failed:
        print(f"{PROGRAM}: {', '.join(failed)} under the space of the rule", file=sys.stderr)
        return 1
    progress(f"{len(paths)} cells within the wide-metal rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
