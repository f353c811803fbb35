# Tests of the guard ring check rules/rings.py

import json
import os
import random
import re
import shutil
import subprocess
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "rules" / "rings.py"
CASES = ROOT / "tests" / "cases" / "rules"
DRAW = CASES / "draw_ring.py"
MATRIX = ROOT / "tests" / "cases" / "primitives.toml"
BUILT = ROOT / "build" / "gds"
WORK = ROOT / "build" / "test" / "rings"
DRAWN = WORK / "drawn"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# The ring of a lone unit, as latisk draws it around leaf_npn13G2_nx1
OUTER = [-4450, -4430, 4450, 4880]
LEFT_SIDE = 8310

RING = re.compile(r"^(\S+) (\S+): (closed|broken|missing ring)(.*)$", re.M)
EXTREMES = re.compile(r"smallest gap = (none|(?:over )?\S+ nm), largest gap = (none|(?:over )?\S+ nm)$")
GAP = re.compile(r"^  (\S+) gap (\S+) nm (.+)$", re.M)
UNMEASURED = re.compile(r"^  (\S+) gap over (\S+) nm (.+)$", re.M)
PLACE = re.compile(r"^at \((\S+), (\S+)\) um$")
SUMMARY = re.compile(r"^summary: (\d+) of (\d+) rings? closed, (\d+) cells?, (smallest gap = .+)$", re.M)


