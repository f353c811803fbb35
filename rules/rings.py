# Closed guard ring check of the cells of a description

import argparse
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from gds_input import CheckError, read_gds

PROGRAM = "rings.py"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
DEVICE_PREFIXES = ("npn13G2", "nmos", "pmos", "rppd", "cmim")
GRID_NM = 5
SIDES = ("bottom", "top", "left", "right")

# Coordinates are doubled before a closing, so that a closing by d bridges a break of exactly d units
SCALE = 2
UP = db.ICplxTrans(float(SCALE), 0.0, False, 0, 0)
DOWN = UP.inverted()



class Gap(NamedTuple):
    layer: str
    size: float
    measured: bool
    where: str


class Loop(NamedTuple):
    status: str
    closed: bool
    gaps: list
    hole: db.Box


class Ring(NamedTuple):
    cell: str
    ring: str
    closed: bool
    gaps: list


def progress(text):
    print(f"{PROGRAM}: {text}", flush=True)


def read_description(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such description")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the description ({getattr(error, 'strerror', None) or error})")
    try:
        description = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: the description does not parse ({error})")

    # Collect the cells and their rings
    cells = description.get("cell")
    if not isinstance(cells, list) or not cells:
        raise CheckError(f"{path}: the description holds no [[cell]]")
    listed = []
    for number, cell in enumerate(cells, 1):
        name = cell.get("name") if isinstance(cell, dict) else None
        if not isinstance(name, str) or not name:
            raise CheckError(f"{path}: [[cell]] number {number} has no name")
        rings = cell.get("rings", [])
        if not isinstance(rings, list) or not all(isinstance(ring, str) and ring for ring in rings):
            raise CheckError(f"{path}: rings of {name} is not a list of ring names")
        listed.append((name, rings))
    return listed


def read_layout(path, name):
    layout = read_gds(path, "no such GDS")
    top = layout.cell(name)
    if top is None or not top.is_top():
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise CheckError(f"{path}: no top cell {name} (top cells: {tops})")
    return layout, top


def find_devices(cell, trans=db.ICplxTrans()):
    devices = []
    for instance in cell.each_inst():
        child = instance.cell
        for placement in instance.cell_inst.each_cplx_trans():
            total = trans * placement
            if child.name.startswith(DEVICE_PREFIXES):
                devices.append(child.bbox().transformed(total))
            else:
                devices += find_devices(child, total)
    return devices


def shapes_of(layout, cell, layer, trans):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(trans)


def nanometres(layout, units):
    return round(units * layout.dbu * 1000, 3)


def micrometres(layout, x, y):
    return f"at ({x * layout.dbu:.6g}, {y * layout.dbu:.6g}) um"


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(k))) for k in range(polygon.holes())]


def encloses(hole, devices):
    inside = db.Region(hole)
    return all((db.Region(box) - inside).is_empty() for box in devices)


def close_up(region, distance):
    closed = region.sized(distance).sized(-distance) if distance else region.dup()
    closed.min_coherence = True
    return closed


def open_breaks(closed, devices):
    # Count the pieces beyond one, and one more while no hole holds the devices
    pieces = list(closed.each_merged())
    around = any(encloses(hole, devices) for piece in pieces for hole in holes_of(piece))
    return len(pieces) - 1 + (0 if around else 1)


