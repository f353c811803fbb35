# Emitter strap resistance of the hbt_pair cells

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import numpy

from gds_input import CheckError, read_layout

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "strap_resistance.py"

METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
EMITTER_LABEL = "E"

UNIT_CURRENT = 10e-6
BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

PAIR_PORTS = ["CA", "BA", "CB", "BB", "E", "VSS"]
PARALLEL_PORTS = ["C", "B", "E", "VSS"]
# An hbt_mirror compares its groups at one base voltage, as a pair does
MIRROR_PORTS = ["IN", "OUT", "E", "VSS"]
RATIO_SPEC = "hbt_pair_ratio"

EXTRACT_TECH = Path("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
# Magic extraction variant of each resistance corner of the limits
RESISTANCE_VARIANTS = {"typ": "", "wcs": "hrhc", "bcs": "lrhc"}


class Limits(NamedTuple):
    path: Path
    corner: str
    temp: float
    res: str
    max_error: float


class Kit(NamedTuple):
    path: Path
    variant: str
    sheet: float
    via: float


class Device(NamedTuple):
    group: str
    plate: db.Box


class Crossing(NamedTuple):
    x: float
    cuts: int


class Result(NamedTuple):
    cell: str
    error: float
    worst_drop: float


def progress(text):
    print(f"{PROGRAM}: {text}", flush=True)


def read_limits(path):
    try:
        limits = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"{path}: cannot read the limits ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: the limits do not parse ({error})")

    # Take the coldest corner
    corners = limits.get("corner", [])
    if not corners or any(not isinstance(corner.get("temp"), (int, float)) for corner in corners):
        raise CheckError(f"{path}: every [[corner]] needs a temp")
    coldest = min(corners, key=lambda corner: corner["temp"])
    if "res" not in coldest:
        raise CheckError(f"{path}: the coldest corner {coldest.get('name', '?')} names no res corner")

    # Find the ratio limit
    specs = [spec for spec in limits.get("spec", []) if spec.get("name") == RATIO_SPEC]
    if len(specs) != 1 or not isinstance(specs[0].get("max"), (int, float)) or specs[0].get("unit") != "%":
        raise CheckError(f"{path}: expected one [[spec]] {RATIO_SPEC} with max in %")
    return Limits(path, coldest.get("name", "?"), float(coldest["temp"]), coldest["res"], float(specs[0]["max"]))


def read_kit(res):
    if res not in RESISTANCE_VARIANTS:
        raise CheckError(f"no Magic extraction variant for res = {res}, expected one of {', '.join(RESISTANCE_VARIANTS)}")
    variant = RESISTANCE_VARIANTS[res]
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / EXTRACT_TECH
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot read the Magic extraction rules ({error.strerror})")

    # Collect the values of the variant's blocks, in milliohm
    sheets, vias = [], []
    active = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            names = " ".join(words[1:])
            active = names == "*" or variant in re.findall(r"\((\w*)\)", names)
        elif active and words[0] == "resist" and len(words) >= 3 and words[1] == "(allm2)/metal2":
            sheets.append(words[2])
        elif active and words[:2] == ["contact", "via2"] and len(words) >= 3:
            vias.append(words[2])
    if len(sheets) != 1 or len(vias) != 1:
        raise CheckError(
            f"{path}: variant ({variant}) holds {len(sheets)} Metal2 sheet resistances "
            f"and {len(vias)} Via2 resistances, expected one of each"
        )
    try:
        return Kit(path, variant, float(sheets[0]) / 1000, float(vias[0]) / 1000)
    except ValueError:
        raise CheckError(f"{path}: Metal2 or Via2 resistance '{sheets[0]}', '{vias[0]}' is not a number")


def read_plate(path):
    try:
        pins = json.loads(path.read_text())
        boxes = [terminal["box"] for terminal in pins["terminals"]["e"] if terminal["layer"] == list(METAL2)]
    except OSError as error:
        raise CheckError(f"{path}: cannot read the pin table ({error.strerror})")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: the pin table does not parse ({error})")
    if len(boxes) != 1 or len(boxes[0]) != 4:
        raise CheckError(f"{path}: expected one Metal2 box of terminal e, found {len(boxes)}")
    return db.Box(*boxes[0])


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def find_devices(layout, top, leaf_dir):
    plates = {}
    devices = []
    for instance in top.each_inst():
        role = instance.cell.name
        if role.endswith("_unit_a"):
            group = "A"
        elif role.endswith("_unit_b"):
            group = "B"
        else:
            continue

        # Find the unit's leaf by its pin table
        leaves = [child for child in instance.cell.each_inst() if (leaf_dir / f"{child.cell.name}.pins.json").is_file()]
        if len(leaves) != 1:
            raise CheckError(f"{role}: places {len(leaves)} cells with a pin table in {leaf_dir}, expected one leaf")
        leaf = leaves[0]
        if instance.is_complex() or leaf.is_complex():
            raise CheckError(f"{role}: a magnified or skewed placement is not modelled")

        # Check the plate against the leaf's own Metal2
        name = leaf.cell.name
        if name not in plates:
            plate = read_plate(leaf_dir / f"{name}.pins.json")
            if not (db.Region(plate) - layer_region(layout, leaf.cell, METAL2)).is_empty():
                raise CheckError(f"{name}: its Metal2 does not cover the emitter plate {plate} of its pin table")
            plates[name] = plate

        for outer in instance.cell_inst.each_trans():
            for inner in leaf.cell_inst.each_trans():
                devices.append(Device(group, plates[name].transformed(outer * inner)))
    return devices


