# Tests of the wide-metal spacing check rules/wide_metal.py

import json
import os
import random
import re
import shutil
import subprocess
import tomllib
import unittest
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "rules" / "wide_metal.py"
DRAW = ROOT / "tests" / "cases" / "rules" / "wide_metal_draw.py"
WORK = ROOT / "build" / "test" / "wide_metal"
MATRIX = ROOT / "tests" / "cases" / "primitives.toml"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RULE_VALUES = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
LAYER_TABLE = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

RULE = re.compile(r"^(\S+) (\S+) space = (\S+) um at \((\S+), (\S+)\) um, run (\S+) um, rule (\S+) um$", re.M)
NONE = re.compile(r"^(\S+) (\S+) space = none under (\S+) um beside (\d+) wide parts?, rule (\S+) um$", re.M)
IDLE = re.compile(r"^(\S+) (\S+) does not apply, (.+), rule (\S+) um$", re.M)
VIOLATION = re.compile(r"^  (\S+) (\S+) violation: (\S+) um under (\S+) um over a run of (\S+) um at \((\S+), (\S+)\) um$", re.M)
LEAST = re.compile(r"^(\S+) wide_metal_space = (\S+) um against (\S+) um of (\S+) at \((\S+), (\S+)\) um$", re.M)
WORST = re.compile(r"^worst: (\S+) (\S+) space = (\S+) um against (\S+) um$", re.M)

# Manufacturing grid, the step by which a case is just past or just inside a limit
GRID = 5


class Group(NamedTuple):
    rule: str
    layers: tuple
    width: int
    space: int
    run: int
    neighbour: int
    length: int
    long_run: int


# Limits of the kit's rules in nm, with the neighbour's width and the lengths drawn
GROUPS = {
    "metal1": Group("e", ("Metal1",), 300, 220, 1000, 200, 6000, 3000),
    "metaln": Group("e", ("Metal2", "Metal3", "Metal4", "Metal5"), 390, 240, 1000, 200, 6000, 3000),
    "ten": Group("f", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10000, 600, 10000, 200, 40000, 20000),
    "topmetal2": Group("bR", ("TopMetal2",), 5000, 5000, 50000, 2000, 120000, 60000),
}
SIDES = ("left", "right", "below", "above")


def rule_name(layer, group):
    return f"TM2.{group.rule}" if layer == "TopMetal2" else f"M{layer[-1]}.{group.rule}"


def pair(layer, group, width, gap, run, side):
    """A wide line of width on one side of a neighbour at gap over run, and the middle of the gap in um"""
    start = (group.length - run) // 2
    outer = width + gap + group.neighbour
    wide = [0, 0, width, group.length]
    neighbour = {"left": [width + gap, start, outer, start + run], "right": [-gap - group.neighbour, start, -gap, start + run]}
    across = {"left": width + gap / 2, "right": -gap / 2}
    along = start + run / 2
    if side in ("left", "right"):
        boxes, middle = [wide, neighbour[side]], (across[side], along)
    else:
        flip = {"below": "left", "above": "right"}[side]
        boxes = [[box[1], box[0], box[3], box[2]] for box in (wide, neighbour[flip])]
        middle = (along, across[flip])
    shapes = [{"layer": layer, "box": box} for box in boxes]
    return shapes, (middle[0] / 1000, middle[1] / 1000)


CASES = []
PLACES = {}


def case(cell, shapes, middle=None, **options):
    CASES.append({"cell": cell, "shapes": shapes, **options})
    if middle is not None:
        PLACES[cell] = middle


def limit_cases():
    # Draw the space just past and just inside each rule, on every side, and the limits of width and run
    for key, group in GROUPS.items():
        wide = group.width + GRID
        for layer in group.layers:
            name = f"{key}_{layer.lower()}"
            for side in SIDES:
                for verdict, gap in (("past", group.space - GRID), ("inside", group.space)):
                    case(f"{name}_space_{verdict}_{side}", *pair(layer, group, wide, gap, group.long_run, side))
            for verdict, run in (("under", group.run - GRID), ("at", group.run), ("past", group.run + GRID)):
                case(f"{name}_run_{verdict}", *pair(layer, group, wide, group.space - GRID, run, "left"))
            case(f"{name}_width_at", *pair(layer, group, group.width, group.space - GRID, group.long_run, "left"))
            case(f"{name}_beyond_reach", *pair(layer, group, wide, 2 * group.space + GRID, group.long_run, "left"))


