# The res_array figures of the match testbench: its error formula and the unit against the hand figure

import json
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from sizing import ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "match.sp"
SPICE = ROOT / "build" / "spice"
LEAVES = ROOT / "build" / "leaf"
MATRIX = ROOT / "tests" / "cases" / "primitives.toml"
WORK = ROOT / "build" / "test" / "res_array"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# The kit's typical rppd sheet resistance, and how close the unit must come to the hand figure
SHEET = 260.0
TOLERANCE = 0.03
CASE = "res_array_1x1"

DEFINE = re.compile(r"^define res_spread\((\w+), (\w+)\) (.+)$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def read_spread(deck=DECK):
    """The bench's define line of res_spread, refusing a deck without one"""
    found = DEFINE.findall(deck.read_text())
    if len(found) != 1:
        raise ValueError(f"{deck}: {len(found)} define lines of res_spread, expected one")
    return found[0]


def read_end_resistance(path):
    """rzspec of the rppd subcircuit in ohm m, the resistance of one end times the width"""
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the model file ({error.strerror})") from None
    block = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd\b", text, re.M | re.S)
    if block is None:
        raise ValueError(f"{path}: no .subckt rppd block")
    value = re.findall(r"^\+\s*rzspec\s*=\s*(\S+)", block.group(1), re.M)
    if len(value) != 1:
        raise ValueError(f"{path}: {len(value)} rzspec lines in the rppd block, expected one")
    try:
        rzspec = float(value[0])
    except ValueError:
        raise ValueError(f"{path}: rzspec = {value[0]} is no number") from None
    if not (math.isfinite(rzspec) and rzspec > 0):
        raise ValueError(f"{path}: rzspec = {value[0]} is not a positive resistance")
    return rzspec


def read_sheet(path):
    """rsh_rppd of the res_typ section in ohm per square"""
    section = re.search(r"^\.LIB res_typ\s*$(.*?)^\.ENDL res_typ", path.read_text(), re.M | re.S | re.I)
    if section is None:
        raise ValueError(f"{path}: no res_typ section")
    value = re.search(r"rsh_rppd\s*=\s*(\S+)", section.group(1))
    if value is None:
        raise ValueError(f"{path}: no rsh_rppd in res_typ")
    return float(value.group(1))


def micrometres(text):
    if not text.endswith("u"):
        raise ValueError(f"length {text} is not in um")
    return float(text[:-1])


def simulate(name, deck):
    try:
        output = ngspice.run(deck, WORK / name)
    except ngspice.NgspiceError as error:
        pytest.fail(str(error))
    return {key: float(value) for key, value in FIGURE.findall(output)}


# Pairs of resistances per unit and the error in percent that the formula must give
SPREAD_CASES = {
    "equal": (5218.0, 5218.0, 0.0),
    "a_high": (1.011, 1.0, 1.1),
    "b_high": (1.0, 1.011, 1.1),
    "just_past": (1.0101, 1.0, 1.01),
    "just_past_swapped": (1.0, 1.0101, 1.01),
    "just_within": (1.0099, 1.0, 0.99),
    "ten_percent_low": (0.9, 1.0, 100 / 9),
}


def test_spread_formula():
    first, second, expression = read_spread()
    lines = ["* res_spread cases", "V1 n 0 1", "R1 n 0 1k", ".control", f"define res_spread({first}, {second}) {expression}", "op"]
    for name, (a, b, _) in SPREAD_CASES.items():
        lines += [f"let {name} = res_spread({a}, {b})", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    figures = simulate("spread", "\n".join(lines) + "\n")
    for name, (a, b, expected) in SPREAD_CASES.items():
        print(f"spread: {name} {a} against {b} gives {figures.get(name)} %, expected {expected:.4f} %")
        assert figures.get(name) == pytest.approx(expected, abs=1e-4), name
    assert figures["just_past"] > 1.0 and figures["just_past_swapped"] > 1.0
    assert figures["just_within"] < 1.0


def test_deck_without_the_formula_fails(tmp_path):
    deck = tmp_path / "match.sp"
    deck.write_text("* match\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError, match="0 define lines of res_spread"):
        read_spread(deck)


def test_unit_resistance_against_the_hand_figure():
    # Read the unit of the reference case and its drawn squares
    cell = next(cell for cell in tomllib.loads(MATRIX.read_text())["cell"] if cell["name"] == CASE)
    netlist = SPICE / f"{CASE}.spice"
    pins = LEAVES / f"{cell['leaf']}.pins.json"
    missing = [str(path) for path in (netlist, pins) if not path.exists()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make first")
    params = json.loads(pins.read_text())["params"]
    width, length = micrometres(params["w"]), micrometres(params["l"])
    squares = length / width
    rzspec = read_end_resistance(MODELS / "resistors_mod.lib")
    ends = 2 * rzspec / (width * 1e-6)
    hand = SHEET * squares + ends
    assert read_sheet(MODELS / "cornerRES.lib") == SHEET

    # Drive group A of the schematic netlist at the typical corner
    units = cell["groups"][0]
    deck = "\n".join([
        "* rppd unit resistance",
        f".lib {MODELS / 'cornerRES.lib'} res_typ",
        ".temp 27",
        f".include {netlist}",
        "Ia 0 a 100n",
        "Ib 0 b 100n",
        f"X1 a 0 b 0 0 {CASE}",
        ".control",
        "op",
        f"let unit = v(a) / 100n / {units}",
        'echo "unit = $&unit"',
        ".endc",
        ".end",
    ]) + "\n"
    unit = simulate("unit", deck)["unit"]
    print(
        f"unit: {cell['leaf']} {squares:g} squares x {SHEET:g} ohm + 2 ends x {rzspec / (width * 1e-6):g} ohm = {hand:.1f} ohm by hand, "
        f"{unit:.1f} ohm simulated, {100 * (unit / hand - 1):+.2f} %"
    )
    assert abs(unit / hand - 1) <= TOLERANCE


def test_tolerance_catches_a_factor_of_two():
    hand = SHEET * 20 + 140
    assert abs(2 * hand / hand - 1) > TOLERANCE and abs(hand / 2 / hand - 1) > TOLERANCE


@pytest.mark.parametrize(
    "text, reason",
    [
        (None, "cannot read the model file"),
        ("* models\n.subckt rsil 1 2 bn\n+rzspec=4.5e-6\n.ends rsil\n", "no .subckt rppd block"),
        (".subckt rppd 1 2 bn\n+lhead=0.86e-6\n.ends rppd\n", "0 rzspec lines"),
        (".subckt rppd 1 2 bn\n+rzspec=35e-6x\n.ends rppd\n", "is no number"),
        (".subckt rppd 1 2 bn\n+rzspec=-35e-6\n.ends rppd\n", "not a positive resistance"),
    ],
)
def test_unreadable_end_resistance_fails(tmp_path, text, reason):
    path = tmp_path / "resistors_mod.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=reason):
        read_end_resistance(path)


def test_kit_end_resistance_is_read():
    rzspec = read_end_resistance(MODELS / "resistors_mod.lib")
    print(f"end resistance: rzspec = {rzspec:g} ohm m, {rzspec / 0.5e-6:g} ohm per end at w = 0.5 um")
    assert rzspec == pytest.approx(35e-6)