def find_straps(layout, top, devices):
    index = layout.find_layer(*METAL2)
    shapes = top.shapes(index).each() if index is not None else []
    straps = []
    for shape in shapes:
        on_plate = any(shape.bbox().overlaps(device.plate) for device in devices)
        if not on_plate:
            continue
        if shape.is_box():
            straps.append(shape.box)
        elif shape.is_polygon() and shape.polygon.is_box():
            straps.append(shape.polygon.bbox())
        else:
            raise CheckError(f"{top.name}: a Metal2 shape on the emitter at {shape.bbox()} is not a rectangle")
    if not straps:
        raise CheckError(f"{top.name}: no Metal2 emitter strap over the device plates")
    for strap in straps:
        if strap.height() > strap.width():
            raise CheckError(f"{top.name}: the emitter strap {strap} runs along y, only straps along x are modelled")
    return straps


def find_crossings(top, strap, cuts, metal3):
    # Split the strap's Metal3 overlap into crossings
    pieces = list((db.Region(strap) & metal3).each())
    members = [[] for _ in pieces]
    for cut in cuts:
        box = cut.bbox()
        if not box.overlaps(strap):
            continue
        if not box.inside(strap):
            raise CheckError(f"{top.name}: the Via2 cut {box} sticks out of the emitter strap {strap}")
        holders = [k for k, piece in enumerate(pieces) if (db.Region(box) - db.Region(piece)).is_empty()]
        if len(holders) != 1:
            raise CheckError(f"{top.name}: the Via2 cut {box} on the emitter strap has no Metal3 above it")
        members[holders[0]].append(box)

    crossings = []
    for boxes in members:
        if boxes:
            extent = db.Box()
            for box in boxes:
                extent += box
            crossings.append(Crossing((extent.left + extent.right) / 2, len(boxes)))
    return crossings, [box for boxes in members for box in boxes]


def check_label(layout, top, metal3, emitter_cuts):
    index = layout.find_layer(*METAL3_LABEL)
    texts = []
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == EMITTER_LABEL:
                texts.append(db.Point(shape.text.x, shape.text.y))
    if not texts:
        raise CheckError(f"{top.name}: no {EMITTER_LABEL} label on Metal3 {METAL3_LABEL[0]}/{METAL3_LABEL[1]}")
    for polygon in metal3.each_merged():
        if any(polygon.inside(point) for point in texts) and not (db.Region(polygon) & emitter_cuts).is_empty():
            return
    raise CheckError(f"{top.name}: the {EMITTER_LABEL} label is not on a Metal3 shape that meets an emitter strap")


def solve_row(strap, plates_x, crossings, kit):
    positions = sorted(set(plates_x) | {crossing.x for crossing in crossings})
    node = {x: k for k, x in enumerate(positions)}
    conductance = numpy.zeros((len(positions), len(positions)))
    current = numpy.zeros(len(positions))

    # Stamp the strap segments, the via arrays and the units
    for k in range(len(positions) - 1):
        g = strap.height() / (kit.sheet * (positions[k + 1] - positions[k]))
        conductance[k, k] += g
        conductance[k + 1, k + 1] += g
        conductance[k, k + 1] -= g
        conductance[k + 1, k] -= g
    for crossing in crossings:
        conductance[node[crossing.x], node[crossing.x]] += crossing.cuts / kit.via
    for x in plates_x:
        current[node[x]] += UNIT_CURRENT

    voltages = numpy.linalg.solve(conductance, current)
    return [float(voltages[node[x]]) for x in plates_x]


def read_mode(spice_dir, cell):
    path = spice_dir / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"{path}: cannot read the netlist ({error.strerror})")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    headers = [words for words in map(str.split, lines) if words[:1] == [".subckt"] or words[:1] == [".SUBCKT"]]
    headers = [words for words in headers if words[1:2] == [cell]]
    if len(headers) != 1:
        raise CheckError(f"{path}: expected one .subckt {cell} line, found {len(headers)}")
    ports = headers[0][2:]
    if ports in (PAIR_PORTS, MIRROR_PORTS):
        return "pair", ports
    if ports == PARALLEL_PORTS:
        return "parallel", ports
    raise CheckError(
        f"{path}: ports '{' '.join(ports)}' are neither the pair ports '{' '.join(PAIR_PORTS)}', "
        f"the mirror ports '{' '.join(MIRROR_PORTS)}' nor the parallel ports '{' '.join(PARALLEL_PORTS)}'"
    )