def order_cases():
    # Draw two neighbours at unequal spaces, the nearer one first on the right or last on the left
    group = GROUPS["metaln"]
    for verdict, near, far in (("past", 235, 340), ("inside", 290, 340)):
        right, right_middle = pair("Metal2", group, 395, near, group.long_run, "right")
        left, left_middle = pair("Metal2", group, 395, near, group.long_run, "left")
        far_left, _ = pair("Metal2", group, 395, far, group.long_run, "left")
        far_right, _ = pair("Metal2", group, 395, far, group.long_run, "right")
        case(f"order_{verdict}_near_first", right + far_left[1:], right_middle)
        case(f"order_{verdict}_near_last", far_right + left[1:], left_middle)

    # Draw Metal1 at a margin of 80 nm and Metal2 at 10 nm, in both orders
    metal1, _ = pair("Metal1", GROUPS["metal1"], 305, 300, 3000, "left")
    metal2, metal2_middle = pair("Metal2", GROUPS["metaln"], 395, 250, 3000, "left")
    case("margin_metal1_first", metal1 + metal2, metal2_middle)
    case("margin_metal2_first", metal2 + metal1, metal2_middle)


def shape_cases():
    # Draw two wide lines, notches, a line under IND and lines at 45 degrees
    both = [{"layer": "Metal2", "box": [0, 0, 395, 6000]}, {"layer": "Metal2", "box": [630, 0, 1025, 6000]}]
    case("both_wide", both, (0.5125, 3.0))
    notch = [[0, 0, 3000, 400], [0, 400, 400, 3400], [635, 400, 3000, 3400]]
    case("notch_wide_arms", [{"layer": "Metal2", "box": box} for box in notch], (0.5175, 1.9))
    arm = [[0, 0, 3000, 400], [0, 400, 200, 3400], [435, 400, 3000, 3400]]
    case("notch_narrow_arm", [{"layer": "Metal2", "box": box} for box in arm], (0.3175, 1.9))
    # Split the facing metal edge with a 20 nm stub, short enough to keep 0.215 um from the neighbour
    stub = [[0, 0, 395, 6000], [395, 2900, 415, 3100], [630, 2250, 830, 3750]]
    case("stub_splits_run", [{"layer": "Metal2", "box": box} for box in stub])
    shapes, _ = pair("TopMetal2", GROUPS["topmetal2"], 5005, 4995, 60000, "left")
    case("ind_over_wide", shapes + [{"layer": "IND", "box": [-1000, -1000, 6005, 121000]}])
    for verdict, offset in (("past", 330), ("inside", 345)):
        wide = [[0, 0], [600, 0], [3600, 3000], [3000, 3000]]
        neighbour = [[600 + offset, 0], [900 + offset, 0], [3900 + offset, 3000], [3600 + offset, 3000]]
        case(f"slant_{verdict}", [{"layer": "Metal2", "points": wide}, {"layer": "Metal2", "points": neighbour}])

    # Draw the inputs that cannot be measured
    case("no_metal", [{"layer": "Activ", "box": [0, 0, 1000, 1000]}])
    case("skewed", [{"layer": "Metal2", "points": [[0, 0], [3000, 0], [3000, 1000]]}])
    case("no_top", [], empty=True)
    case("two_tops", [{"layer": "Metal1", "box": [0, 0, 1000, 1000]}], second_top=True)
    case("coarse_unit", [{"layer": "Metal2", "box": [0, 0, 400, 6000]}], dbu=0.01)
    case("plain", *pair("Metal2", GROUPS["metaln"], 395, 300, 3000, "left"))


limit_cases()
order_cases()
shape_cases()


