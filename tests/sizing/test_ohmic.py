# Tests of the paper's ohmic figure of merit and its ngspice counterpart

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from sizing import extract, ngspice, ohmic
from sizing.extract import ExtractionError

import cards

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "test" / "sizing" / "ohmic"
TABLE_ONE = tomllib.loads((ROOT / "tests" / "fixtures" / "paper_table_one.toml").read_text())
FC = ohmic.factor(2.0)


# The equations against a direct optimization of eq. 11

@pytest.mark.parametrize("s, tau, beta", [(3.0, 0.3, 100), (5.5, 0.9, 800), (8.0, 3.0, 50)])
def test_eq14_reaches_fc_on_eq13(s, tau, beta):
    omega = math.sqrt(ohmic.tau_omega_squared(s, tau, beta, FC) / tau)
    assert ohmic.noise_factor_at_r_optimum(s, tau, beta, omega) == pytest.approx(FC, rel=1e-9)


@pytest.mark.parametrize("s, tau, beta, omega", [(5.0, 0.9, 800, 0.15), (2.0, 3.0, 50, 0.05)])
def test_eq12_minimizes_eq11(s, tau, beta, omega):
    found = minimize_scalar(lambda r: ohmic.noise_factor(r, s, tau, beta, omega), bounds=(1e-4, 10), method="bounded", options={"xatol": 1e-10})
    assert ohmic.r_optimum(s, tau, beta, omega) == pytest.approx(found.x, rel=1e-4)
    assert ohmic.noise_factor_at_r_optimum(s, tau, beta, omega) == pytest.approx(found.fun, rel=1e-9)


def direct_optimum(tau, beta):
    """Largest Omega at which eq. 11, minimized over r, still meets F_c, maximized over s"""

    def least(s, omega):
        return minimize_scalar(lambda r: ohmic.noise_factor(r, s, tau, beta, omega), bounds=(1e-5, 20), method="bounded", options={"xatol": 1e-12}).fun

    def reach(s):
        return brentq(lambda omega: least(s, omega) - FC, 1e-6, 10)

    found = minimize_scalar(lambda s: -reach(s), bounds=(1.0 / (FC - 1) + 0.01, 60), method="bounded", options={"xatol": 1e-6})
    return found.x, -found.fun


@pytest.mark.parametrize("tau", [0.3, 0.9, 3.0])
def test_eq16_meets_a_direct_optimization_of_eq11(tau):
    beta = 1e5
    s, omega = direct_optimum(tau, beta)
    process = ohmic.Process(beta=beta, tau0=tau * 1e-12, rb=100.0, cte=0.5e-14, ctc=0.5e-14)
    frequency = ohmic.frequency_eq16(process, FC)
    direct = omega / (2 * math.pi * process.rb * process.ct)
    print(f"ohmic: tau {tau}: s_opt {ohmic.s_optimum(tau, FC):.3f} against {s:.3f}, f_Fc {frequency / 1e9:.3f} against {direct / 1e9:.3f} GHz")
    assert ohmic.s_optimum(tau, FC) == pytest.approx(s, rel=0.01)
    assert frequency == pytest.approx(direct, rel=1e-3)


def test_eq17_by_hand():
    # tau = 1, beta = 100, 4 pi^2 tau_0 r_b C_T = 4 pi^2 1e-24 s^2
    process = ohmic.Process(beta=100, tau0=1e-12, rb=100.0, cte=0.5e-14, ctc=0.5e-14)
    fit = 0.011 - 0.05 - 0.01 + 2 / 11.372
    assert ohmic.frequency_eq17(process, 2.0) == pytest.approx(fit / (2 * math.pi * 1e-12), rel=1e-12)


def test_prediction_implies_its_own_length_and_current():
    process = ohmic.Process(beta=800, tau0=0.4e-12, rb=68.0, cte=4.8e-15, ctc=1.9e-15)
    p = ohmic.predict(process, 50.0)
    assert p["units"] == pytest.approx(p["s_opt"] * 68.0 / 50.0)
    assert p["ic"] == pytest.approx(extract.THERMAL_VOLTAGE / (p["r_opt"] * 50.0))
    omega = process.omega(p["f16"])
    assert ohmic.noise_factor(p["r_opt"], p["s_opt"], process.tau, process.beta, omega) == pytest.approx(FC, rel=1e-9)


# The paper's Table I

def test_table_one_s_opt_lies_in_the_range_of_eq15():
    floor = ohmic.s_optimum(0.0, FC)
    for process in TABLE_ONE["process"]:
        s = process["s_opt_eq15"]
        tau = ((2 * s * (FC - 1) - 2 - FC) ** 2 / FC - FC) / 4
        print(f"ohmic: Table I process {process['name']}: s_opt {s} means tau {tau:.3f}, eq. 15 gives back {ohmic.s_optimum(tau, FC):.3f}")
        assert s > floor
        assert ohmic.s_optimum(tau, FC) == pytest.approx(s, rel=1e-9)