def check_cell(path, arguments, kit, thermal_voltage):
    progress(f"reading {path}")
    layout, top = read_layout(path)
    devices = find_devices(layout, top, arguments.leaf)
    if not devices:
        raise CheckError(f"{path}: no *_unit_a or *_unit_b instance in {top.name}, not an hbt_pair cell")
    mode, ports = read_mode(arguments.spice, top.name)
    count_a = sum(device.group == "A" for device in devices)
    count_b = len(devices) - count_a
    if mode == "pair" and (count_a == 0 or count_b == 0):
        raise CheckError(f"{top.name}: a pair needs both groups, found {count_a} + {count_b} units")

    # Gather the emitter metal
    straps = find_straps(layout, top, devices)
    cuts = layer_region(layout, top, VIA2)
    metal3 = layer_region(layout, top, METAL3)
    rows = []
    emitter_cuts = db.Region()
    for strap in straps:
        crossings, boxes = find_crossings(top, strap, list(cuts.each()), metal3)
        if not crossings:
            raise CheckError(f"{top.name}: the emitter strap {strap} has no Via2 crossing to Metal3")
        rows.append((strap, [], crossings))
        for box in boxes:
            emitter_cuts.insert(box)
    for device in devices:
        holders = [row for row in rows if row[0].overlaps(device.plate)]
        if len(holders) != 1:
            raise CheckError(f"{top.name}: the device plate {device.plate} is on {len(holders)} emitter straps, expected one")
        holders[0][1].append(device)
    check_label(layout, top, metal3, emitter_cuts)
    crossing_count = sum(len(row[2]) for row in rows)
    cut_count = sum(crossing.cuts for row in rows for crossing in row[2])
    print(
        f"{top.name}: {mode} (ports {' '.join(ports)}), {count_a} + {count_b} units, "
        f"{len(straps)} emitter straps, {crossing_count} Via2 crossings with {cut_count} cuts"
    )

    # Solve each row and weigh the units
    weights = {"A": [], "B": []}
    worst_drop = 0.0
    for strap, members, crossings in rows:
        if not members:
            continue
        centres = [(device.plate.left + device.plate.right) / 2 for device in members]
        voltages = solve_row(strap, centres, crossings, kit)
        for device, voltage in zip(members, voltages):
            weights[device.group].append(math.exp(-voltage / thermal_voltage))
            worst_drop = max(worst_drop, voltage)

    # Compare against the drawn ratio
    if mode == "pair":
        ratio = numpy.mean(weights["A"]) / numpy.mean(weights["B"])
    else:
        ratio = numpy.mean(weights["A"] + weights["B"])
    error = abs(float(ratio) - 1) * 100
    print(f"{top.name} strap_ratio_error = {error:.6g} % (worst drop {worst_drop * 1e6:.6g} uV)", flush=True)
    return Result(top.name, error, worst_drop)


def main():
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Ratio error of hbt_pair cells from the resistance of their Metal2 emitter straps",
    )
    parser.add_argument("gds", nargs="+", type=Path, help="GDS file of an hbt_pair cell")
    parser.add_argument("--spice", type=Path, default=ROOT / "build" / "spice", help="folder of CELL.spice (default build/spice)")
    parser.add_argument("--leaf", type=Path, default=ROOT / "build" / "leaf", help="folder of the leaf pin tables (default build/leaf)")
    parser.add_argument(
        "--limits", type=Path, default=ROOT / "signoff" / "primitives.limits.toml",
        help="locked limits with the corners and the hbt_pair_ratio limit (default signoff/primitives.limits.toml)",
    )
    arguments = parser.parse_args()

    try:
        limits = read_limits(arguments.limits)
        progress(
            f"{RATIO_SPEC} limit {limits.max_error:g} % from {limits.path}, "
            f"coldest corner {limits.corner} at {limits.temp:g} C with res = {limits.res}"
        )
        kit = read_kit(limits.res)
        progress(
            f"Metal2 sheet resistance {kit.sheet:g} ohm/sq and Via2 resistance {kit.via:g} ohm per cut "
            f"from {kit.path}, variant ({kit.variant})"
        )
        thermal_voltage = BOLTZMANN * (limits.temp + ZERO_CELSIUS) / ELEMENTARY_CHARGE
        progress(f"V_T = {thermal_voltage * 1e3:.4f} mV at {limits.temp:g} C, {UNIT_CURRENT * 1e6:g} uA per unit")
        results = [check_cell(path, arguments, kit, thermal_voltage) for path in arguments.gds]
    except CheckError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2

    # Report the worst cell
    worst = max(results, key=lambda result: result.error)
    print(f"worst: {worst.cell} strap_ratio_error = {worst.error:.6g} % against the {limits.max_error:g} % limit")
    over = [result.cell for result in results if result.error > limits.max_error]
    if over:
        print(f"{PROGRAM}: {', '.join(over)} over the {limits.max_error:g} % limit of {RATIO_SPEC}", file=sys.stderr)
        return 1
    progress(f"{len(results)} cells within the limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
