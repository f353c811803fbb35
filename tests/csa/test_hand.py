# Hand checks of the CSA's charge gain and rise time against small-signal figures of the same schematic

import math
from pathlib import Path

import pytest

from sizing import ngspice

import circuit

WORK = circuit.ROOT / "build" / "test" / "csa" / "hand"
CODE = 7
FREQUENCY = 100e6

# Testbench conventions of doc/csa.rst
BENCH = """Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Cdetector in 0 5p
Cload out 0 1p
"""


def operating_point():
    deck = f"""* hand check: operating point at tt
{circuit.header("tt")}{circuit.probed(["A"])}{BENCH}{circuit.trim_sources(CODE)}Xdut in out ibias trim3 trim2 trim1 trim0 vdd 0 a csa_probe
.control
op
let a_rest = v(a)
let in_rest = v(in)
echo "a_rest = $&a_rest"
echo "in_rest = $&in_rest"
.endc
.end
"""
    return ngspice.figures(ngspice.run(deck, WORK / "op"), ["a_rest", "in_rest"])


def small_signal(rest):
    # Hold IN and A at their rest levels, drive one with 1 V AC and read the currents of both holders. At
    # 100 MHz, near the loop's bandwidth; below some 30 MHz the model's self-heating turns Q1's
    # transadmittance so that it reads as -130 fF against the feedback capacitance
    omega = 2 * math.pi * FREQUENCY
    deck = f"""* hand check: admittances of IN and A at tt
{circuit.header("tt")}{circuit.probed(["A"])}{BENCH}{circuit.trim_sources(CODE)}.param drive_in=1 drive_a=0
Vin in 0 dc {rest["in_rest"]} ac {{drive_in}}
Va a 0 dc {rest["a_rest"]} ac {{drive_a}}
Xdut in out ibias trim3 trim2 trim1 trim0 vdd 0 a csa_probe
.control
ac lin 1 {FREQUENCY} {FREQUENCY}
let gm = -real(i(Va))
let feedback_pF = imag(i(Va)) / {omega} * 1e12
let input_pF = -imag(i(Vin)) / {omega} * 1e12
echo "gm = $&gm"
echo "feedback_pF = $&feedback_pF"
echo "input_pF = $&input_pF"
alterparam drive_in = 0
alterparam drive_a = 1
reset
ac lin 1 1e6 1e6
let follower_gain = mag(v(out))
echo "follower_gain = $&follower_gain"
ac lin 1 {FREQUENCY} {FREQUENCY}
let node_a_pF = -imag(i(Va)) / {omega} * 1e12
echo "node_a_pF = $&node_a_pF"
.endc
.end
"""
    names = ["gm", "feedback_pF", "input_pF", "follower_gain", "node_a_pF"]
    return ngspice.figures(ngspice.run(deck, WORK / "ac"), names)


def transient():
    # The step testbench's own measures, at the same code
    deck = f"""* hand check: step at 20 fC at tt
{circuit.header("tt")}{circuit.probed(["A"])}{BENCH}{circuit.trim_sources(CODE)}Icharge 0 in pulse(0 20u 20n 10p 10p 0.99n 1)
Xdut in out ibias trim3 trim2 trim1 trim0 vdd 0 a csa_probe
.control
tran 50p 80n 0 50p
meas tran rest find v(out) at=19n
meas tran peak min v(out) from=20n to=80n
let step = rest - peak
let charge_gain = step / 20f * 1e-12
let level10 = rest - 0.1 * step
let level90 = rest - 0.9 * step
meas tran t10 when v(out) = level10 fall=1
meas tran t90 when v(out) = level90 fall=1
let rise_time = (t90 - t10) * 1e9
echo "charge_gain = $&charge_gain"
echo "rise_time = $&rise_time"
.endc
.end
"""
    return ngspice.figures(ngspice.run(deck, WORK / "tran"), ["charge_gain", "rise_time"])


@pytest.fixture(scope="module")
def figures():
    rest = operating_point()
    found = {**rest, **small_signal(rest), **transient()}
    print("tt, code 7: " + ", ".join(f"{name} {value:.5g}" for name, value in found.items()))
    return found


def test_charge_gain_against_the_feedback_capacitance_and_the_follower(figures):
    # Q / C_f at A, times the follower's gain at OUT; the peak falls short of it by the loop's finite gain and
    # by Rf's discharge during the rise, some 10 %
    hand = figures["follower_gain"] / figures["feedback_pF"]
    ratio = figures["charge_gain"] / hand
    print(f"charge gain {figures['charge_gain']:.4f} mV/fC, G_f / C_f = {figures['follower_gain']:.4f} / {figures['feedback_pF']:.4f} pF = {hand:.4f} mV/fC, ratio {ratio:.3f}")
    assert 0.85 < ratio < 1.05


def test_rise_time_against_the_loop_estimate(figures):
    # One pole of the closed loop, tau = (C_D C_f + C_D C_A + C_f C_A) / (g_m C_f), and 2.2 tau from 10 to 90 %
    feedback = figures["feedback_pF"] * 1e-12
    detector = figures["input_pF"] * 1e-12 - feedback
    node_a = figures["node_a_pF"] * 1e-12 - feedback
    tau = (detector * feedback + detector * node_a + feedback * node_a) / (figures["gm"] * feedback)
    estimate = 2.2 * tau * 1e9
    ratio = figures["rise_time"] / estimate
    print(f"C_D {detector * 1e12:.3f} pF, C_f {feedback * 1e12:.3f} pF, C_A {node_a * 1e12:.3f} pF, g_m {figures['gm'] * 1e3:.3f} mS")
    print(f"rise time {figures['rise_time']:.3f} ns, loop estimate 2.2 tau = {estimate:.3f} ns, ratio {ratio:.3f}")
    assert 0.75 < ratio < 1.33
