# Tests of the step and linearity testbenches on a behavioural stand-in of the CSA

import re
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import ngspice

import circuit

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "test" / "csa" / "benches"
sys.path.insert(0, str(ROOT / "benches"))

import inl  # noqa: E402

# A gain of 1 / (a + b code) mV/fC, scaled with temperature and supply, with a bow of k per pC
STAND_IN = """
.param a=0.8 b=0.03 alpha=0 beta=0 k=0 sign=1
.subckt csa IN OUT IBIAS TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
""" + circuit.STAND_IN_INPUT + """Bgain GAIN VSS V = sign / (a + b * V(CODE)) * (1 + alpha * (temper - 27)) * (1 + beta * (V(VDD) - 1.2))
Bout OUT VSS V = 0.5 - V(GAIN) * V(X) * (1 + k * V(X))
Ba A VSS V = 0.8
Rsupply VDD VSS 6k
Rbias VDD IBIAS 50k
.ends csa
"""

CALIBRATION = ".include $ROOT/benches/calibration.inc"
CALIBRATED = ["step", "linearity", "noise"]


def deck(bench, temp, vdd, **params):
    # Put the corner's temperature and supply and the stand-in in front of the testbench, and the law and any
    # parameter behind it, where signoff puts those of --at
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    law = " ".join(f"{name}={value}" for name, value in params.items())
    head = f".temp {temp}\n.param vdd={vdd}\n" + STAND_IN
    if law:
        body = body.rstrip()
        assert body.endswith(".end")
        body = body[: -len(".end")] + f".param {law}\n.end\n"
    return f"{title}\n{head}{body}"