def check(description, gds=DRAWN):
    command = [PYTHON_EXE, str(SCRIPT), str(description), "--gds", str(gds)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def draw(name, **case):
    DRAWN.mkdir(parents=True, exist_ok=True)
    case = {"cell": name, "outer": OUTER, "units": [[0, 0]], **case}
    spec = DRAWN / f"{name}.json"
    spec.write_text(json.dumps(case, indent=2) + "\n")
    gds = DRAWN / f"{case.pop('file', name)}.gds"
    run = subprocess.run([PYTHON_EXE, str(DRAW), str(spec), str(gds)], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise AssertionError(f"draw_ring.py failed on {name}: {run.stderr.strip()}")
    return gds


def describe(name, cells):
    # Write a description of drawn cells, rings None leaving the key out
    lines = [f"# Drawn cells of the ring check test {name}", 'kit = "ihp-sg13g2"']
    for cell, rings in cells:
        lines += ["", "[[cell]]", f'name = "{cell}"', 'primitive = "leaf"', 'leaf = "npn13G2_nx1"']
        if rings is not None:
            lines.append(f"rings = {json.dumps(rings)}")
    path = WORK / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def draw_and_check(name, rings=("guard_ring",), **case):
    draw(name, **case)
    return check(describe(name, [(name, list(rings))]))


def rings_of(run):
    found = {}
    for cell, ring, verdict, rest in RING.findall(run.stdout):
        extremes = EXTREMES.search(rest)
        found[(cell, ring)] = (verdict, rest, extremes.groups() if extremes else None)
    return found


def gaps_of(run):
    return [(layer, float(size), place) for layer, size, place in GAP.findall(run.stdout)]


def summary_of(run):
    match = SUMMARY.search(run.stdout)
    if match is None:
        raise AssertionError(f"no summary line in {run.stdout!r}")
    return int(match.group(2)), int(match.group(1)), EXTREMES.search(match.group(4)).groups()


def setUpModule():
    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)


class BuiltMatrix(unittest.TestCase):
    def test_every_ring_closed(self):
        cells = tomllib.loads(MATRIX.read_text())["cell"]
        missing = [cell["name"] for cell in cells if not (BUILT / f"{cell['name']}.gds").is_file()]
        self.assertEqual(missing, [], "the matrix is not built, run make first")
        run = check(MATRIX, BUILT)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        found = rings_of(run)
        for cell in cells:
            for ring in cell.get("rings", []):
                verdict, rest, extremes = found[(cell["name"], ring)]
                print(f"clean: {cell['name']} {ring}: {verdict}{rest}")
                self.assertEqual(verdict, "closed")
                self.assertEqual(extremes, ("none", "none"))
        listed = sum(len(cell.get("rings", [])) for cell in cells)
        self.assertEqual(summary_of(run), (listed, listed, ("none", "none")))


class DrawnRings(unittest.TestCase):
    def assertBroken(self, run, name, layer, sizes, box=None):
        verdict, rest, extremes = rings_of(run)[(name, "guard_ring")]
        gaps = [gap for gap in gaps_of(run) if gap[0] == layer]
        print(f"{name}: {verdict}{rest}, exit {run.returncode}")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertEqual(verdict, "broken")
        self.assertEqual(sorted(size for _, size, _ in gaps), sorted(sizes))
        self.assertEqual(extremes, (f"{min(sizes):g} nm", f"{max(sizes):g} nm"))

        # Find each bridge inside its cut-out box
        if box is not None:
            for _, _, place in gaps:
                x, y = (float(value) * 1000 for value in PLACE.match(place).groups())
                self.assertTrue(box[0] <= x <= box[2] and box[1] <= y <= box[3], f"{place} is not in {box}")
        return rest

    def test_clean_ring_passes(self):
        run = draw_and_check("clean")
        verdict, rest, extremes = rings_of(run)[("clean", "guard_ring")]
        print(f"clean drawn: {verdict}{rest}, exit {run.returncode}")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertEqual(verdict, "closed")
        self.assertIn("ptap closed, Metal1 closed, Cont on 4 sides (26/26/24/24 cuts)", rest)
        self.assertEqual(extremes, ("none", "none"))

    def test_activ_break_of_one_grid_step(self):
        box = [0, -4430, 5, -3930]
        run = draw_and_check("activ_5nm", remove=[{"layer": [1, 0], "box": box}])
        rest = self.assertBroken(run, "activ_5nm", "ptap", [5], box)
        self.assertIn("Metal1 closed", rest)

    def test_activ_break_of_one_micrometre(self):
        box = [0, -4430, 1000, -3930]
        run = draw_and_check("activ_1000nm", remove=[{"layer": [1, 0], "box": box}])
        self.assertBroken(run, "activ_1000nm", "ptap", [1000], box)

    def test_activ_break_at_a_corner(self):
        box = [-4450, -3930, -3950, -3925]
        run = draw_and_check("corner_5nm", remove=[{"layer": [1, 0], "box": box}])
        self.assertBroken(run, "corner_5nm", "ptap", [5], box)

    def test_two_breaks_in_one_ring(self):
        small, large = [0, -4430, 5, -3930], [0, 4380, 1000, 4880]
        case = {"remove": [{"layer": [1, 0], "box": small}, {"layer": [1, 0], "box": large}]}
        run = draw_and_check("two_breaks", **case)
        self.assertBroken(run, "two_breaks", "ptap", [5, 1000])

    def test_metal1_break_only(self):
        box = [3950, 150, 4450, 300]
        run = draw_and_check("metal1_150nm", remove=[{"layer": [8, 0], "box": box}])
        rest = self.assertBroken(run, "metal1_150nm", "Metal1", [150], box)
        self.assertIn("ptap closed", rest)

    def test_side_without_contacts(self):
        run = draw_and_check("no_left_cuts", contacts=["bottom", "top", "right"])
        rest = self.assertBroken(run, "no_left_cuts", "Cont", [LEFT_SIDE])
        self.assertIn("ptap closed", rest)
        self.assertIn("Metal1 closed", rest)
        self.assertIn("Cont none on the left side", rest)

    def test_activ_outside_psd_across_a_side(self):
        box = [1000, 4180, 2000, 5080]
        run = draw_and_check("psd_cut_1000nm", remove=[{"layer": [14, 0], "box": box}])
        rest = self.assertBroken(run, "psd_cut_1000nm", "ptap", [1000], box)
        self.assertIn("0.5 um2 of Activ outside pSD", rest)

    def test_activ_edge_outside_psd(self):
        # Pull the pSD back 300 nm along the outer edge of the bottom side, leaving 100 nm of Activ bare
        run = draw_and_check("psd_pulled_back", remove=[{"layer": [14, 0], "box": [-4650, -4630, 4650, -4330]}])
        verdict, rest, extremes = rings_of(run)[("psd_pulled_back", "guard_ring")]
        print(f"psd_pulled_back: {verdict}{rest}, exit {run.returncode}")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertEqual(verdict, "broken")
        self.assertIn("ptap closed, 0.89 um2 of Activ outside pSD", rest)
        self.assertEqual(extremes, ("none", "none"))

    def test_side_missing_whole(self):
        # Take out all Activ of the left side, a break longer than the ring's inside is wide
        run = draw_and_check("no_left_activ", remove=[{"layer": [1, 0], "box": [-4450, -3930, -3950, 4380]}])
        verdict, rest, extremes = rings_of(run)[("no_left_activ", "guard_ring")]
        unmeasured = UNMEASURED.findall(run.stdout)
        print(f"no_left_activ: {verdict}{rest}, exit {run.returncode}")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertEqual(verdict, "broken")
        self.assertEqual([layer for layer, _, _ in unmeasured], ["ptap"])
        self.assertGreaterEqual(float(unmeasured[0][1]), 7000)
        self.assertTrue(extremes[1].startswith("over "), extremes)
        self.assertIn(("Cont", float(LEFT_SIDE), "along the left side"), gaps_of(run))

    def test_nwell_over_a_side(self):
        box = [-4700, 1000, -3700, 2000]
        run = draw_and_check("nwell_1000nm", add=[{"layer": [31, 0], "box": box}])
        self.assertBroken(run, "nwell_1000nm", "ptap", [1000], box)

    def test_device_outside_the_ring(self):
        run = draw_and_check("outside", units=[[0, 0], [12000, 0]])
        verdict, rest, _ = rings_of(run)[("outside", "guard_ring")]
        print(f"outside: {verdict}{rest}, exit {run.returncode}")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertIn("ptap does not enclose the devices", rest)


class BothOrders(unittest.TestCase):
    def test_smallest_and_largest_in_either_order(self):
        draw("activ_5nm", remove=[{"layer": [1, 0], "box": [0, -4430, 5, -3930]}])
        draw("activ_1000nm", remove=[{"layer": [1, 0], "box": [0, -4430, 1000, -3930]}])
        for description in ("rings_5nm_first.toml", "rings_1000nm_first.toml"):
            run = check(CASES / description)
            found = rings_of(run)
            rings, closed, extremes = summary_of(run)
            print(f"orders: {description} gives {extremes}, exit {run.returncode}")
            self.assertEqual(run.returncode, 1, run.stderr)
            self.assertEqual(found[("activ_5nm", "guard_ring")][2], ("5 nm", "5 nm"))
            self.assertEqual(found[("activ_1000nm", "guard_ring")][2], ("1000 nm", "1000 nm"))
            self.assertEqual((rings, closed, extremes), (2, 0, ("5 nm", "1000 nm")))


class Missing(unittest.TestCase):
    def test_listed_ring_not_drawn(self):
        run = draw_and_check("no_ring", ring=False)
        verdict, rest, _ = rings_of(run)[("no_ring", "guard_ring")]
        print(f"no_ring: {verdict}{rest}, exit {run.returncode}")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertEqual(verdict, "missing ring")
        self.assertIn("no_ring guard_ring", run.stderr)

    def test_device_cell_lists_no_ring(self):
        draw("unlisted")
        run = check(describe("unlisted", [("unlisted", None)]))
        print(f"unlisted: {run.stdout.strip().splitlines()[-2]}, exit {run.returncode}")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertIn("unlisted: no ring listed for a cell that holds 1 device instance", run.stdout)
        self.assertIn("unlisted (no ring listed)", run.stderr)


class Refused(unittest.TestCase):
    def assertRefused(self, run, *words):
        lines = run.stderr.strip().splitlines()
        print(f"refused: {lines[-1] if lines else 'nothing on stderr'}")
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertEqual(len(lines), 1, f"expected one line on stderr, got {run.stderr!r}")
        for word in words:
            self.assertIn(word, lines[0])
        self.assertIsNone(SUMMARY.search(run.stdout), "a refused input printed a summary")

    def test_missing_description(self):
        self.assertRefused(check(WORK / "absent.toml"), "absent.toml", "no such description")

    def test_garbled_description(self):
        self.assertRefused(check(CASES / "rings_garbled.toml"), "rings_garbled.toml", "does not parse")

    def test_missing_gds(self):
        self.assertRefused(check(describe("absent_gds", [("absent", ["guard_ring"])])), "absent.gds", "no such GDS")

    def test_garbled_gds(self):
        DRAWN.mkdir(parents=True, exist_ok=True)
        (DRAWN / "garbled.gds").write_bytes(random.Random(1).randbytes(24))
        run = check(describe("garbled_gds", [("garbled", ["guard_ring"])]))
        self.assertRefused(run, "garbled.gds", "not a readable GDS")

    def test_no_top_cell(self):
        draw("stranger", file="renamed")
        run = check(describe("no_top", [("renamed", ["guard_ring"])]))
        self.assertRefused(run, "renamed.gds", "no top cell renamed", "stranger")