# Table I puts process B's eq. 16 at -6.2 % of its numeric figure, outside the stated -3 %
MISSES = {"B": pytest.mark.xfail(strict=True, reason="Table I's process B lies at -6.2 %, outside the stated range")}


@pytest.mark.parametrize(
    "process", [pytest.param(process, id=process["name"], marks=MISSES.get(process["name"], ())) for process in TABLE_ONE["process"]]
)
def test_table_one_lies_in_the_stated_range(process):
    difference, met = ohmic.agreement(process["f_eq16_ghz"], process["f_numeric_ghz"])
    print(f"ohmic: Table I process {process['name']}: eq. 16 {difference:+.1%} from its numeric optimum")
    assert met


# Judgements

@pytest.mark.parametrize("difference, met", [(-0.0301, False), (-0.0299, True), (0.1299, True), (0.1301, False)])
def test_agreement_bounds(difference, met):
    assert ohmic.agreement(1 + difference, 1.0) == (pytest.approx(difference), met)


def test_agreement_without_a_numeric_figure_fails():
    with pytest.raises(ExtractionError, match="not positive"):
        ohmic.agreement(1.0, 0.0)


def test_best_takes_the_higher_of_unequal_points_in_both_orders():
    low, high = {"f_fc": 50e9, "units": 5}, {"f_fc": 50.1e9, "units": 7}
    assert ohmic.best([low, high]) is high
    assert ohmic.best([high, low]) is high


def test_best_of_nothing_fails():
    with pytest.raises(ExtractionError, match="no point"):
        ohmic.best([])


def test_crossing_interpolates_in_decibels():
    frequency = np.array([1e9, 1e10, 1e11])
    noise = ohmic.factor(np.array([1.0, 1.5, 2.5]))
    assert ohmic.crossing(frequency, noise, FC) == pytest.approx(10**10.5)


@pytest.mark.parametrize("level, expected", [(1.999, 1e10), (2.001, 0.0)])
def test_crossing_at_the_first_point(level, expected):
    frequency = np.array([1e9, 1e10, 1e11])
    noise = ohmic.factor(np.array([level, 2.0, 3.0]))
    found = ohmic.crossing(frequency, noise, FC)
    assert found == pytest.approx(expected) if expected else found == 0.0


def test_crossing_that_never_comes_fails():
    with pytest.raises(ExtractionError, match="stays under"):
        ohmic.crossing(np.array([1e9, 1e10]), ohmic.factor(np.array([1.0, 1.999])), FC)


@pytest.mark.parametrize("frequency, noise", [([1e9], [1.0]), ([1e9, 1e10], [1.0, -1.0]), ([1e10, 1e9], [1.0, 2.0])])
def test_garbled_noise_factor_fails(frequency, noise):
    with pytest.raises(ExtractionError, match="two or more"):
        ohmic.crossing(np.array(frequency), np.array(noise), FC)


def test_widen_only_where_the_best_point_sits_on_an_edge():
    counts, currents = [4, 6, 8], [1e-4, 2e-4, 4e-4]
    assert ohmic.widen(counts, currents, {"units": 6, "target": 2e-4}, 1.4) == ([], [])
    assert ohmic.widen(counts, currents, {"units": 8, "target": 2e-4}, 1.4) == ([11], [])
    assert ohmic.widen(counts, currents, {"units": 4, "target": 1e-4}, 1.4) == ([3], [pytest.approx(1e-4 / 1.4)])
    assert ohmic.widen(counts, currents, {"units": 6, "target": 4e-4}, 1.4) == ([], [pytest.approx(5.6e-4)])


def test_widen_past_the_model_limit_fails():
    with pytest.raises(ExtractionError, match="model's limit"):
        ohmic.widen([4, 6, 8], [1e-3, 2e-3, 3e-3], {"units": 6, "target": 3e-3}, 1.4)


def test_base_resistance_settles_at_the_predicted_bias():
    extraction = {
        "beta_peak": {"value": 800},
        "transit": {"tau0": 0.4e-12},
        "cte0": {"value": 2.4e-15},
        "ctc0": {"value": 1.9e-15},
        "rb": {"points": [{"ic": 1e-5, "rb": 60.0}, {"ic": 1e-4, "rb": 65.0}, {"ic": 3e-3, "rb": 70.0}]},
    }
    process, prediction = ohmic.settle_base_resistance(extraction, 50.0)
    assert process.rb == pytest.approx(extract.base_resistance_at(extraction, prediction["ic_unit"]), rel=1e-3)
    extraction["rb"]["points"] = [{"ic": 1e-5, "rb": 60.0}, {"ic": 2e-5, "rb": 65.0}]
    with pytest.raises(ExtractionError, match="outside the sweep"):
        ohmic.settle_base_resistance(extraction, 50.0)


# The noise bench