def draw_cases():
    WORK.mkdir(parents=True, exist_ok=True)
    cases = WORK / "cases.json"
    cases.write_text(json.dumps({"cases": CASES}, indent=2) + "\n")
    run = subprocess.run([PYTHON_EXE, str(DRAW), str(cases), str(WORK)], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise AssertionError(f"wide_metal_draw.py failed: {run.stderr.strip()}")
    print(run.stdout.strip())


def gds(cell):
    return WORK / f"{cell}.gds"


def check(*paths, env=None):
    command = [PYTHON_EXE, str(SCRIPT)] + [str(path) for path in paths]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def spaces(run):
    return {
        (cell, rule): (float(space), (float(x), float(y)), float(length), float(limit))
        for cell, rule, space, x, y, length, limit in RULE.findall(run.stdout)
    }


def violations(run):
    return [
        (cell, rule, float(space), float(length), (float(x), float(y)))
        for cell, rule, space, limit, length, x, y in VIOLATION.findall(run.stdout)
    ]


def idle(run):
    return {(cell, rule): reason for cell, rule, reason, _ in IDLE.findall(run.stdout)}


def unreached(run):
    return {(cell, rule): float(reach) for cell, rule, reach, _, _ in NONE.findall(run.stdout)}


def least(run):
    return {cell: (float(space), float(limit), rule) for cell, space, limit, rule, _, _ in LEAST.findall(run.stdout)}


def setUpModule():
    # Draw every case into an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    draw_cases()


class Limits(unittest.TestCase):
    def assertSpaces(self, cells, layer, group, space, code, run_length):
        # Check cells in one run and expect each to give its own figure
        rule = rule_name(layer, group)
        run = check(*(gds(cell) for cell in cells))
        found = spaces(run)
        flagged = [item[0] for item in violations(run) if item[1] == rule]
        print(f"{layer} {rule} at {space} nm: exit {run.returncode}")
        self.assertEqual(run.returncode, code, run.stdout + run.stderr)
        for cell in cells:
            figure = found.get((cell, rule))
            print(f"  {cell}: {figure}")
            self.assertIsNotNone(figure, run.stdout + run.stderr)
            self.assertAlmostEqual(figure[0], space / 1000, delta=0.0005)
            self.assertAlmostEqual(figure[2], run_length / 1000, delta=0.0005)
            self.assertAlmostEqual(figure[3], group.space / 1000, delta=1e-9)
            if cell in PLACES:
                self.assertAlmostEqual(figure[1][0], PLACES[cell][0], delta=0.001)
                self.assertAlmostEqual(figure[1][1], PLACES[cell][1], delta=0.001)
            self.assertEqual(flagged.count(cell), 1 if code else 0, run.stdout)
            if code:
                self.assertIn(f"{cell} {rule}", run.stderr)

    def test_space_past_and_inside_on_every_side(self):
        for key, group in GROUPS.items():
            for layer in group.layers:
                name = f"{key}_{layer.lower()}_space"
                past = [f"{name}_past_{side}" for side in SIDES]
                inside = [f"{name}_inside_{side}" for side in SIDES]
                self.assertSpaces(past, layer, group, group.space - GRID, 1, group.long_run)
                self.assertSpaces(inside, layer, group, group.space, 0, group.long_run)

    def test_run_under_at_and_past(self):
        for key, group in GROUPS.items():
            for layer in group.layers:
                rule = rule_name(layer, group)
                for verdict in ("under", "at"):
                    cell = f"{key}_{layer.lower()}_run_{verdict}"
                    run = check(gds(cell))
                    print(f"{cell}: {rule} {spaces(run).get((cell, rule)) or unreached(run).get((cell, rule))}, exit {run.returncode}")
                    self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
                    self.assertIn((cell, rule), unreached(run))
                cell = f"{key}_{layer.lower()}_run_past"
                self.assertSpaces([cell], layer, group, group.space - GRID, 1, group.run + GRID)

    def test_line_as_wide_as_the_rule(self):
        for key, group in GROUPS.items():
            for layer in group.layers:
                rule = rule_name(layer, group)
                cell = f"{key}_{layer.lower()}_width_at"
                run = check(gds(cell))
                reason = idle(run).get((cell, rule))
                print(f"{cell}: {rule} {reason}, exit {run.returncode}")
                self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
                self.assertEqual(reason, f"no {layer} wider than {group.width / 1000:g} um")

    def test_ten_micrometre_line_keeps_the_smaller_rule(self):
        # The 0.595 um space of a 10 um line is beyond the reach of M1.e and Mn.e
        for layer in GROUPS["ten"].layers:
            cell = f"ten_{layer.lower()}_space_past_left"
            group = GROUPS["metal1" if layer == "Metal1" else "metaln"]
            rule = rule_name(layer, group)
            run = check(gds(cell))
            reach = unreached(run).get((cell, rule))
            print(f"{cell}: {rule} none under {reach} um")
            self.assertAlmostEqual(reach, 2 * group.space / 1000, delta=1e-9)
            self.assertNotIn(rule, [item[1] for item in violations(run)])

    def test_space_beyond_reach(self):
        for key, group in GROUPS.items():
            for layer in group.layers:
                rule = rule_name(layer, group)
                cell = f"{key}_{layer.lower()}_beyond_reach"
                run = check(gds(cell))
                reach = unreached(run).get((cell, rule))
                print(f"{cell}: {rule} none under {reach} um, exit {run.returncode}")
                self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
                self.assertAlmostEqual(reach, 2 * group.space / 1000, delta=1e-9)


class BothOrders(unittest.TestCase):
    def test_smallest_of_two_neighbours(self):
        for verdict, code, smallest in (("past", 1, 0.235), ("inside", 0, 0.290)):
            for cell in (f"order_{verdict}_near_first", f"order_{verdict}_near_last"):
                run = check(gds(cell))
                space, place, _, _ = spaces(run)[(cell, "M2.e")]
                print(f"orders: {cell} gives {space:.3f} um at {place}, exit {run.returncode}")
                self.assertEqual(run.returncode, code, run.stdout + run.stderr)
                self.assertAlmostEqual(space, smallest, delta=0.0005)
                self.assertAlmostEqual(place[0], PLACES[cell][0], delta=0.001)

    def test_least_margin_over_rules(self):
        for cell in ("margin_metal1_first", "margin_metal2_first"):
            run = check(gds(cell))
            found = least(run)[cell]
            print(f"orders: {cell} gives least margin {found}, exit {run.returncode}")
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            self.assertEqual(found, (0.25, 0.24, "M2.e"))
            self.assertAlmostEqual(spaces(run)[(cell, "M1.e")][0], 0.3, delta=0.0005)

    def test_worst_cell_in_either_order(self):
        for cells, expected, code in (
            (["margin_metal1_first", "order_inside_near_first"], ("margin_metal1_first", "M2.e", 0.25), 0),
            (["order_inside_near_first", "margin_metal1_first"], ("margin_metal1_first", "M2.e", 0.25), 0),
            (["margin_metal2_first", "order_past_near_last"], ("order_past_near_last", "M2.e", 0.235), 1),
            (["order_past_near_last", "margin_metal2_first"], ("order_past_near_last", "M2.e", 0.235), 1),
        ):
            run = check(*(gds(cell) for cell in cells))
            found = WORST.findall(run.stdout)
            print(f"orders: {' '.join(cells)} gives worst {found}, exit {run.returncode}")
            self.assertEqual(len(found), 1, run.stdout)
            self.assertEqual(found[0][:2], expected[:2])
            self.assertAlmostEqual(float(found[0][2]), expected[2], delta=0.0005)
            self.assertEqual(run.returncode, code, run.stdout + run.stderr)
            self.assertEqual(sorted(least(run)), sorted(cells))


class Shapes(unittest.TestCase):
    def assertFlagged(self, cell, rule, space):
        run = check(gds(cell))
        found = spaces(run).get((cell, rule))
        print(f"{cell}: {rule} {found}, exit {run.returncode}")
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertAlmostEqual(found[0], space, delta=0.0005)
        self.assertEqual([item[:2] for item in violations(run)], [(cell, rule)], "one space flagged other than once")
        if cell in PLACES:
            self.assertAlmostEqual(found[1][0], PLACES[cell][0], delta=0.001)
            self.assertAlmostEqual(found[1][1], PLACES[cell][1], delta=0.001)

    def test_two_wide_lines(self):
        self.assertFlagged("both_wide", "M2.e", 0.235)

    def test_notch_between_wide_arms(self):
        self.assertFlagged("notch_wide_arms", "M2.e", 0.235)

    def test_notch_beside_a_narrow_arm(self):
        self.assertFlagged("notch_narrow_arm", "M2.e", 0.235)

    def test_run_along_the_wide_edge_past_a_stub(self):
        # The wide edge runs on under the stub, so the run is 1.5 um though the metal edges stop at it
        self.assertFlagged("stub_splits_run", "M2.e", 0.235)
        run = check(gds("stub_splits_run"))
        self.assertAlmostEqual(spaces(run)[("stub_splits_run", "M2.e")][2], 1.5, delta=0.0005)

    def test_slanted_lines(self):
        # Lines at 45 degrees 330 and 345 nm apart across x are 233.3 and 244.0 nm apart
        self.assertFlagged("slant_past", "M2.e", 0.330 / 2**0.5)
        run = check(gds("slant_inside"))
        space = spaces(run)[("slant_inside", "M2.e")][0]
        print(f"slant_inside: M2.e {space:.4f} um, exit {run.returncode}")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertAlmostEqual(space, 0.345 / 2**0.5, delta=0.0005)

    def test_wide_line_under_ind_is_left_out(self):
        run = check(gds("ind_over_wide"))
        reason = idle(run).get(("ind_over_wide", "TM2.bR"))
        print(f"ind_over_wide: TM2.bR {reason}, exit {run.returncode}")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertEqual(reason, "no TopMetal2 wider than 5 um")


class Refused(unittest.TestCase):
    def assertRefused(self, run, *words, measured=()):
        lines = run.stderr.strip().splitlines()
        print(f"refused: {lines[-1] if lines else 'nothing on stderr'}")
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertEqual(len(lines), 1, f"expected one line on stderr, got {run.stderr!r}")
        for word in words:
            self.assertIn(word, lines[0])
        self.assertEqual(sorted(least(run)), sorted(measured), "a refused cell printed a figure")

    def kit(self, name, values=True, table=None):
        # Copy the kit's rule values into a kit of its own, with the layer table given
        root = WORK / name
        shutil.rmtree(root, ignore_errors=True)
        if values:
            (root / RULE_VALUES).parent.mkdir(parents=True)
            shutil.copy(KIT / RULE_VALUES, root / RULE_VALUES)
        if table is not None:
            (root / LAYER_TABLE).parent.mkdir(parents=True, exist_ok=True)
            (root / LAYER_TABLE).write_text(table)
        return dict(os.environ, PDK_ROOT=str(root))

    def test_missing_file(self):
        self.assertRefused(check(gds("absent")), "absent.gds", "no such file")

    def test_garbled_gds(self):
        path = gds("garbled")
        path.write_bytes(random.Random(1).randbytes(24))
        self.assertRefused(check(path), "garbled.gds", "not a readable GDS")

    def test_no_top_cell(self):
        self.assertRefused(check(gds("no_top")), "no_top.gds", "no top cell")

    def test_two_top_cells(self):
        self.assertRefused(check(gds("two_tops")), "two_tops.gds", "2 top cells")

    def test_no_metal(self):
        self.assertRefused(check(gds("no_metal")), "no_metal", "nothing to measure")

    def test_edge_off_45_degrees(self):
        self.assertRefused(check(gds("skewed")), "skewed", "18.43 degrees", "cannot measure")

    def test_database_unit_too_coarse(self):
        self.assertRefused(check(gds("coarse_unit")), "coarse_unit", "cannot be measured")

    def test_missing_rule_values(self):
        env = self.kit("no_values", values=False)
        self.assertRefused(check(gds("plain"), env=env), "sg13g2_tech_default.json", "cannot read")

    def test_missing_layer_table(self):
        env = self.kit("no_table")
        self.assertRefused(check(gds("plain"), env=env), "sg13g2.lyp", "cannot read the kit's layer table")

    def test_garbled_layer_table(self):
        env = self.kit("garbled_table", table="<layer-properties><properties><name>Metal1")
        self.assertRefused(check(gds("plain"), env=env), "sg13g2.lyp", "does not parse")

    def test_layer_table_without_topmetal2(self):
        text = (KIT / LAYER_TABLE).read_text().replace("<name>TopMetal2.drawing</name>", "<name>TopMetal2.other</name>")
        env = self.kit("short_table", table=text)
        self.assertRefused(check(gds("plain"), env=env), "sg13g2.lyp", "no TopMetal2.drawing")

    def test_refusal_after_a_good_cell(self):
        run = check(gds("plain"), gds("no_metal"))
        self.assertRefused(run, "no_metal", "nothing to measure", measured=["plain"])


class BuiltCells(unittest.TestCase):
    def test_matrix_cells_pass(self):
        cells = [cell["name"] for cell in tomllib.loads(MATRIX.read_text())["cell"]]
        paths = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in cells]
        missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
        self.assertEqual(missing, [], "the matrix cells are not built, run make first")
        run = check(*paths)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        found = least(run)
        for cell in cells:
            if cell in found:
                print(f"built: {cell} wide_metal_space = {found[cell][0]:.3f} um against {found[cell][1]:g} um of {found[cell][2]}")
            else:
                print(f"built: {cell} has no wide line with metal within reach")

        # Expect of each cell a figure or the word that nothing is within reach
        silent = [cell for cell in cells if cell not in found and f"{cell} wide_metal_space = none" not in run.stdout]
        self.assertEqual(silent, [], run.stdout)
        self.assertTrue(found, "no built cell has a wide line with metal within reach")
        self.assertEqual(violations(run), [])