def measure_loop(layout, label, region, devices):
    region = region.dup()
    region.min_coherence = True
    pieces = list(region.each_merged())
    if not pieces:
        return Loop("missing", False, [], None)

    # Judge a drawn loop as it stands
    if len(pieces) == 1 and pieces[0].holes() > 0:
        holes = holes_of(pieces[0])
        around = [hole for hole in holes if encloses(hole, devices)]
        if not around:
            return Loop("does not enclose the devices", False, [], None)
        if len(holes) > 1:
            return Loop(f"{len(holes)} holes", False, [], around[0].bbox())
        return Loop("closed", True, [], around[0].bbox())

    # Close up in grid steps
    scaled = region.transformed(UP)
    inside = [box.transformed(UP) for box in devices]
    step = max(1, round(GRID_NM / (layout.dbu * 1000)))
    limit = max(scaled.bbox().width(), scaled.bbox().height()) + step
    closings = {}
    breaks = {}

    def closing(distance):
        if distance not in closings:
            closings[distance] = close_up(scaled, distance)
        return closings[distance]

    def count(distance):
        if distance not in breaks:
            breaks[distance] = open_breaks(closing(distance), inside)
        return breaks[distance]

    def bridges(distance, number):
        # Place each bridge by its added material
        added = closing(distance) - closing(distance - 1)
        found = sorted(added.each_merged(), key=lambda polygon: polygon.area(), reverse=True)[:number]
        centres = [polygon.bbox().center() for polygon in found]
        where = [micrometres(layout, centre.x / SCALE, centre.y / SCALE) for centre in centres]
        where += ["at an unknown place"] * (number - len(where))
        return [Gap(label, nanometres(layout, distance), True, place) for place in where]

    def split(low, high):
        # Bisect a step for each closing break
        fall = count(low) - count(high)
        if fall <= 0:
            return []
        if high - low == 1:
            return bridges(high, fall)
        middle = (low + high) // 2
        breaks[middle] = min(max(count(middle), count(high)), count(low))
        return split(low, middle) + split(middle, high)

    gaps = []
    low = 0
    while count(low) > 0 and low < limit:
        high = low + step

        # Stop once the inside starts to fill, which would hide the breaks that are left
        if count(high) > count(low):
            break
        gaps += split(low, high)
        low = high
        solid = closing(low).area() == closing(low).bbox().area()
        if count(low) > 0 and solid:
            break

    # Give the unbridged breaks as lower bounds
    unbridged = count(low)
    wider = "that no closing bridged before the inside filled"
    gaps += [Gap(label, nanometres(layout, low), False, wider) for _ in range(unbridged)]
    hole = None
    if unbridged == 0:
        openings = [opening for piece in closing(low).each_merged() for opening in holes_of(piece)]
        hole = next(opening for opening in openings if encloses(opening, inside)).bbox().transformed(DOWN)
    return Loop(counted(len(gaps), "gap"), False, gaps, hole)


def check_contacts(layout, cuts, tied, frame, hole):
    # Split the ring into sides, bottom and top full length as latisk draws them
    if hole is None:
        return "not checked, the ring has no inside", False, []
    bands = {
        "bottom": db.Box(frame.left, frame.bottom, frame.right, hole.bottom),
        "top": db.Box(frame.left, hole.top, frame.right, frame.top),
        "left": db.Box(frame.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, frame.right, hole.top),
    }
    lengths = {"bottom": frame.width(), "top": frame.width(), "left": hole.height(), "right": hole.height()}

    # Count cuts on ptap and Metal1
    counts = dict.fromkeys(SIDES, 0)
    for cut in cuts.inside(tied).each():
        centre = cut.bbox().center()
        for side in SIDES:
            if bands[side].contains(centre):
                counts[side] += 1
                break

    empty = [side for side in SIDES if counts[side] == 0]
    gaps = [Gap("Cont", nanometres(layout, lengths[side]), True, f"along the {side} side") for side in empty]
    tally = "/".join(str(counts[side]) for side in SIDES)
    if empty:
        return f"none on the {' and '.join(empty)} side ({tally} cuts)", False, gaps
    return f"on 4 sides ({tally} cuts)", True, gaps


def size_text(gap):
    size = f"{gap.size:.12g} nm"
    return size if gap.measured else f"over {size}"


def extremes(gaps):
    if not gaps:
        return "smallest gap = none, largest gap = none"
    ordered = sorted(gaps, key=lambda gap: (gap.size, not gap.measured))
    return f"smallest gap = {size_text(ordered[0])}, largest gap = {size_text(ordered[-1])}"