def test_missing_or_garbled_noise_output_fails_with_one_line(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no value printed") as error:
        ohmic.read_noise("", tmp_path, [(50.0, 0.8)], FC)
    assert "\n" not in str(error.value)
    with pytest.raises(ngspice.NgspiceError, match="wrote no"):
        ohmic.read_noise("ic_0 = 1e-3\n", tmp_path, [(50.0, 0.8)], FC)
    (tmp_path / "noise_0.txt").write_text(" frequency onoise_spectrum onoise_rs\n 1e9 1e-9 nan\n 1e10 1e-9 1e-9\n")
    with pytest.raises(ngspice.NgspiceError, match="not finite"):
        ohmic.read_noise("ic_0 = 1e-3\n", tmp_path, [(50.0, 0.8)], FC)
    (tmp_path / "noise_0.txt").write_text(" frequency onoise_spectrum onoise_rs\n 1e9 1e-9 0\n 1e10 1e-9 1e-9\n")
    with pytest.raises(ngspice.NgspiceError, match="no noise of R_s"):
        ohmic.read_noise("ic_0 = 1e-3\n", tmp_path, [(50.0, 0.8)], FC)


@pytest.fixture(scope="module")
def card_curve():
    return extract.gummel(cards.constant_card(), WORK / "card" / "gummel")


@pytest.mark.parametrize("source, current", [(200.0, 1e-3), (500.0, 0.3e-3)])
def test_bench_meets_the_papers_noise_factor_on_the_card(card_curve, source, current):
    device = cards.constant_card()
    run = WORK / "card" / f"bench_{source:g}"
    vbe = extract.vbe_at(card_curve, [current])[0]
    output = ngspice.run(ohmic.noise_deck(device, 1, [(source, vbe)], 10), run)
    data = ngspice.table(run / "noise_0.txt", ["onoise_spectrum", "onoise_rs"])
    noise = (data["onoise_spectrum"] / data["onoise_rs"]) ** 2
    ic = ngspice.figures(output, ["ic_0"])["ic_0"]
    beta = extract.interpolate_log(card_curve["ic"], card_curve["ic"] / card_curve["ib"], ic)
    re, rb = extract.THERMAL_VOLTAGE / ic, cards.KNOWN["RB"]
    ft = 1 / (2 * math.pi * (re * (cards.KNOWN["CJE"] + cards.KNOWN["CJC"]) + cards.KNOWN["TF"]))
    # Compare where omega r_e C_b'e stays under 0.2, as the paper's eq. 6 asks
    band = 2 * math.pi * data["scale"] * (cards.KNOWN["TF"] + re * cards.KNOWN["CJE"]) <= 0.2
    # The noise factor of Section III before its eq. 9
    total = rb + source
    paper = 1 + (rb + re / 2 + total * (total + 2 * re) / (2 * re * beta) + total**2 / (2 * re * beta**2) + total**2 / (2 * re) * (data["scale"] / ft) ** 2) / source
    worst = float(np.max(np.abs((noise[band] - 1) / (paper[band] - 1) - 1)))
    top = data["scale"][band][-1]
    print(f"ohmic: card at {source:g} ohm and {ic * 1e3:.2f} mA: F - 1 within {worst:.2%} of the paper's to {top / 1e9:.0f} GHz, F {10 * math.log10(noise[band][-1]):.2f} dB there")
    assert top >= 40e9
    assert worst < 0.02


def test_card_optimum_meets_eq16(card_curve):
    beta = extract.beta_peak(card_curve["ic"], card_curve["ic"] / card_curve["ib"])[0]
    process = ohmic.Process(beta=beta, tau0=cards.KNOWN["TF"], rb=cards.KNOWN["RB"], cte=cards.KNOWN["CJE"], ctc=cards.KNOWN["CJC"])
    prediction = ohmic.predict(process, 50.0)
    counts, currents = ohmic.sweep_grid(prediction, quick=True)
    points, counts, currents = ohmic.bracketed_sweep(cards.constant_card(), card_curve, 50.0, counts, currents, WORK / "card" / "sweep", per_decade=10)
    winner = ohmic.best(points)
    difference, met = ohmic.agreement(prediction["f16"], winner["f_fc"])
    print(
        f"ohmic: card eq. 16 {prediction['f16'] / 1e9:.2f} GHz, ngspice {winner['f_fc'] / 1e9:.2f} GHz ({difference:+.1%}), "
        f"units {prediction['units']:.2f} against {winner['units']}, counts {counts}"
    )
    assert met
    assert abs(winner["units"] / prediction["units"] - 1) < 0.2


def test_kit_sweep_finds_an_inner_best():
    device = extract.kit_device()
    curve = extract.gummel(device, WORK / "kit" / "gummel")
    points, counts, currents = ohmic.bracketed_sweep(device, curve, 50.0, [8, 13, 20], [0.3e-3, 0.6e-3, 1.2e-3], WORK / "kit", per_decade=10)
    winner = ohmic.best(points)
    print(f"ohmic: npn13G2 best of a small sweep {winner['f_fc'] / 1e9:.2f} GHz at {winner['units']} units, {winner['ic_unit'] * 1e3:.2f} mA per unit")
    assert min(counts) < winner["units"] < max(counts)
    assert min(currents) < winner["target"] < max(currents)
