# Mismatch of the HBT reference cases against the hand figure

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import match_deck

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "test" / "mismatch"

SAMPLES = 20
WORKERS = 2
FIGURES = ("hbt_pair_deviation", "hbt_mirror_deviation", "mos_mirror_deviation")

# The kit gives every npn13G2 instance a 10 % sigma on its area factor
UNIT_SIGMA = 10.0
HAND = {
    "hbt_pair_deviation": UNIT_SIGMA * math.sqrt(1 / 4 + 1 / 4),
    "hbt_mirror_deviation": UNIT_SIGMA * math.sqrt(1 / 2 + 1 / 2),
}
FACTOR = 1.5

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(text):
    # Take each deviation once from a run's output, refusing a missing or garbled value
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            name, value = match.groups()
            if name in found:
                raise ValueError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{name} = {value} is no number") from None
            if not math.isfinite(found[name]):
                raise ValueError(f"{name} = {value} is not finite")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)}")
    return found


def within_factor(measured, hand, factor=FACTOR):
    return hand / factor <= measured <= hand * factor


def run_sample(seed, cells):
    return read_figures(match_deck.run(WORK / f"seed_{seed}", cells, match_deck.MISMATCH, seed))


@pytest.fixture(scope="module")
def samples():
    cells = match_deck.netlists()

    # Run the fixed seeds, two at a time
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda seed: run_sample(seed, cells), range(1, SAMPLES + 1)))
    return {name: [run[name] for run in runs] for name in FIGURES}


@pytest.mark.parametrize("figure", sorted(HAND))
def test_hbt_sigma_agrees_with_the_hand_figure(samples, figure):
    sigma = statistics.stdev(samples[figure])
    mean = statistics.mean(samples[figure])
    print(f"mismatch: {figure} sigma {sigma:.2f} % over {SAMPLES} samples, mean {mean:+.2f} %, hand {HAND[figure]:.2f} %")
    assert within_factor(sigma, HAND[figure]), f"{figure}: sigma {sigma:.2f} % against the hand {HAND[figure]:.2f} %"


def test_mos_deviation_is_sampled(samples):
    values = samples["mos_mirror_deviation"]
    print(f"mismatch: mos_mirror_deviation sigma {statistics.stdev(values):.3f} % over {SAMPLES} samples")
    assert len(set(values)) == SAMPLES, "every sample gives its own deviation"


def test_factor_bounds_in_both_directions():
    hand = HAND["hbt_pair_deviation"]
    assert within_factor(hand * 1.49, hand)
    assert not within_factor(hand * 1.51, hand)
    assert within_factor(hand / 1.49, hand)
    assert not within_factor(hand / 1.51, hand)


def test_hand_figures():
    assert HAND["hbt_pair_deviation"] == pytest.approx(7.071, abs=1e-3)
    assert HAND["hbt_mirror_deviation"] == pytest.approx(10.0)


def test_complete_output_is_read():
    text = "hbt_pair_deviation = 0.5079\nhbt_mirror_deviation = -2.24\nmos_mirror_deviation = -0.58\nother = 1\n"
    assert read_figures(text) == {"hbt_pair_deviation": 0.5079, "hbt_mirror_deviation": -2.24, "mos_mirror_deviation": -0.58}


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "no line for"),
        ("hbt_pair_deviation = 0.5\nhbt_mirror_deviation = 1\n", "no line for mos_mirror_deviation"),
        ("hbt_pair_deviation = abc\nhbt_mirror_deviation = 1\nmos_mirror_deviation = 1\n", "is no number"),
        ("hbt_pair_deviation = nan\nhbt_mirror_deviation = 1\nmos_mirror_deviation = 1\n", "not finite"),
        ("hbt_pair_deviation = 1\nhbt_pair_deviation = 2\n", "printed twice"),
    ],
)
def test_missing_or_garbled_output_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        read_figures(text)
