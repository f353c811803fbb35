# Tests of the emitter strap check rules/strap_resistance.py

import json
import math
import os
import random
import re
import shutil
import subprocess
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "rules" / "strap_resistance.py"
DRAW = ROOT / "tests" / "cases" / "rules" / "draw_strap.py"
WORK = ROOT / "build" / "test" / "rules"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

BUILT_CELLS = ["hbt_pair_4x4", "hbt_pair_q1", "hbt_pair_1x8", "hbt_mirror_1x1", "hbt_mirror_1x4", "hbt_mirror_1x8"]
BUILD_COMMAND = "cargo build && ./target/debug/latisk build tests/cases/primitives.toml"
LEAF = "npn13G2_nx1"
PLATE = [-925, -785, 925, 770]
PAIR_PORTS = "CA BA CB BB E VSS"
PARALLEL_PORTS = "C B E VSS"
UNIT_CURRENT = 10e-6
BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19

RESULT = re.compile(r"^(\S+) strap_ratio_error = (\S+) % \(worst drop (\S+) uV\)$", re.M)
KIT = re.compile(r"Metal2 sheet resistance (\S+) ohm/sq and Via2 resistance (\S+) ohm per cut from (\S+), variant \((\w*)\)")
WORST = re.compile(r"^worst: (\S+) strap_ratio_error", re.M)


def read_limits():
    limits = tomllib.loads(LIMITS.read_text())
    coldest = min(limits["corner"], key=lambda corner: corner["temp"])
    limit = next(spec["max"] for spec in limits["spec"] if spec["name"] == "hbt_pair_ratio")
    return BOLTZMANN * (coldest["temp"] + 273.15) / ELEMENTARY_CHARGE, limit


THERMAL_VOLTAGE, LIMIT = read_limits()


def check(*paths, spice=None, leaf=None):
    command = [PYTHON_EXE, str(SCRIPT)]
    if spice is not None:
        command += ["--spice", str(spice)]
    if leaf is not None:
        command += ["--leaf", str(leaf)]
    return subprocess.run(command + [str(path) for path in paths], cwd=ROOT, capture_output=True, text=True)


def results(run):
    return {cell: (float(error), float(drop) * 1e-6) for cell, error, drop in RESULT.findall(run.stdout)}


