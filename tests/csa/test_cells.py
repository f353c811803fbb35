# The CSA's cell description and schematic against the primitive matrix and the project's netlist rules

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESCRIPTION = ROOT / "cells" / "csa.toml"
MATRIX = ROOT / "tests" / "cases" / "primitives.toml"
SCHEMATIC = ROOT / "csa" / "csa.spice"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
PORTS = ["IN", "OUT", "IBIAS", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VDD", "VSS"]


def cells(path):
    description = tomllib.loads(path.read_text())
    assert description["kit"] == "ihp-sg13g2"
    return {cell["name"]: cell for cell in description["cell"]}


def subcircuit():
    # The lines of subcircuit csa, with continuation lines joined
    text = SCHEMATIC.read_text()
    match = re.search(r"^\.subckt csa (.*?)$(.*?)^\.ends csa\b", text, re.M | re.S)
    assert match, f"{SCHEMATIC} has no subcircuit csa"
    lines = []
    for line in match.group(2).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return match.group(1).split(), lines


def test_shared_cells_keep_the_matrix_description():
    own, matrix = cells(DESCRIPTION), cells(MATRIX)
    shared = sorted(set(own) & set(matrix))
    print(f"cells shared with the matrix: {', '.join(shared)}")
    print(f"cells of the CSA alone: {', '.join(sorted(set(own) - set(matrix)))}")
    for name in shared:
        assert own[name] == matrix[name], f"{name} differs between {DESCRIPTION.name} and {MATRIX.name}"


def test_every_cell_is_guarded():
    for name, cell in cells(DESCRIPTION).items():
        assert cell["rings"] == ["guard_ring"], name


def test_the_schematic_has_the_documented_ports():
    ports, _ = subcircuit()
    assert ports == PORTS


def test_the_schematic_holds_only_cells_and_kit_devices():
    own = cells(DESCRIPTION)
    _, lines = subcircuit()
    used = set()
    for line in lines:
        fields = line.split()
        assert fields[0][0] in "Xx", f"not a subcircuit instance, so an ideal element: {line}"
        assert not any(field.lower().startswith("m=") for field in fields), f"m= on an instance: {line}"
        model = next(field for field in reversed(fields) if "=" not in field)
        assert model in own or model in KIT_DEVICES, f"neither a cell of {DESCRIPTION.name} nor a kit device: {line}"
        if model in own:
            assert not any("=" in field for field in fields), f"a parameter on a cell of the project: {line}"
            used.add(model)
    print(f"instances {len(lines)}, cells used: {', '.join(sorted(used))}")
    assert used == set(own), f"described but not used: {set(own) - used}"


def test_the_schematic_includes_each_cell_as_latisk_builds_it():
    includes = re.findall(r"^\.include\s+(\S+)$", SCHEMATIC.read_text(), re.M)
    names = [Path(path).stem for path in includes]
    assert all(path.startswith("../build/spice/") for path in includes)
    assert sorted(names) == sorted(cells(DESCRIPTION))
