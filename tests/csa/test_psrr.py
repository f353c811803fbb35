# Tests of the PSRR testbench on a behavioural stand-in of the CSA with a known supply coupling

import math
import re

import pytest

from sizing import ngspice

import circuit

WORK = circuit.ROOT / "build" / "test" / "csa" / "psrr"
BENCHES = circuit.ROOT / "benches"

# A gain of 1 / (a + b code) mV/fC as in the step testbench's tests, and a coupling from VDD to OUT of
# k V(VDD) / 1.2 V, scaled with temperature and behind one pole
STAND_IN = """
.param a=0.8 b=0.03 k=0.01 gamma=0 pole=1e12
.subckt csa IN OUT IBIAS TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
""" + circuit.STAND_IN_INPUT + """Bgain GAIN VSS V = 1 / (a + b * V(CODE))
Bripple RIPPLE VSS V = k * V(VDD) * V(VDD) / 2.4 * (1 + gamma * (temper - 27))
Rpole RIPPLE POLE 1k
Cpole POLE VSS {1 / (6.283185307 * 1k * pole)}
Bout OUT VSS V = 0.5 - V(GAIN) * V(X) + V(POLE)
Ba A VSS V = 0.8
Rsupply VDD VSS 6k
Rbias VDD IBIAS 50k
.ends csa
"""

CALIBRATION = ["trim_code", "calibration_gain_code0", "calibration_gain_code15"]


def deck(temp, vdd, bench="psrr", **params):
    # The corner's temperature and supply and the stand-in ahead of the testbench, its parameters behind it
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(circuit.ROOT)).rstrip()
    assert body.endswith(".end")
    law = " ".join(f"{name}={value}" for name, value in params.items())
    if law:
        body = body[: -len(".end")] + f".param {law}\n.end"
    return f"{title}\n.temp {temp}\n.param vdd={vdd}\n{STAND_IN}{body}\n"


def simulate(case, temp=27, vdd=1.2, **params):
    output = ngspice.run(deck(temp, vdd, **params), WORK / case)
    found = ngspice.figures(output, ["out_rest", "psrr", *CALIBRATION])
    print(f"psrr {case}: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found, output


def expected_psrr(k, vdd=1.2, temp=27, gamma=0, pole=1e12, frequency=1e6):
    # 1 V over the coupling's derivative k V(VDD) / 1.2 V at the pole's attenuation
    coupling = k * vdd / 1.2 * (1 + gamma * (temp - 27)) / math.sqrt(1 + (frequency / pole) ** 2)
    return -20 * math.log10(coupling)


@pytest.mark.parametrize("raw", [-3.0, 6.45, 6.55, 14.55, 20.0])
def test_the_psrr_bench_chooses_the_code_as_the_step_bench_does(raw):
    # Place the crossing of 1 mV/fC at code raw, around a rounding step and past each end of the range
    law = {"b": 0.03, "a": 1 - raw * 0.03}
    psrr, _ = simulate(f"raw_{raw}", **law)
    output = ngspice.run(deck(27, 1.2, bench="step", **law), WORK / f"step_raw_{raw}")
    step = ngspice.figures(output, CALIBRATION)
    print(f"raw {raw}: psrr bench code {psrr['trim_code']:.0f}, step bench code {step['trim_code']:.0f}")
    for name in CALIBRATION:
        assert psrr[name] == pytest.approx(step[name], rel=1e-6)


def test_a_calibration_without_a_trim_range_fails():
    with pytest.raises(ngspice.NgspiceError) as failure:
        simulate("equal_gains", a=1.0, b=0.0)
    print(f"equal gains: {failure.value}")


def test_a_worked_psrr():
    # A flat coupling of 1 % is 40 dB, and the code crosses 1 mV/fC at 6.67
    found, output = simulate("worked")
    assert found["trim_code"] == 7
    assert found["psrr"] == pytest.approx(40.0, abs=0.01)
    assert found["out_rest"] == pytest.approx(0.5 + 0.01 * 1.2 / 2, rel=1e-4)
    assert len(re.findall(r"^psrr = ", output, re.M)) == 1


def test_the_ripple_is_taken_at_1_mhz():
    # A pole at 1 MHz takes 3.01 dB off the response there and would take nearly nothing at low frequency
    found, _ = simulate("pole", pole=1e6)
    assert found["psrr"] == pytest.approx(expected_psrr(0.01, pole=1e6), abs=0.01)
    assert found["psrr"] == pytest.approx(40.0 + 10 * math.log10(2), abs=0.01)


def test_the_ripple_is_applied_at_the_corner_after_the_trim():
    # The coupling grows with the supply and the temperature, so a ripple taken at the calibration's 27 C
    # and 1.2 V would give 40 dB
    found, _ = simulate("corner", temp=85, vdd=1.26, gamma=0.002)
    assert found["trim_code"] == 7
    assert found["psrr"] == pytest.approx(expected_psrr(0.01, vdd=1.26, temp=85, gamma=0.002), abs=0.01)
    assert found["out_rest"] == pytest.approx(0.5 + 0.01 * 1.26 * 1.26 / 2.4 * (1 + 0.002 * 58), rel=1e-4)


def test_a_response_just_above_zero_is_measured():
    found, _ = simulate("tiny", k=1e-9)
    assert found["psrr"] == pytest.approx(180.0, abs=0.01)


def test_an_output_that_does_not_respond_fails():
    with pytest.raises(ngspice.NgspiceError) as failure:
        simulate("none", k=0)
    print(f"no response: {failure.value}")


@pytest.mark.parametrize("k, sign", [(0.01, "in phase"), (-0.01, "in antiphase")])
def test_the_phase_of_the_response_does_not_matter(k, sign):
    found, _ = simulate(f"phase_{k}", k=k)
    print(f"coupling {sign}: psrr {found['psrr']:.4f} dB")
    assert found["psrr"] == pytest.approx(40.0, abs=0.01)