class Row:
    """One row of two units fed from a Via2 crossing at x = 0"""

    def __init__(self, cell, far, gap_via, gap_far, width, columns=2, rows=4):
        self.cell, self.far = cell, far
        self.gap_via, self.gap_far, self.width = gap_via, gap_far, width
        self.cuts = columns * rows
        near = "a" if far == "b" else "b"
        x_near, x_far = gap_via, gap_via + gap_far
        y0 = PLATE[1] + (PLATE[3] - PLATE[1] - width) // 2
        y1 = y0 + width
        track = PLATE[3] + 500
        self.case = {
            "cell": cell,
            "plate": PLATE,
            "units": [
                {"role": "dummy", "x": -6700, "y": 0},
                {"role": near, "x": x_near, "y": 0},
                {"role": far, "x": x_far, "y": 0, "mirror": True},
            ],
            "straps": [[-500, y0, x_far + PLATE[2], y1]],
            "crossings": [
                {"x": 0, "y": (y0 + y1) // 2, "columns": columns, "rows": rows, "metal3": [-500, y0 - 200, 500, y1 + 200]}
            ],
            "tracks": [
                {
                    "metal2": [-500, track, x_far + PLATE[2], track + 300],
                    "via": [x_far, track + 150],
                    "metal3": [x_far - 500, track - 100, x_far + 500, track + 400],
                }
            ],
            "label": [0, (y0 + y1) // 2],
        }

    def expected(self, kit, mode="pair"):
        # Walk from the crossing to the far unit
        sheet, via = kit
        near_drop = 2 * UNIT_CURRENT * (via / self.cuts + sheet * self.gap_via / self.width)
        far_drop = near_drop + UNIT_CURRENT * sheet * self.gap_far / self.width
        near, far = math.exp(-near_drop / THERMAL_VOLTAGE), math.exp(-far_drop / THERMAL_VOLTAGE)
        if mode == "parallel":
            ratio = (near + far) / 2
        elif self.far == "a":
            ratio = far / near
        else:
            ratio = near / far
        return abs(ratio - 1) * 100, far_drop


def draw(case, ports=PAIR_PORTS, folder="drawn"):
    # Write the GDS, the netlist header and the leaf pin table
    out = WORK / folder
    (out / "leaf").mkdir(parents=True, exist_ok=True)
    name = case["cell"]
    spec = out / f"{name}.json"
    spec.write_text(json.dumps(case, indent=2) + "\n")
    gds = out / f"{name}.gds"
    run = subprocess.run([PYTHON_EXE, str(DRAW), str(spec), str(gds)], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise AssertionError(f"draw_strap.py failed on {name}: {run.stderr.strip()}")
    (out / f"{name}.spice").write_text(f"* {name}, drawn for the strap resistance tests\n.subckt {name} {ports}\n.ends {name}\n")
    pins = {"leaf": LEAF, "terminals": {"e": [{"layer": [10, 0], "box": PLATE}]}}
    (out / "leaf" / f"{LEAF}.pins.json").write_text(json.dumps(pins) + "\n")
    return gds


def check_drawn(*gds, folder="drawn"):
    return check(*gds, spice=WORK / folder, leaf=WORK / folder / "leaf")


def limit_length(width, kit, far="a"):
    # Invert the closed form for the far gap at the limit
    sheet, _ = kit
    if far == "a":
        exponent = -math.log(1 - LIMIT / 100)
    else:
        exponent = math.log(1 + LIMIT / 100)
    return exponent * THERMAL_VOLTAGE * width / (UNIT_CURRENT * sheet)


class Drawn:
    kit = None

    @classmethod
    def learn_kit(cls):
        # Read the values the script takes from the kit, from its run on the hand case
        if cls.kit is None:
            hand = Row("hand", far="b", gap_via=3350, gap_far=6700, width=PLATE[3] - PLATE[1])
            run = check_drawn(draw(hand.case))
            match = KIT.search(run.stdout)
            if run.returncode != 0 or match is None:
                raise AssertionError(f"the script did not run on the hand case: {run.stderr.strip()}")
            cls.kit = (float(match.group(1)), float(match.group(2)))
            cls.kit_source = (Path(match.group(3)), match.group(4))
        return cls.kit


def setUpModule():
    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)


class CleanCells(unittest.TestCase):
    def test_built_cells_pass(self):
        paths = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in BUILT_CELLS]
        missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
        self.assertEqual(missing, [], f"run the build first: {BUILD_COMMAND}")
        run = check(*paths)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        figures = results(run)
        self.assertEqual(sorted(figures), sorted(BUILT_CELLS))
        for cell in BUILT_CELLS:
            error, drop = figures[cell]
            print(f"clean: {cell} strap_ratio_error = {error:g} %, worst drop {drop * 1e6:g} uV")
            self.assertLess(error, LIMIT)
            self.assertGreater(drop, 0)


class HandCalculation(unittest.TestCase):
    def test_kit_values_are_the_kits(self):
        sheet, via = Drawn.learn_kit()
        path, variant = Drawn.kit_source
        print(f"kit: Metal2 {sheet} ohm/sq, Via2 {via} ohm, variant ({variant}) of {path}")
        found = {}
        active = False
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == ["variants"]:
                active = f"({variant})" in words[1].split(",")
            elif active and words[:2] == ["resist", "(allm2)/metal2"]:
                found["sheet"] = float(words[2]) / 1000
            elif active and words[:2] == ["contact", "via2"]:
                found["via"] = float(words[2]) / 1000
        self.assertEqual(found, {"sheet": sheet, "via": via})

    def test_two_units_pair(self):
        kit = Drawn.learn_kit()
        row = Row("hand", far="b", gap_via=3350, gap_far=6700, width=PLATE[3] - PLATE[1])
        run = check_drawn(draw(row.case))
        self.assertEqual(run.returncode, 0, run.stderr)
        error, drop = results(run)["hand"]
        expected_error, expected_drop = row.expected(kit)
        print(f"hand: {error:g} % and {drop * 1e6:g} uV, closed form {expected_error:g} % and {expected_drop * 1e6:g} uV")
        self.assertAlmostEqual(error, expected_error, delta=0.01 * expected_error)
        self.assertAlmostEqual(drop, expected_drop, delta=0.01 * expected_drop)

    def test_two_units_parallel(self):
        kit = Drawn.learn_kit()
        row = Row("hand_parallel", far="b", gap_via=3350, gap_far=6700, width=PLATE[3] - PLATE[1])
        run = check_drawn(draw(row.case, ports=PARALLEL_PORTS))
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("hand_parallel: parallel", run.stdout)
        error, drop = results(run)["hand_parallel"]
        expected_error, expected_drop = row.expected(kit, mode="parallel")
        print(f"hand, parallel: {error:g} %, closed form {expected_error:g} %")
        self.assertAlmostEqual(error, expected_error, delta=0.01 * expected_error)
        self.assertAlmostEqual(drop, expected_drop, delta=0.01 * expected_drop)


class PastTheLimit(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        kit = Drawn.learn_kit()
        length = limit_length(300, kit)
        cls.over = Row("limit_over", far="a", gap_via=3350, gap_far=round(1.02 * length), width=300, columns=2, rows=1)
        cls.under = Row("limit_under", far="a", gap_via=3350, gap_far=round(0.98 * length), width=300, columns=2, rows=1)
        cls.over_gds, cls.under_gds = draw(cls.over.case), draw(cls.under.case)
        print(f"limit: far gap {length:.0f} nm of a 300 nm strap gives {LIMIT:g} %")

    def test_just_over_fails(self):
        run = check_drawn(self.over_gds)
        error, _ = results(run)["limit_over"]
        expected, _ = self.over.expected(Drawn.kit)
        print(f"limit, over: {error:g} %, closed form {expected:g} %, exit {run.returncode}")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertGreater(error, LIMIT)
        self.assertAlmostEqual(error, expected, delta=0.01 * expected)
        self.assertIn("limit_over over the", run.stderr)

    def test_just_under_passes(self):
        run = check_drawn(self.under_gds)
        error, _ = results(run)["limit_under"]
        expected, _ = self.under.expected(Drawn.kit)
        print(f"limit, under: {error:g} %, closed form {expected:g} %, exit {run.returncode}")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertLess(error, LIMIT)
        self.assertAlmostEqual(error, expected, delta=0.01 * expected)


class BothOrders(unittest.TestCase):
    def test_far_group_a_or_b(self):
        kit = Drawn.learn_kit()
        rows = [Row(f"far_{far}", far=far, gap_via=3350, gap_far=20000, width=300, columns=2, rows=1) for far in "ab"]
        run = check_drawn(*(draw(row.case) for row in rows))
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = results(run)
        (error_a, drop_a), (error_b, drop_b) = figures["far_a"], figures["far_b"]
        print(f"orders: A far {error_a:g} %, B far {error_b:g} %")
        for row in rows:
            expected, _ = row.expected(kit)
            self.assertAlmostEqual(figures[row.cell][0], expected, delta=0.01 * expected)

        # The two ratios are each other's inverse, so they differ by about the error itself
        self.assertAlmostEqual(error_a, error_b, delta=0.01 * error_b)
        self.assertEqual(drop_a, drop_b)

    def test_worst_is_picked(self):
        Drawn.learn_kit()
        hand = WORK / "drawn" / "hand.gds"
        length = limit_length(300, Drawn.kit)
        cells = {}
        for name, scale in (("order_under", 0.9), ("order_over", 1.1)):
            row = Row(name, far="b", gap_via=3350, gap_far=round(scale * length), width=300, columns=2, rows=1)
            cells[name] = draw(row.case)
        for paths, worst, code in (
            ([hand, cells["order_under"]], "order_under", 0),
            ([cells["order_under"], hand], "order_under", 0),
            ([cells["order_over"], cells["order_under"]], "order_over", 1),
            ([cells["order_under"], cells["order_over"]], "order_over", 1),
        ):
            run = check_drawn(*paths)
            print(f"orders: {' '.join(path.stem for path in paths)} gives worst {WORST.findall(run.stdout)}, exit {run.returncode}")
            self.assertEqual(WORST.findall(run.stdout), [worst])
            self.assertEqual(run.returncode, code, run.stderr)


class Refused(unittest.TestCase):
    def assertRefused(self, run, *words):
        lines = run.stderr.strip().splitlines()
        print(f"refused: {lines[-1] if lines else 'nothing on stderr'}")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotEqual(run.returncode, 1, "a refusal must not read as a limit failure")
        self.assertEqual(len(lines), 1, f"expected one line on stderr, got {run.stderr!r}")
        for word in words:
            self.assertIn(word, lines[0])
        self.assertIsNone(RESULT.search(run.stdout), "a refused cell printed a figure")

    def test_missing_file(self):
        self.assertRefused(check_drawn(WORK / "drawn" / "absent.gds"), "absent.gds", "no such file")

    def test_garbled_gds(self):
        path = WORK / "drawn" / "garbled.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(random.Random(1).randbytes(24))
        self.assertRefused(check_drawn(path), "garbled.gds", "not a readable GDS")

    def test_no_unit_cells(self):
        row = Row("no_units", far="b", gap_via=3350, gap_far=6700, width=300, columns=2, rows=1)
        row.case["units"] = [unit for unit in row.case["units"] if unit["role"] == "dummy"]
        self.assertRefused(check_drawn(draw(row.case)), "no_units", "not an hbt_pair cell")

    def test_no_strap(self):
        row = Row("no_strap", far="b", gap_via=3350, gap_far=6700, width=300, columns=2, rows=1)
        row.case["straps"] = []
        self.assertRefused(check_drawn(draw(row.case)), "no_strap", "no Metal2 emitter strap")

    def test_no_crossing(self):
        row = Row("no_crossing", far="b", gap_via=3350, gap_far=6700, width=300, columns=2, rows=1)
        row.case["crossings"] = []
        self.assertRefused(check_drawn(draw(row.case)), "no_crossing", "no Via2 crossing")

    def test_plate_off_strap(self):
        row = Row("off_strap", far="b", gap_via=3350, gap_far=6700, width=300, columns=2, rows=1)
        row.case["units"][2]["y"] = 20000
        self.assertRefused(check_drawn(draw(row.case)), "off_strap", "on 0 emitter straps")

    def test_unknown_ports(self):
        row = Row("odd_ports", far="b", gap_via=3350, gap_far=6700, width=300, columns=2, rows=1)
        self.assertRefused(check_drawn(draw(row.case, ports="C B E")), "odd_ports", "neither the pair ports")
