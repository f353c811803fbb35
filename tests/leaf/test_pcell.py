# Tests of the leaf cell generator leaf/pcell.py

import filecmp
import json
import os
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "leaf"
WORK = ROOT / "build" / "test" / "leaf"
KLAYOUT = os.environ.get("KLAYOUT", "klayout")
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

LEAF = "npn13G2_nx1"
PARAMETERS = {"Nx": 1, "le": "0.9u", "we": "0.07u"}

EXPECTED_PINS = {
    "leaf": LEAF,
    "pcell": "npn13G2",
    "model": "npn13G2",
    "params": {"Nx": "1", "le": "0.9u", "we": "0.07u"},
    "boundary": [-3350, -3330, 3350, 3780],
    "terminals": {
        "c": [{"layer": [8, 0], "box": [-925, 1010, 925, 1250]}],
        "b": [{"layer": [8, 0], "box": [-975, -1260, 975, -1020]}],
        "e": [
            {"layer": [8, 0], "box": [-350, -785, 350, 770]},
            {"layer": [10, 0], "box": [-925, -785, 925, 770]},
        ],
        "bn": [
            {"layer": [1, 0], "box": [-3150, -3130, 3150, -2630]},
            {"layer": [1, 0], "box": [-3150, 3080, 3150, 3580]},
            {"layer": [1, 0], "box": [-3150, -2630, -2650, 3080]},
            {"layer": [1, 0], "box": [2650, -2630, 3150, 3080]},
        ],
    },
}


# MOS leaves, with the PCell parameters as the PCell declares them (all strings)
MOS_LEAVES = {
    "nmos_w2u_l0u5_ng2": {"w": "2u", "l": "0.5u", "ng": "2"},
    "pmos_w4u_l0u5_ng4": {"w": "4u", "l": "0.5u", "ng": "4"},
}
NMOS_LEAF = "nmos_w2u_l0u5_ng2"
PMOS_LEAF = "pmos_w4u_l0u5_ng4"


# The cap arrays' unit, with the plates the terminal rule takes
CMIM_LEAF = "cmim_w4u03_l4u03"
CMIM_PARAMETERS = {"w": "4.03u", "l": "4.03u"}
EXPECTED_CMIM_PINS = {
    "leaf": CMIM_LEAF,
    "pcell": "cmim",
    "model": "cap_cmim",
    "params": CMIM_PARAMETERS,
    "boundary": [-600, -600, 4630, 4630],
    "terminals": {
        "PLUS": [{"layer": [126, 0], "box": [125, 125, 3905, 3905]}],
        "MINUS": [{"layer": [67, 0], "box": [-600, -600, 4630, 4630]}],
    },
}


def klayout(script, variables, kit=KIT_KLAYOUT):
    command = [KLAYOUT, "-zz", "-r", str(script)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(kit))
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def build_leaf(case, leaf=LEAF, kit=KIT_KLAYOUT, **variables):
    # Start each case from an empty folder
    out = WORK / case
    shutil.rmtree(out, ignore_errors=True)
    arguments = {"out": out, **variables}
    if leaf is not None:
        arguments = {"name": leaf, **arguments}
    return out, klayout(ROOT / "leaf" / "pcell.py", arguments, kit)


def inspect_leaf(out, leaf, pcell, parameters):
    # Describe the GDS against the PCell placed directly
    report = out / "inspect.json"
    run = klayout(
        CASES / "inspect_gds.py",
        {"gds": out / f"{leaf}.gds", "report": report, "pcell": pcell, "params": json.dumps(parameters)},
    )
    if run.returncode != 0:
        raise AssertionError(f"inspect_gds.py failed on {leaf}: {run.stderr.strip()}")
    return json.loads(report.read_text())


def setUpModule():
    WORK.mkdir(parents=True, exist_ok=True)