def simulate(bench, case, temp=27, vdd=1.2, calibrated=True, **params):
    output = ngspice.run(deck(bench, temp, vdd, **params), WORK / bench / case)
    names = ["trim_code", "out_rest"]
    if calibrated:
        names += ["calibration_gain_code0", "calibration_gain_code15"]
    if bench == "step":
        names += ["charge_gain", "rise_time", "supply_current", "q1_vce_max"]
    else:
        names += ["out_at_200fC", "a_at_200fC"]
    found = ngspice.figures(output, names)
    print(f"{bench} {case}: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found, output


def gain(a, b, code):
    return 1 / (a + b * code)


@pytest.mark.parametrize("bench", CALIBRATED)
def test_each_bench_includes_the_one_calibration(bench):
    # One include line, and no copy of the search itself
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.count(CALIBRATION) == 1
    assert "define trim_raw" not in text


def test_a_worked_calibration():
    # Inverse gain 0.8 + 0.03 code crosses 1 mV/fC at code 6.67
    found, _ = simulate("step", "worked")
    assert found["trim_code"] == 7
    assert found["calibration_gain_code0"] == pytest.approx(gain(0.8, 0.03, 0), rel=1e-4)
    assert found["calibration_gain_code15"] == pytest.approx(gain(0.8, 0.03, 15), rel=1e-4)
    assert found["charge_gain"] == pytest.approx(gain(0.8, 0.03, 7), rel=1e-4)
    assert found["rise_time"] == pytest.approx(0.8, rel=0.02)
    assert found["supply_current"] == pytest.approx(1.2 / 6e3 * 1e3 + 0.01, rel=1e-4)
    assert found["q1_vce_max"] == pytest.approx(0.8)
    assert found["out_rest"] == pytest.approx(0.5)


def test_the_code_is_chosen_at_27_c_and_1_2_v_and_held_at_the_corner():
    # The drift with temperature and supply reaches the measured gain, and the code stays that of 27 C and 1.2 V
    law = {"alpha": -0.001, "beta": 0.2}
    found, _ = simulate("step", "held", temp=85, vdd=1.26, **law)
    drift = (1 - 0.001 * (85 - 27)) * (1 + 0.2 * (1.26 - 1.2))
    assert found["trim_code"] == 7
    assert found["calibration_gain_code0"] == pytest.approx(gain(0.8, 0.03, 0), rel=1e-4)
    assert found["charge_gain"] == pytest.approx(gain(0.8, 0.03, 7) * drift, rel=1e-4)
    assert found["supply_current"] == pytest.approx(1.26 / 6e3 * 1e3 + 0.01, rel=1e-4)


@pytest.mark.parametrize(
    "raw, code",
    [
        (6.45, 6),
        (6.55, 7),
        (-0.45, 0),
        (-3.0, 0),
        (14.45, 14),
        (14.55, 15),
        (15.45, 15),
        (15.55, 15),
        (20.0, 15),
    ],
)
def test_rounding_and_clamping_of_the_code(raw, code):
    # Place the crossing of 1 mV/fC at code raw, just past each rounding step and each end of the range
    b = 0.03
    a = 1 - raw * b
    found, _ = simulate("step", f"raw_{raw}", a=a, b=b)
    assert found["trim_code"] == code
    assert found["charge_gain"] == pytest.approx(gain(a, b, code), rel=1e-4)


@pytest.mark.parametrize(
    "case, law",
    [
        ("equal_gains", {"a": 1.0, "b": 0.0}),
        ("range_just_under_ten_percent", {"a": 0.95, "b": 0.95 * 0.099 / 15}),
        ("negative_step", {"sign": -1}),
        ("no_step", {"sign": 0}),
    ],
)
def test_a_calibration_without_two_positive_steps_ten_percent_apart_fails(case, law):
    with pytest.raises(ngspice.NgspiceError) as failure:
        simulate("step", case, **law)
    print(f"{case}: {failure.value}")


def test_a_range_just_over_ten_percent_calibrates():
    a, b = 0.95, 0.95 * 0.101 / 15
    found, _ = simulate("step", "range_just_over_ten_percent", a=a, b=b)
    assert found["calibration_gain_code0"] / found["calibration_gain_code15"] == pytest.approx(1.101, rel=1e-4)
    assert found["trim_code"] == round((1 - a) / b)


@pytest.mark.parametrize("code", [0, 15])
def test_a_held_code_replaces_the_calibration(code):
    found, output = simulate("linearity", f"held_{code}", calibrated=False, held_code=code)
    assert found["trim_code"] == code
    assert "calibration_gain" not in output
    assert found["out_at_200fC"] == pytest.approx(0.5 - 0.2 * gain(0.8, 0.03, code), rel=1e-3)


@pytest.mark.parametrize("code", [16, 3.5])
def test_a_held_code_outside_the_codes_fails(code):
    with pytest.raises(ngspice.NgspiceError) as failure:
        simulate("step", f"held_{code}", calibrated=False, held_code=code)
    print(f"held code {code}: {failure.value}")


def post(output, case):
    # Run the INL fit on the deck's output as signoff's post step would
    log = WORK / "linearity" / case / "run.log"
    log.write_text(output)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "inl.py"), str(log)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return float(re.search(r"^inl = (\S+)$", done.stdout, re.M).group(1))


def test_the_linearity_bench_prints_every_charge_and_its_inl():
    found, output = simulate("linearity", "straight", temp=85, vdd=1.14, alpha=-0.001, beta=0.2)
    charges = [int(value) for value in re.findall(r"^charge_fC = (\S+)$", output, re.M)]
    assert tuple(charges) == inl.CHARGES
    assert found["trim_code"] == 7
    assert found["out_at_200fC"] == pytest.approx(0.5 - 0.2 * gain(0.8, 0.03, 7) * (1 - 0.058) * (1 - 0.012), rel=1e-3)
    percent = post(output, "straight")
    print(f"straight: inl {percent:.2e} %")
    assert percent < 1e-3


def test_the_linearity_bench_measures_a_bow():
    # The stand-in compresses by k times the charge in pC, so the calibration at 20 fC sees 1 % less gain and
    # takes code 6; the INL follows from the law itself
    found, output = simulate("linearity", "bow", k=-0.5)
    law = {q: gain(0.8, 0.03, 6) * q * (1 - 0.5 * q / 1000) for q in inl.CHARGES}
    expected = inl.inl(law)[0]
    percent = post(output, "bow")
    print(f"bow: inl {percent:.4f} %, from the law {expected:.4f} %")
    assert found["trim_code"] == 6
    assert percent == pytest.approx(expected, rel=2e-3)
    assert percent > 1.0
