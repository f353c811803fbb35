# Tests of the sizing study's ngspice runner

from pathlib import Path

import numpy as np
import pytest

from sizing import ngspice

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "test" / "sizing" / "ngspice"

DIVIDER = """* divider for the runner test
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
set wr_singlescale
set wr_vecnames
op
let ratio = v(b) / v(a)
echo "ratio = $&ratio"
dc V1 0 1 0.5
wrdata divider.txt v(b) i(V1)
.endc
.end
"""


def test_a_deck_runs_and_gives_its_figures():
    output = ngspice.run(DIVIDER, WORK / "divider")
    assert ngspice.figures(output, ["ratio"])["ratio"] == pytest.approx(0.75)
    data = ngspice.table(WORK / "divider" / "divider.txt", ["v(b)", "i(V1)"])
    print(f"ngspice: divider ratio 0.75, sweep {data['scale'].tolist()}")
    assert np.allclose(data["v(b)"], 0.75 * data["scale"])
    assert np.allclose(data["i(V1)"], -data["scale"] / 4000)


def test_kit_models_load():
    deck = f"* one npn13G2 unit\n{ngspice.model_lines()}\nVb b 0 0.8\nVc c 0 1\nX1 c b 0 0 npn13G2 Nx=1\n.control\nop\nlet ic = -i(Vc)\necho \"ic = $&ic\"\n.endc\n.end\n"
    ic = ngspice.figures(ngspice.run(deck, WORK / "unit"), ["ic"])["ic"]
    print(f"ngspice: npn13G2 unit at 0.8 V gives {ic * 1e6:.1f} uA")
    assert 1e-6 < ic < 1e-3


def test_a_failing_deck_fails_with_one_line():
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed"):
        ngspice.run("* broken\nX1 a b nosuchcell\n.end\n", WORK / "broken")


@pytest.mark.parametrize(
    "output, reason",
    [
        ("", "no value printed for ratio"),
        ("ratio = abc\n", "is no number"),
        ("ratio = nan\n", "not finite"),
        ("ratio = 1\nratio = 2\n", "printed twice"),
    ],
)
def test_missing_or_garbled_figures_fail(output, reason):
    with pytest.raises(ngspice.NgspiceError, match=reason):
        ngspice.figures(output, ["ratio"])


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="wrote no"):
        ngspice.table(tmp_path / "absent.txt", ["v(b)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep v(b)\n 0 0\n 1 x\n")
    with pytest.raises(ngspice.NgspiceError, match="no number"):
        ngspice.table(garbled, ["v(b)"])
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep v(b)\n 0 0\n 1\n")
    with pytest.raises(ngspice.NgspiceError, match="unequal"):
        ngspice.table(short, ["v(b)"])
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" v-sweep v(b)\n 0 0\n")
    with pytest.raises(ngspice.NgspiceError, match="expected a scale"):
        ngspice.table(wrong, ["v(b)", "i(V1)"])
