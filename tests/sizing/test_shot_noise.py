# Tests of the base shot-noise bench and its 1/f corner fit

from pathlib import Path

import numpy as np
import pytest

from sizing import ngspice, shot_noise
from sizing.shot_noise import CHARGE, FitError

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "test" / "sizing" / "shot_noise"
CASES = ROOT / "tests" / "cases" / "sizing" / "shot_noise"

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
POINTS = 5

# Gummel-Poon cards without base resistance or capacitance, so that the white level is 2qIb and 2qIc/beta^2
WHITE_CARD = ".model qwhite npn (is=1e-16 bf=1000 kf=0)"
FLICKER_CARD = ".model qflicker npn (is=1e-16 bf=1000 kf=1e-11 af=1.5)"


def spectrum(white, corner, exponent=1.0, low=1.0, high=10e6, per_decade=20):
    # Make up a white plus flicker spectrum on log-spaced points
    frequency = np.logspace(np.log10(low), np.log10(high), int(round(np.log10(high / low) * per_decade)) + 1)
    return frequency, white * (1 + (corner / frequency) ** exponent)


def test_fit_finds_a_made_up_corner():
    frequency, density = spectrum(4.2e-27, 37e3)
    fit = shot_noise.fit_flicker(frequency, density)
    print(f"shot_noise: made-up corner 37 kHz, fitted {fit.corner:.6g} Hz")
    assert fit.corner == pytest.approx(37e3, rel=1e-9)
    assert fit.white == pytest.approx(4.2e-27, rel=1e-9)
    assert fit.worst_residual < 1e-9


def test_fit_takes_the_exponent():
    frequency, density = spectrum(1e-26, 5e3, exponent=1.2)
    assert shot_noise.fit_flicker(frequency, density, exponent=1.2).corner == pytest.approx(5e3, rel=1e-9)
    with pytest.raises(FitError, match="misses the spectrum"):
        shot_noise.fit_flicker(frequency, density, exponent=1.0)


def test_fit_keeps_the_band_below_its_top():
    frequency, density = spectrum(1e-26, 5e3, high=100e6)
    density = np.where(frequency > 10e6, density * 3, density)
    assert shot_noise.fit_flicker(frequency, density, top=10e6).corner == pytest.approx(5e3, rel=1e-9)
    with pytest.raises(FitError, match="misses the spectrum"):
        shot_noise.fit_flicker(frequency, density)


def test_fit_gives_the_same_corner_in_either_order():
    frequency, density = spectrum(4.2e-27, 37e3)
    forward = shot_noise.fit_flicker(frequency, density)
    backward = shot_noise.fit_flicker(frequency[::-1], density[::-1])
    shuffled = np.random.default_rng(7).permutation(len(frequency))
    mixed = shot_noise.fit_flicker(frequency[shuffled], density[shuffled])
    assert backward.corner == pytest.approx(forward.corner, rel=1e-12)
    assert mixed.corner == pytest.approx(forward.corner, rel=1e-12)


@pytest.mark.parametrize("corner, passes", [(1e6 / 1.001, True), (1e6 * 1.001, False), (10 * 1.001, True), (10 / 1.001, False)])
def test_fit_needs_a_decade_each_side_of_the_corner(corner, passes):
    frequency, density = spectrum(1e-26, corner)
    if passes:
        assert shot_noise.fit_flicker(frequency, density).corner == pytest.approx(corner, rel=1e-9)
    else:
        with pytest.raises(FitError, match="times (below the top|above the bottom)"):
            shot_noise.fit_flicker(frequency, density)


@pytest.mark.parametrize(
    "residual, passes",
    [
        ([0.0199, -0.001, 0.0], True),
        ([0.0, -0.001, -0.0199], True),
        ([0.0201, -0.001, 0.0], False),
        ([0.0, 0.001, -0.0201], False),
        ([-0.0201, 0.0199], False),
        ([0.0199, -0.0201], False),
    ],
)
def test_residual_bound_in_both_orders(residual, passes):
    if passes:
        assert shot_noise.check_residual(residual) == pytest.approx(max(abs(value) for value in residual))
    else:
        with pytest.raises(FitError, match="more than 2%"):
            shot_noise.check_residual(residual)


def test_fit_refuses_a_bump_it_cannot_follow():
    frequency, density = spectrum(4.2e-27, 3e3)
    bumped = density * (1 + 0.5 / (1 + (frequency / 2e5) ** 2) * (frequency > 1e4))
    with pytest.raises(FitError, match="misses the spectrum"):
        shot_noise.fit_flicker(frequency, bumped)


