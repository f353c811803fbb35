# Tests of the INL fit that reads the linearity testbench's log

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import inl  # noqa: E402

CHARGES = inl.CHARGES


def log(steps):
    # Write the lines the testbench prints, with ngspice's other output between them
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "trim_code = 7"]
    for charge, step in steps.items():
        lines += [f"charge_fC = {charge}", f"step_mV_at_{charge}fC = {step}"]
    return "\n".join(lines) + "\n"


def straight(gain=1.0, offset=0.0):
    return {q: offset + gain * q for q in CHARGES}


def with_error(charge, error_mV):
    steps = straight()
    steps[charge] += error_mV
    return steps


def run(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "inl.py"), str(path)], capture_output=True, text=True)


def test_a_straight_line_has_no_inl():
    percent, _, slope = inl.inl(straight(gain=0.98, offset=0.3))
    print(f"straight line: inl {percent:.2e} %, fitted gain {slope}")
    assert percent == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(0.98)


def test_a_bow_is_measured_against_a_worked_fit():
    # Steps q + 0.001 q^2 over the nine charges: least-squares line and its worst residual worked out by hand
    steps = {q: q + 0.001 * q * q for q in CHARGES}
    n = len(CHARGES)
    sx, sy = sum(CHARGES), sum(steps.values())
    sxx = sum(q * q for q in CHARGES)
    sxy = sum(q * steps[q] for q in CHARGES)
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    offset = (sy - slope * sx) / n
    worst = max(abs(steps[q] - offset - slope * q) for q in CHARGES)
    percent, _, fitted = inl.inl(steps)
    print(f"bow: inl {percent:.4f} %, hand {worst / steps[200] * 100:.4f} %")
    assert fitted == pytest.approx(slope)
    assert percent == pytest.approx(worst / steps[200] * 100)


def test_an_error_at_either_end_is_found():
    # The largest residual lies at 0 fC in one case and at 200 fC in the other
    low = inl.inl(with_error(0, 0.5))
    high = inl.inl(with_error(200, -0.5))
    print(f"error at 0 fC: {low[0]:.4f} % at {low[1]} fC, at 200 fC: {high[0]:.4f} % at {high[1]} fC")
    assert low[1] == 0 and high[1] == 200
    assert low[0] > 0 and high[0] > 0


def test_the_larger_of_two_errors_wins_in_either_order():
    # Two errors of unequal size, placed one way and then the other
    first = with_error(10, 0.3)
    first[150] -= 0.6
    second = with_error(10, 0.6)
    second[150] -= 0.3
    worst_first = inl.inl(first)
    worst_second = inl.inl(second)
    print(f"larger at 150 fC: {worst_first[1]} fC, larger at 10 fC: {worst_second[1]} fC")
    assert worst_first[1] == 150
    assert worst_second[1] == 10


def test_a_residual_just_past_one_percent_of_full_scale():
    # An error of e at 100 fC leaves a residual of e (1 - 1/9 - (100 - mean)^2 / Sxx) there
    mean = sum(CHARGES) / len(CHARGES)
    sxx = sum((q - mean) ** 2 for q in CHARGES)
    share = 1 - 1 / len(CHARGES) - (100 - mean) ** 2 / sxx
    for percent_wanted in (0.99, 1.01):
        error = percent_wanted / 100 * 200 / share
        percent, charge, _ = inl.inl(with_error(100, error))
        print(f"error {error:.4f} mV at 100 fC: inl {percent:.4f} % at {charge} fC")
        assert charge == 100
        assert percent == pytest.approx(percent_wanted, rel=1e-9)
    assert inl.inl(with_error(100, 1.01 / 100 * 200 / share))[0] > 1.0
    assert inl.inl(with_error(100, 0.99 / 100 * 200 / share))[0] < 1.0


def test_the_log_gives_the_figure(tmp_path):
    done = run(tmp_path, log(straight(gain=1.01)))
    print(done.stdout)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["inl"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["inl_fit_gain"]) == pytest.approx(1.01)


@pytest.mark.parametrize(
    "case, text",
    [
        ("missing charge", log({q: s for q, s in straight().items() if q != 5})),
        ("doubled charge", log(straight()) + "step_mV_at_50fC = 50\n"),
        ("garbled value", log(straight()).replace("step_mV_at_25fC = 25.0", "step_mV_at_25fC = 2x5")),
        ("value not a number", log(straight()).replace("step_mV_at_25fC = 25.0", "step_mV_at_25fC = nan")),
        ("charge outside the row", log(straight()) + "step_mV_at_300fC = 300\n"),
        ("no step at full scale", log({**straight(), 200: 0.0})),
        ("empty log", ""),
    ],
)
def test_bad_logs_fail(tmp_path, case, text):
    done = run(tmp_path, text)
    print(f"{case}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert "inl = " not in done.stdout


def test_a_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "inl.py"), str(tmp_path / "none.log")], capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode != 0


def test_no_log_named_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "inl.py")], capture_output=True, text=True, env=env)
    print(done.stderr.strip())
    assert done.returncode != 0