def check_ring(layout, top, ring, devices, nwell):
    cell_name = f"{top.name}_{ring}"
    placements = [
        placement
        for instance in top.each_inst()
        if instance.cell.name == cell_name
        for placement in instance.cell_inst.each_cplx_trans()
    ]
    if not placements:
        print(f"{top.name} {ring}: missing ring (no instance of {cell_name} in {top.name})", flush=True)
        return Ring(top.name, ring, False, [])
    if len(placements) > 1:
        print(f"{top.name} {ring}: broken ({cell_name} is placed {len(placements)} times, expected once)", flush=True)
        return Ring(top.name, ring, False, [])
    progress(f"{top.name}: checking {cell_name} at {placements[0]}")

    # Flatten the ring's own shapes
    ring_cell = layout.cell(cell_name)
    trans = placements[0]
    activ = shapes_of(layout, ring_cell, ACTIV, trans)
    psd = shapes_of(layout, ring_cell, PSD, trans)
    metal1 = shapes_of(layout, ring_cell, METAL1, trans)
    cuts = shapes_of(layout, ring_cell, CONT, trans)
    ptap = (activ & psd) - nwell

    # Judge each layer
    ptap_loop = measure_loop(layout, "ptap", ptap, devices)
    metal1_loop = measure_loop(layout, "Metal1", metal1, devices)
    frame_loop = measure_loop(layout, "frame", activ + metal1, [])
    frame = (activ + metal1).bbox()
    cont_status, cont_ok, cont_gaps = check_contacts(layout, cuts, ptap & metal1, frame, frame_loop.hole)

    # Find Activ that is not ptap
    stray = (activ - ptap).merged()
    statuses = [f"ptap {ptap_loop.status}"]
    if not stray.is_empty():
        area = stray.area() * layout.dbu**2
        statuses.append(f"{area:.4g} um2 of Activ outside pSD or inside NWell")
    statuses += [f"Metal1 {metal1_loop.status}", f"Cont {cont_status}"]

    gaps = ptap_loop.gaps + metal1_loop.gaps + cont_gaps
    closed = ptap_loop.closed and metal1_loop.closed and cont_ok and stray.is_empty()
    for gap in gaps:
        print(f"  {gap.layer} gap {size_text(gap)} {gap.where}")
    verdict = "closed" if closed else "broken"
    print(f"{top.name} {ring}: {verdict} ({', '.join(statuses)}), {extremes(gaps)}", flush=True)
    return Ring(top.name, ring, closed, gaps)


def check_cell(path, name, rings):
    progress(f"{name}: reading {path}")
    layout, top = read_layout(path, name)
    devices = find_devices(top)
    progress(f"{name}: {counted(len(devices), 'device instance')}, rings {', '.join(rings) or 'none'}")
    if devices and not rings:
        print(f"{name}: no ring listed for a cell that holds {counted(len(devices), 'device instance')}", flush=True)
        return [Ring(name, None, False, [])]

    # Take NWell from the whole cell, since a well drawn anywhere over the ring makes its Activ no substrate tie
    index = layout.find_layer(*NWELL)
    nwell = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    return [check_ring(layout, top, ring, devices, nwell) for ring in rings]


def main():
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Check that every guard ring listed in a cell description is a closed ptap loop with no gap",
    )
    parser.add_argument("description", type=Path, help="TOML cell description with [[cell]] tables")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of CELL.gds (default build/gds)")
    arguments = parser.parse_args()

    try:
        progress(f"reading {arguments.description}")
        cells = read_description(arguments.description)
        progress(f"{counted(len(cells), 'cell')}, GDS from {arguments.gds}")
        results = []
        for name, rings in cells:
            results += check_cell(arguments.gds / f"{name}.gds", name, rings)
    except CheckError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2

    # Sum up over every ring
    checked = [result for result in results if result.ring is not None]
    closed = sum(result.closed for result in checked)
    gaps = [gap for result in results for gap in result.gaps]
    print(f"summary: {closed} of {counted(len(checked), 'ring')} closed, {counted(len(cells), 'cell')}, {extremes(gaps)}", flush=True)
    failed = [f"{result.cell} {result.ring or '(no ring listed)'}" for result in results if not result.closed]
    if failed:
        print(f"{PROGRAM}: {len(failed)} not closed: {', '.join(failed)}", file=sys.stderr)
        return 1
    progress("every listed ring closed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