def test_fit_needs_eight_points():
    frequency = np.logspace(1, 6, 8)
    density = 1e-26 * (1 + 1e3 / frequency)
    assert shot_noise.fit_flicker(frequency, density).corner == pytest.approx(1e3, rel=1e-9)
    with pytest.raises(FitError, match="7 frequencies, fewer than 8"):
        shot_noise.fit_flicker(frequency[:7], density[:7])
    with pytest.raises(FitError, match="fewer than 8"):
        shot_noise.fit_flicker(np.repeat(frequency[:4], 2), np.repeat(density[:4], 2))


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda f, s: (f, np.where(f == f[5], np.nan, s)), "not finite"),
        (lambda f, s: (f, np.where(f == f[5], -s, s)), "not positive"),
        (lambda f, s: (f, np.where(f == f[5], 0.0, s)), "not positive"),
        (lambda f, s: (np.where(f == f[0], 0.0, f), s), "not positive"),
        (lambda f, s: (f, s[:-1]), "differ in shape"),
        (lambda f, s: (f, 1e-26 - 1e-27 / f + 0 * s), "no flicker part"),
        (lambda f, s: (f, 1e-20 / f - 1e-30 + 0 * s), "no white level"),
    ],
)
def test_fit_refuses_garbled_spectra(change, reason):
    frequency, density = change(*spectrum(1e-26, 1e3))
    with pytest.raises(FitError, match=reason):
        shot_noise.fit_flicker(frequency, density)


def test_fit_refuses_a_bad_exponent():
    with pytest.raises(FitError, match="not positive"):
        shot_noise.fit_flicker(*spectrum(1e-26, 1e3), exponent=0.0)


def test_flicker_law_finds_k_and_af():
    currents = np.array([3e-9, 13e-9, 50e-9])
    coefficients = 2.4e-8 * currents**1.8
    for order in (slice(None), slice(None, None, -1)):
        k, af = shot_noise.flicker_law(currents[order], coefficients[order])
        assert k == pytest.approx(2.4e-8, rel=1e-9)
        assert af == pytest.approx(1.8, rel=1e-9)


@pytest.mark.parametrize(
    "currents, coefficients, reason",
    [
        ([1e-8], [1e-22], "two different currents"),
        ([1e-8, 1e-8], [1e-22, 2e-22], "two different currents"),
        ([1e-8, -2e-8], [1e-22, 2e-22], "not positive"),
        ([1e-8, 2e-8], [1e-22, 0.0], "not positive"),
        ([1e-8, 2e-8], [1e-22, np.inf], "not finite"),
        ([1e-8, 2e-8], [1e-22], "differ in shape"),
    ],
)
def test_flicker_law_refuses_garbled_input(currents, coefficients, reason):
    with pytest.raises(FitError, match=reason):
        shot_noise.flicker_law(currents, coefficients)


