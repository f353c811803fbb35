"""Tests of the view size check."""

import shutil
import subprocess
import sys
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "test" / "sizes"
CHECK = [sys.executable, str(ROOT / "tests" / "sizes.py")]


def run(*folders):
    return subprocess.run(CHECK + [str(f) for f in folders], capture_output=True, text=True)


def padded_spice(folder, name, size):
    """Write a one-subcircuit netlist of exactly size bytes."""
    head = f".subckt {name} A\n.ends {name}\n"
    path = folder / f"{name}.spice"
    path.write_text(head + "*" * (size - len(head) - 1) + "\n")
    return path


def lef(folder, name, macros, size=None):
    """Write a LEF library of the named macros, padded with a comment to size bytes if given."""
    head = "VERSION 5.8 ;\n" + "".join(f"MACRO {macro}\n    CLASS BLOCK ;\nEND {macro}\n" for macro in macros)
    tail = "END LIBRARY\n"
    padding = "" if size is None else "#" + "*" * (size - len(head) - len(tail) - 2) + "\n"
    path = folder / f"{name}.lef"
    path.write_text(head + padding + tail)
    return path


class SizeCheck(unittest.TestCase):
    def setUp(self):
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)

    def test_just_under_the_limit_passes(self):
        padded_spice(WORK, "under", 49_999)
        self.assertEqual(run(WORK).returncode, 0)

    def test_at_the_limit_fails(self):
        padded_spice(WORK, "under", 49_999)
        padded_spice(WORK, "at", 50_000)
        result = run(WORK)
        self.assertEqual(result.returncode, 1)
        self.assertIn("at.spice: 50000 bytes", result.stdout)

    def test_two_top_cells_fail(self):
        layout = db.Layout()
        layout.create_cell("one")
        layout.create_cell("two")
        layout.write(str(WORK / "two.gds"))
        result = run(WORK)
        self.assertEqual(result.returncode, 1)
        self.assertIn("2 top cells", result.stdout)

    def test_one_top_cell_with_children_passes(self):
        layout = db.Layout()
        top = layout.create_cell("top")
        child = layout.create_cell("cut")
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
        layout.write(str(WORK / "top.gds"))
        self.assertEqual(run(WORK).returncode, 0)

    def test_garbled_gds_fails(self):
        (WORK / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
        result = run(WORK)
        self.assertEqual(result.returncode, 1)
        self.assertIn("unreadable", result.stdout)

    def test_missing_and_empty_folders_fail(self):
        self.assertEqual(run(WORK / "missing").returncode, 1)
        self.assertEqual(run(WORK).returncode, 1)

    def test_lef_of_one_macro_just_under_the_limit_passes(self):
        path = lef(WORK, "cell", ["cell"], 49_999)
        self.assertEqual(path.stat().st_size, 49_999)
        result = run(WORK)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("top cell: pass", result.stdout)

    def test_lef_at_the_limit_fails(self):
        lef(WORK, "cell", ["cell"], 50_000)
        result = run(WORK)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cell.lef: 50000 bytes", result.stdout)

    def test_lef_of_two_macros_or_none_fails(self):
        lef(WORK, "two", ["one", "two"])
        lef(WORK, "none", [])
        result = run(WORK)
        self.assertEqual(result.returncode, 1)
        self.assertIn("two.lef: 2 top cells", result.stdout)
        self.assertIn("none.lef: 0 top cells", result.stdout)