class CleanBuild(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, build = build_leaf("clean")
        if build.returncode != 0:
            raise AssertionError(f"build of {LEAF} failed: {build.stderr.strip()}")
        cls.gds = cls.out / f"{LEAF}.gds"
        cls.pins_path = cls.out / f"{LEAF}.pins.json"
        cls.pins_text = cls.pins_path.read_text()
        cls.report = inspect_leaf(cls.out, LEAF, "npn13G2", PARAMETERS)

    def test_pin_table_figures(self):
        self.assertEqual(json.loads(self.pins_text), EXPECTED_PINS)

    def test_pin_table_layout(self):
        pins = json.loads(self.pins_text)
        self.assertEqual(list(pins), ["leaf", "pcell", "model", "params", "boundary", "terminals"])
        self.assertEqual(list(pins["terminals"]), ["c", "b", "e", "bn"])
        self.assertEqual(list(pins["params"]), ["Nx", "le", "we"])
        self.assertTrue(self.pins_text.startswith('{\n  "leaf": "npn13G2_nx1",\n'))
        self.assertTrue(self.pins_text.endswith("}\n"))

    def test_database_unit(self):
        self.assertAlmostEqual(self.report["dbu"], 0.001, places=9)

    def test_one_top_cell(self):
        self.assertEqual(self.report["top_cells"], [LEAF])
        self.assertEqual(self.report["cells"], ["cut_19_0_190x190", LEAF])

    def test_via1_array(self):
        # Compare the two steps as a set, since KLayout's GDS reader swaps a and b of an AREF
        self.assertEqual(len(self.report["instances"]), 1)
        array = self.report["instances"][0]
        self.assertEqual(array["cell"], "cut_19_0_190x190")
        self.assertEqual(array["origin"], [-300, -720])
        steps = sorted([(array["a"], array["na"]), (array["b"], array["nb"])])
        self.assertEqual(steps, [([0, 410], 4), ([410, 0], 2)])

    def test_no_cut_lost(self):
        for layer, (built, reference) in self.report["cuts"].items():
            self.assertEqual(built, reference, f"cuts on {layer}")
        self.assertEqual(self.report["cuts"]["19/0"], [8, 8])
        self.assertEqual(self.report["cuts"]["6/0"], [2, 2])
        self.assertEqual(self.report["differing_layers"], [])

    def test_rebuild_identical(self):
        again, run = build_leaf("rebuild")
        self.assertEqual(run.returncode, 0, run.stderr)
        for suffix in (".gds", ".pins.json"):
            self.assertTrue(
                filecmp.cmp(self.out / f"{LEAF}{suffix}", again / f"{LEAF}{suffix}", shallow=False),
                f"{LEAF}{suffix} differs between two builds",
            )


class MosBuild(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.pins = {}
        cls.texts = {}
        cls.reports = {}
        for leaf, parameters in MOS_LEAVES.items():
            out, build = build_leaf(f"clean_{leaf}", leaf=leaf)
            if build.returncode != 0:
                raise AssertionError(f"build of {leaf} failed: {build.stderr.strip()}")
            cls.texts[leaf] = (out / f"{leaf}.pins.json").read_text()
            cls.pins[leaf] = json.loads(cls.texts[leaf])
            cls.reports[leaf] = inspect_leaf(out, leaf, leaf.split("_")[0], parameters)

    def strips(self, leaf):
        # Label every Metal1 strip with its terminal and sort them from the left
        terminals = self.pins[leaf]["terminals"]
        found = [(shape["box"], name) for name in ("s", "d") for shape in terminals[name]]
        for box, name in found:
            self.assertEqual(box[2] - box[0], 160, f"{leaf} strip {box} of {name}")
        return [name for box, name in sorted(found)], sorted(box for box, name in found)

    def test_head(self):
        for leaf, parameters in MOS_LEAVES.items():
            pins = self.pins[leaf]
            pcell = leaf.split("_")[0]
            self.assertEqual(list(pins), ["leaf", "pcell", "model", "params", "boundary", "terminals"])
            self.assertEqual(pins["leaf"], leaf)
            self.assertEqual(pins["pcell"], pcell)
            self.assertEqual(pins["model"], f"sg13_lv_{pcell}")
            self.assertEqual(list(pins["params"].items()), list(parameters.items()))
            self.assertEqual(list(pins["terminals"]), ["d", "g", "s", "b"])

    def test_source_drain_order(self):
        expected = {NMOS_LEAF: ["s", "d", "s"], PMOS_LEAF: ["s", "d", "s", "d", "s"]}
        for leaf, order in expected.items():
            names, boxes = self.strips(leaf)
            self.assertEqual(names, order, leaf)
            lefts = [box[0] for box in boxes]
            self.assertEqual({b - a for a, b in zip(lefts, lefts[1:])}, {880}, f"{leaf} strip pitch")

    def test_gates(self):
        for leaf, parameters in MOS_LEAVES.items():
            gates = self.pins[leaf]["terminals"]["g"]
            self.assertEqual(len(gates), int(parameters["ng"]), leaf)
            self.assertEqual({tuple(gate["layer"]) for gate in gates}, {(5, 0)})

            # Check that each gate lies between two neighbouring strips
            names, boxes = self.strips(leaf)
            for gate, left, right in zip(gates, boxes, boxes[1:]):
                self.assertGreaterEqual(gate["box"][0], left[2], leaf)
                self.assertLessEqual(gate["box"][2], right[0], leaf)

    def test_bulk(self):
        nmos = self.pins[NMOS_LEAF]["terminals"]["b"]
        self.assertEqual(nmos, [{"layer": [1, 0], "box": [0, 0, 2060, 1000]}])
        pmos = self.pins[PMOS_LEAF]["terminals"]["b"]
        self.assertEqual(pmos, [{"layer": [31, 0], "box": [-310, -310, 4130, 1310]}])

    def test_case_table_is_current(self):
        # Keep the table that the Rust tests read equal to a fresh build
        self.assertEqual((CASES / f"{NMOS_LEAF}.pins.json").read_text(), self.texts[NMOS_LEAF])

    def test_contact_array(self):
        for leaf, parameters in MOS_LEAVES.items():
            report = self.reports[leaf]
            self.assertEqual(report["top_cells"], [leaf])
            self.assertEqual(report["cells"], ["cut_6_0_160x160", leaf])
            self.assertEqual(len(report["instances"]), 1, leaf)
            array = report["instances"][0]
            steps = sorted([(array["a"], array["na"]), (array["b"], array["nb"])])
            self.assertEqual(steps, [([0, 350], 3), ([880, 0], int(parameters["ng"]) + 1)], leaf)
            self.assertEqual(report["differing_layers"], [], leaf)
            for layer, (built, reference) in report["cuts"].items():
                self.assertEqual(built, reference, f"{leaf} cuts on {layer}")


class CmimBuild(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, build = build_leaf("clean_cmim", leaf=CMIM_LEAF)
        if build.returncode != 0:
            raise AssertionError(f"build of {CMIM_LEAF} failed: {build.stderr.strip()}")
        cls.pins_text = (cls.out / f"{CMIM_LEAF}.pins.json").read_text()
        cls.report = inspect_leaf(cls.out, CMIM_LEAF, "cmim", CMIM_PARAMETERS)

    def test_pin_table_figures(self):
        self.assertEqual(json.loads(self.pins_text), EXPECTED_CMIM_PINS)
        self.assertEqual(list(json.loads(self.pins_text)["terminals"]), ["PLUS", "MINUS"])

    def test_top_plate_inside_bottom_plate(self):
        terminals = EXPECTED_CMIM_PINS["terminals"]
        plus, minus = terminals["PLUS"][0]["box"], terminals["MINUS"][0]["box"]
        print(f"cmim: PLUS {plus} on TopMetal1 inside MINUS {minus} on Metal5")
        self.assertTrue(minus[0] < plus[0] and minus[1] < plus[1] and plus[2] < minus[2] and plus[3] < minus[3])

    def test_vmim_array(self):
        self.assertEqual(self.report["top_cells"], [CMIM_LEAF])
        self.assertEqual(self.report["cells"], [CMIM_LEAF, "cut_129_0_420x420"])
        self.assertEqual(len(self.report["instances"]), 1)
        array = self.report["instances"][0]
        steps = sorted([(array["a"], array["na"]), (array["b"], array["nb"])])
        self.assertEqual(steps, [([0, 1260], 3), ([1260, 0], 3)])
        self.assertEqual(self.report["cuts"]["129/0"], [9, 9])

    def test_no_shape_lost(self):
        self.assertEqual(self.report["differing_layers"], [])


class RefusedBuild(unittest.TestCase):
    def assertRefused(self, out, run, *words):
        lines = run.stderr.strip().splitlines()
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(len(lines), 1, f"expected one line on stderr, got {run.stderr!r}")
        for word in words:
            self.assertIn(word, lines[0])
        self.assertFalse(out.exists() and any(out.iterdir()), f"{out} is not empty")

    def test_deleted_base_metal(self):
        out, run = build_leaf("delete_base_metal", edit=CASES / "delete_base_metal.py")
        self.assertRefused(out, run, LEAF, "terminal b ")

    def test_garbled_name(self):
        out, run = build_leaf("garbled_name", leaf="npn13G2_nxQ")
        self.assertRefused(out, run, "npn13G2_nxQ", "does not parse")

    def test_unknown_pcell(self):
        out, run = build_leaf("unknown_pcell", leaf="nokit_dev_nx1")
        self.assertRefused(out, run, "nokit_dev_nx1", "unknown PCell nokit")

    def test_deleted_source_strip(self):
        out, run = build_leaf("delete_source_strip", leaf=NMOS_LEAF, edit=CASES / "delete_source_strip.py")
        self.assertRefused(out, run, NMOS_LEAF, "2 source and drain strips", "ng + 1 = 3")

    def test_deleted_gate(self):
        out, run = build_leaf("delete_gate_poly", leaf=NMOS_LEAF, edit=CASES / "delete_gate_poly.py")
        self.assertRefused(out, run, NMOS_LEAF, "terminal g ")

    def test_garbled_mos_name(self):
        out, run = build_leaf("garbled_mos_name", leaf="nmos_wXu_l0u5_ng2")
        self.assertRefused(out, run, "nmos_wXu_l0u5_ng2", "does not parse", "nmos_wXuY_lXuY_ngN")

    def test_finger_without_contacts(self):
        out, run = build_leaf("finger_without_contacts", leaf="nmos_w0u31_l0u13_ng2")
        self.assertRefused(out, run, "nmos_w0u31_l0u13_ng2", "155 nm", "without contacts")

    def test_finger_off_grid(self):
        out, run = build_leaf("finger_off_grid", leaf="nmos_w1u_l0u13_ng3")
        self.assertRefused(out, run, "nmos_w1u_l0u13_ng3", "off the 5 nm grid")

    def test_deleted_top_plate(self):
        out, run = build_leaf("delete_top_plate", leaf=CMIM_LEAF, edit=CASES / "delete_top_plate.py")
        self.assertRefused(out, run, CMIM_LEAF, "terminal PLUS of cap_cmim has no shape")

    def test_garbled_cmim_name(self):
        out, run = build_leaf("garbled_cmim_name", leaf="cmim_w4u03_lQu")
        self.assertRefused(out, run, "cmim_w4u03_lQu", "does not parse", "cmim_wXuY_lXuY")

    def test_mim_under_minimum_width(self):
        out, run = build_leaf("mim_too_narrow", leaf="cmim_w1u1_l4u")
        self.assertRefused(out, run, "cmim_w1u1_l4u", "1100 nm is under MIM.a = 1140 nm")

    def test_mim_under_minimum_area(self):
        out, run = build_leaf("mim_too_small", leaf="cmim_w1u14_l1u14")
        self.assertRefused(out, run, "cmim_w1u14_l1u14", "under MIM.f = 1.3 um2")

    def test_missing_name(self):
        out, run = build_leaf("missing_name", leaf=None)
        self.assertRefused(out, run, "usage:", "name=LEAF")

    def test_library_not_loaded(self):
        empty = WORK / "empty_klayout_path"
        empty.mkdir(parents=True, exist_ok=True)
        out, run = build_leaf("library_not_loaded", kit=empty)
        self.assertRefused(out, run, LEAF, "SG13_dev")


RPPD_LEAF = "rppd_w0u5_l10u"
RPPD_PARAMETERS = {"w": "0.5u", "l": "10u", "b": "0"}


class RppdBuild(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.out, build = build_leaf("clean_rppd", leaf=RPPD_LEAF)
        if build.returncode != 0:
            raise AssertionError(f"build of {RPPD_LEAF} failed: {build.stderr.strip()}")
        cls.pins = json.loads((cls.out / f"{RPPD_LEAF}.pins.json").read_text())
        cls.report = inspect_leaf(cls.out, RPPD_LEAF, "rppd", RPPD_PARAMETERS)

    def test_pin_table(self):
        print(f"rppd: terminals {self.pins['terminals']}")
        self.assertEqual(list(self.pins), ["leaf", "pcell", "model", "params", "boundary", "terminals"])
        self.assertEqual(self.pins["model"], "rppd")
        self.assertEqual(self.pins["params"], RPPD_PARAMETERS)
        self.assertEqual(self.pins["boundary"], [-200, -610, 700, 10610])
        self.assertEqual(self.pins["terminals"], {
            "1": [{"layer": [8, 0], "box": [20, -430, 480, -130]}],
            "2": [{"layer": [8, 0], "box": [20, 10130, 480, 10430]}],
            "bn": [{"layer": [128, 0], "box": [0, 0, 500, 10000]}],
        })

    def test_same_shapes_as_the_pcell(self):
        self.assertEqual(self.report["top_cells"], [RPPD_LEAF])
        self.assertEqual(self.report["differing_layers"], [])
        for layer, (built, reference) in self.report["cuts"].items():
            self.assertEqual(built, reference, f"cuts on {layer}")
        self.assertEqual(self.report["cuts"]["6/0"], [2, 2])


class RppdRefused(unittest.TestCase):
    assertRefused = RefusedBuild.assertRefused

    def test_deleted_end_metal(self):
        out, run = build_leaf("delete_rppd_end_metal", leaf=RPPD_LEAF, edit=CASES / "delete_rppd_end_metal.py")
        print(f"rppd: deleted end metal gives {run.stderr.strip()}")
        self.assertRefused(out, run, RPPD_LEAF, "terminal 2 of rppd has no shape")

    def test_garbled_name(self):
        out, run = build_leaf("garbled_rppd_name", leaf="rppd_w0u5_lXu")
        self.assertRefused(out, run, "rppd_w0u5_lXu", "does not parse", "rppd_wXuY_lXuY")

    def test_width_under_the_minimum(self):
        out, run = build_leaf("narrow_rppd", leaf="rppd_w0u45_l10u")
        self.assertRefused(out, run, "rppd_w0u45_l10u", "width w = 450 nm is under the minimum of 500 nm")

    def test_length_off_grid(self):
        out, run = build_leaf("rppd_off_grid", leaf="rppd_w0u5_l2u0001")
        self.assertRefused(out, run, "rppd_w0u5_l2u0001", "length l = 2000.1 nm is off the 5 nm grid")


class PinTableCases(unittest.TestCase):
    def test_garbled_table_does_not_parse(self):
        with self.assertRaises(json.JSONDecodeError):
            json.loads((CASES / "garbled.pins.json").read_text())

    def test_missing_terminal_table_lacks_bn(self):
        pins = json.loads((CASES / "missing_terminal.pins.json").read_text())
        self.assertEqual(list(pins["terminals"]), ["c", "b", "e"])


class MakeFragment(unittest.TestCase):
    def make(self, *arguments):
        command = ["make", "--no-print-directory", "-f", "leaf/leaf.mk", "LEAVES=npn13G2_nx1 npn13G2_nx2"]
        return subprocess.run(command + list(arguments), cwd=ROOT, capture_output=True, text=True)

    def test_leaf_files(self):
        run = self.make("--eval", "show-leaf-files: ; @echo $(LEAF_FILES)", "show-leaf-files")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout.split(), [
            "build/leaf/npn13G2_nx1.gds", "build/leaf/npn13G2_nx1.pins.json",
            "build/leaf/npn13G2_nx2.gds", "build/leaf/npn13G2_nx2.pins.json",
        ])

    def test_one_run_makes_both_files(self):
        # Dry run only, so nothing under build/leaf is touched
        run = self.make("-n", "-B", "build/leaf/npn13G2_nx2.gds", "build/leaf/npn13G2_nx2.pins.json")
        self.assertEqual(run.returncode, 0, run.stderr)
        commands = [line for line in run.stdout.splitlines() if "pcell.py" in line]
        self.assertEqual(len(commands), 1, run.stdout)
        self.assertIn("-rd name=npn13G2_nx2 -rd out=build/leaf", commands[0])
        self.assertIn(f"KLAYOUT_PATH={KIT_KLAYOUT}", commands[0])