@pytest.mark.parametrize("ratio, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False), (1.0, True)])
def test_ratio_bound(ratio, passes):
    assert shot_noise.agrees(ratio) is passes


def test_ratio_bound_refuses_nan():
    with pytest.raises(FitError, match="not finite"):
        shot_noise.agrees(float("nan"))


def test_white_level_of_a_gummel_poon_card_is_2qib():
    device = shot_noise.card_units(WHITE_CARD, "qwhite", 1)
    m = shot_noise.measure(device, 1, 10e-6, WORK / "white", points_per_decade=POINTS)
    band = m.frequency <= shot_noise.FIT_TOP
    ratio = m.base_noise[band] / (2 * CHARGE * m.ib)
    source = m.source_thermal[band] / (4 * BOLTZMANN * TEMPERATURE / m.source)
    feedback = m.feedback_thermal[band] / (4 * BOLTZMANN * TEMPERATURE / m.feedback)
    print(f"shot_noise: Gummel-Poon, Ib {m.ib * 1e9:.3f} nA, base noise over 2qIb {ratio.min():.5f} to {ratio.max():.5f}")
    print(f"shot_noise: R_G noise over 4kT/R_G {source.min():.5f} to {source.max():.5f}, R_F {feedback.min():.5f} to {feedback.max():.5f}")
    assert np.all(np.abs(ratio - 1) < 0.003)
    assert np.all(np.abs(source - 1) < 0.001)
    assert np.all(np.abs(feedback - 1) < 0.01)


def test_corner_of_a_gummel_poon_card_by_hand():
    device = shot_noise.card_units(FLICKER_CARD, "qflicker", 1)
    m = shot_noise.measure(device, 1, 10e-6, WORK / "flicker", points_per_decade=POINTS)
    result = shot_noise.analyse(m)

    # Equate KF * Ib^AF / f with 2qIb
    by_hand = 1e-11 * m.ib**0.5 / (2 * CHARGE)
    print(f"shot_noise: Gummel-Poon corner {result.fit.corner:.1f} Hz, by hand {by_hand:.1f} Hz, ratio {result.ratio:.5f}")
    assert (m.kf, m.af, m.ef) == (1e-11, 1.5, 1.0)
    assert result.fit.corner == pytest.approx(by_hand, rel=0.005)
    assert abs(result.ratio - 1) < 0.003


@pytest.mark.parametrize(
    "case, reason",
    [
        ("no_spectrum", "ngspice wrote no"),
        ("garbled_spectrum", "no number"),
        ("short_spectrum", "unequal length"),
        ("garbled_figure", "vce = 0.97455.2 is no number"),
        ("missing_figure", "no value printed for gpi"),
        ("empty_output", "no value printed for ib, ic"),
        ("unbiased", "is not biased"),
        ("thermal_over_total", "exceeds the total"),
    ],
)
def test_missing_or_garbled_output_fails_with_one_line(case, reason):
    folder = CASES / case
    with pytest.raises(ngspice.NgspiceError, match=reason) as error:
        shot_noise.read_run((folder / "run.out").read_text(), folder, 1, 17.8e6, 1e9)
    print(f"shot_noise: {case}: {error.value}")
    assert "\n" not in str(error.value)


def test_clean_case_reads():
    folder = CASES / "clean"
    m = shot_noise.read_run((folder / "run.out").read_text(), folder, 1, 17.8e6, 1e9)
    assert m.ib == pytest.approx(1.32157e-8)
    assert len(m.frequency) == 3


@pytest.fixture(scope="module")
def kit_results():
    sweep = [(1, 2.5e-6), (1, 10e-6), (1, 40e-6), (2, 10e-6)]
    return shot_noise.run_sweep(points_per_decade=POINTS, sweep=sweep, work=WORK / "kit")


def test_kit_bench_gives_2qib_and_the_model_corner(kit_results):
    for r in kit_results:
        print(
            f"shot_noise: kit, {r.measurement.units} unit(s) at {r.collector_current_per_unit * 1e6:.3g} uA: "
            f"ratio {r.ratio:.4f}, corner {r.fit.corner / 1e3:.2f} kHz, model's {r.model_fit.corner / 1e3:.2f} kHz"
        )
        assert shot_noise.agrees(r.ratio)
        assert r.fit.corner == pytest.approx(r.model_fit.corner, rel=0.02)
    corners = [r.fit.corner for r in kit_results[:3]]
    assert corners[0] < corners[1] < corners[2]


def test_repeated_units_keep_the_corner_of_one(kit_results):
    one, two = kit_results[1], kit_results[3]
    assert two.measurement.units == 2
    assert two.fit.corner == pytest.approx(one.fit.corner, rel=0.02)
    assert two.ratio == pytest.approx(one.ratio, rel=0.005)


def test_kit_flicker_law_matches_the_card(kit_results):
    singles = kit_results[:3]
    k, af = shot_noise.flicker_law([r.measurement.ib for r in singles], [r.fit.flicker for r in singles])
    card = singles[0].measurement
    print(f"shot_noise: kit flicker law K {k:.3g}, AF {af:.3f}; card kfn {card.kf:.3g}, afn {card.af:g}")
    assert af == pytest.approx(card.af, abs=0.02)
    assert k == pytest.approx(card.kf, rel=0.1)


def test_document_names_its_command_and_commit(kit_results):
    law = shot_noise.flicker_law([r.measurement.ib for r in kit_results[:3]], [r.fit.flicker for r in kit_results[:3]])
    text = shot_noise.document(kit_results, kit_results[1:2], law, "abc1234", points_per_decade=POINTS)
    first = text.splitlines()[0]
    assert first == ".. Generated by ``python -m sizing.shot_noise`` from commit abc1234. Do not edit."
    assert "Every ratio is within 5% of 1." in text
    assert f"at {POINTS} points a decade" in text


def test_document_lists_each_miss(kit_results):
    law = (2.4e-8, 1.8)
    shifted = [shot_noise.Result(r.measurement, r.fit, r.model_fit, 1.06, 0.0, 0.18) for r in kit_results[:1]]
    text = shot_noise.document(kit_results[1:] + shifted, shifted, law, "abc1234", points_per_decade=POINTS)
    assert text.count("ratio 1.0600") == 2
    assert "Ratios more than 5% from 1" in text


def test_deck_starts_with_its_title():
    text = shot_noise.deck(shot_noise.card_units(WHITE_CARD, "qwhite", 2), 20e-6, 1e7)
    assert text.startswith("* npn13G2 base current noise")
    assert [line for line in text.splitlines() if line.startswith("Q")] == ["Q1 cq bq 0 qwhite", "Q2 cq bq 0 qwhite"]
