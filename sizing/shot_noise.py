"""Base current noise of npn13G2 on the common-feedback bench"""

import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import ngspice

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "sizing" / "shot_noise"
TABLE = ROOT / "doc" / "sizing" / "shot_noise.rst"
COMMAND = "python -m sizing.shot_noise"

CHARGE = 1.602176634e-19

# Emitter of one Nx = 1 unit, 0.07 um by 0.90 um as the kit's model header gives it
UNIT_AREA_UM2 = 0.07 * 0.90

SOURCE_RESISTANCE = 1e9
COLLECTOR_BASE_VOLTAGE = 0.25
BETA_GUESS = 750.0
VBE_GUESS = 0.72

# Bias points as (units, collector current per unit)
SWEEP = [(1, 2.5e-6), (1, 5e-6), (1, 10e-6), (1, 20e-6), (1, 40e-6), (16, 150e-6 / 16)]
VCB_SWEEP = [0.1, 0.25, 0.5]
VCB_CURRENT = 10e-6

START_FREQUENCY = 1.0
STOP_FREQUENCY = 100e6
POINTS_PER_DECADE = 20

# Keep the fit below 10 MHz, where the device's other noise referred to the base stays under 1 % of 2qIb at 2.5 uA
FIT_TOP = 10e6

MINIMUM_POINTS = 8
RESIDUAL_BOUND = 0.02
CORNER_MARGIN = 10.0
RATIO_BOUND = 0.05

SPECTRUM_FILE = "spectrum.txt"
SPECTRUM_COLUMNS = ["inoise_spectrum", "source_thermal", "feedback_thermal", "model_shot", "model_flicker"]
OPERATING_POINT = ["ib", "ic", "vbe", "vce", "gpi", "kf", "af", "ef"]


class FitError(ValueError):
    """A spectrum or a set of corners that the fit refuses"""


@dataclass(frozen=True)
class Device:
    """The transistors under test, as the deck places and names them"""

    netlist: str
    noise_names: list
    flicker_suffix: str
    model: str
    flicker_parameters: tuple
    gpi: list


def kit_units(units):
    # Repeat the kit's npn13G2 unit, one instance a unit
    lines = [ngspice.model_lines()]
    lines += [f"X{k} cq bq 0 0 npn13G2 Nx=1" for k in range(1, units + 1)]
    return Device(
        netlist="\n".join(lines),
        noise_names=[f"q.x{k}.qnpn13g2" for k in range(1, units + 1)],
        flicker_suffix="_1overfbe",
        model="x1:npn13g2_nx_vbic",
        flicker_parameters=("kfn", "afn", "bfn"),
        gpi=[f"@q.x{k}.qnpn13g2[gpi]" for k in range(1, units + 1)],
    )


def card_units(card, model, units):
    # Place a Gummel-Poon card of a test, whose flicker noise ngspice takes as 1/f
    lines = [card.strip()]
    lines += [f"Q{k} cq bq 0 {model}" for k in range(1, units + 1)]
    return Device(
        netlist="\n".join(lines),
        noise_names=[f"q{k}" for k in range(1, units + 1)],
        flicker_suffix="_1overf",
        model=model,
        flicker_parameters=("kf", "af", None),
        gpi=[f"@q{k}[gpi]" for k in range(1, units + 1)],
    )


def feedback_resistance(collector_current, source=SOURCE_RESISTANCE, vcb=COLLECTOR_BASE_VOLTAGE):
    """Feedback resistor that holds the collector about vcb above the base"""
    return vcb / (collector_current / BETA_GUESS + VBE_GUESS / source)


def deck(device, collector_current, feedback, source=SOURCE_RESISTANCE, points_per_decade=POINTS_PER_DECADE):
    """The common-feedback bench with an ideal collector load and a current input"""
    load = collector_current * (1 + 1 / BETA_GUESS) + VBE_GUESS / source
    kf, af, ef = device.flicker_parameters
    exponent = f"@{device.model}[{ef}]" if ef else "1"
    shot = " + ".join(f"onoise_{name}_ib" for name in device.noise_names)
    flicker = " + ".join(f"onoise_{name}{device.flicker_suffix}" for name in device.noise_names)
    gpi = " + ".join(device.gpi)
    return f"""* npn13G2 base current noise, common-feedback bench
{device.netlist}
Iload 0 c DC {load:.6g}
Vcollector c cq 0
Rf c b {feedback:.6g}
Rg b 0 {source:.6g}
Iin 0 b DC 0 AC 1
Vbase b bq 0
.control
set wr_singlescale
set wr_vecnames
set sqrnoise
op
let ib = i(Vbase)
let ic = i(Vcollector)
let vbe = v(bq)
let vce = v(cq)
let gpi = {gpi}
let kf = @{device.model}[{kf}]
let af = @{device.model}[{af}]
let ef = {exponent}
echo "ib = $&ib"
echo "ic = $&ic"
echo "vbe = $&vbe"
echo "vce = $&vce"
echo "gpi = $&gpi"
echo "kf = $&kf"
echo "af = $&af"
echo "ef = $&ef"
noise v(c) Iin dec {points_per_decade} {START_FREQUENCY:g} {STOP_FREQUENCY:g} 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let source_thermal = onoise_rg_thermal / gain
let feedback_thermal = onoise_rf_thermal / gain
let model_shot = ({shot}) / gain
let model_flicker = ({flicker}) / gain
wrdata {SPECTRUM_FILE} {" ".join(SPECTRUM_COLUMNS)}
.endc
.end
"""


@dataclass(frozen=True)
class Measurement:
    """Operating point and input-referred spectra of one bench run, in A and A^2/Hz"""

    units: int
    feedback: float
    source: float
    ib: float
    ic: float
    vbe: float
    vce: float
    gpi: float
    kf: float
    af: float
    ef: float
    frequency: np.ndarray
    total: np.ndarray
    source_thermal: np.ndarray
    feedback_thermal: np.ndarray
    model_shot: np.ndarray
    model_flicker: np.ndarray

    @property
    def base_noise(self):
        return self.total - self.source_thermal - self.feedback_thermal


def read_run(output, folder, units, feedback, source):
    """Read the operating point and the spectra that one run printed and wrote"""
    point = ngspice.figures(output, OPERATING_POINT)
    data = ngspice.table(Path(folder) / SPECTRUM_FILE, SPECTRUM_COLUMNS)
    if point["ib"] <= 0 or point["ic"] <= 0:
        raise ngspice.NgspiceError(f"the bench in {folder} is not biased: ib = {point['ib']:g}, ic = {point['ic']:g}")
    measurement = Measurement(
        units=units,
        feedback=feedback,
        source=source,
        **point,
        frequency=data["scale"],
        total=data["inoise_spectrum"],
        source_thermal=data["source_thermal"],
        feedback_thermal=data["feedback_thermal"],
        model_shot=data["model_shot"],
        model_flicker=data["model_flicker"],
    )
    if np.any(measurement.base_noise <= 0):
        raise ngspice.NgspiceError(f"the resistors' thermal noise in {folder} exceeds the total")
    return measurement


def measure(device, units, collector_current, folder, vcb=COLLECTOR_BASE_VOLTAGE, points_per_decade=POINTS_PER_DECADE):
    """Run the bench once at a total collector current and read it"""
    feedback = feedback_resistance(collector_current, vcb=vcb)
    text = deck(device, collector_current, feedback, points_per_decade=points_per_decade)
    output = ngspice.run(text, folder)
    return read_run(output, folder, units, feedback, SOURCE_RESISTANCE)


@dataclass(frozen=True)
class Fit:
    """White level, flicker coefficient and corner of S(f) = white + flicker / f^exponent"""

    white: float
    flicker: float
    exponent: float
    corner: float
    worst_residual: float


def check_residual(residual, bound=RESIDUAL_BOUND):
    """The largest relative distance of the fit from the spectrum, failing past the bound"""
    worst = float(np.max(np.abs(residual)))
    if worst > bound:
        raise FitError(f"the fit misses the spectrum by {worst:.2%}, more than {bound:.0%}")
    return worst


def check_corner(corner, lowest, highest, margin=CORNER_MARGIN):
    """Fail unless the spectrum reaches a margin below and above the corner"""
    if corner * margin > highest:
        raise FitError(f"corner {corner:.4g} Hz is less than {margin:g} times below the top of the band, {highest:.4g} Hz")
    if corner / margin < lowest:
        raise FitError(f"corner {corner:.4g} Hz is less than {margin:g} times above the bottom of the band, {lowest:.4g} Hz")


def fit_flicker(frequency, density, exponent=1.0, top=None):
    """Fit white + flicker / f^exponent to a spectrum in relative error, and find its corner"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise FitError("frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise FitError("the spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise FitError("the spectrum holds a frequency or density that is not positive")
    if not np.isfinite(exponent) or exponent <= 0:
        raise FitError(f"flicker exponent {exponent} is not positive")

    # Keep the band below its top
    if top is not None:
        keep = frequency <= top
        frequency, density = frequency[keep], density[keep]
    if len(np.unique(frequency)) < MINIMUM_POINTS:
        raise FitError(f"the spectrum has {len(np.unique(frequency))} frequencies, fewer than {MINIMUM_POINTS}")

    # Solve for both terms in relative error
    shape = frequency ** -exponent
    design = np.column_stack([1 / density, shape / density])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    if white <= 0:
        raise FitError(f"the fit finds no white level (white = {white:.3g})")
    if flicker <= 0:
        raise FitError(f"the fit finds no flicker part (flicker = {flicker:.3g})")

    # Judge the fit and the band around the corner
    worst = check_residual((white + flicker * shape) / density - 1)
    corner = float((flicker / white) ** (1 / exponent))
    check_corner(corner, float(frequency.min()), float(frequency.max()))
    return Fit(float(white), float(flicker), float(exponent), corner, worst)


def flicker_law(currents, coefficients):
    """Fit K and AF of flicker = K * I^AF over unit base currents"""
    currents = np.asarray(currents, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    if currents.ndim != 1 or currents.shape != coefficients.shape:
        raise FitError("currents and flicker coefficients differ in shape")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(coefficients))):
        raise FitError("a current or flicker coefficient is not finite")
    if np.any(currents <= 0) or np.any(coefficients <= 0):
        raise FitError("a current or flicker coefficient is not positive")
    if len(np.unique(currents)) < 2:
        raise FitError("the flicker law needs at least two different currents")
    af, log_k = np.polyfit(np.log(currents), np.log(coefficients), 1)
    return float(np.exp(log_k)), float(af)


def agrees(ratio, bound=RATIO_BOUND):
    """True when a measured white level is within the bound of 2qIb"""
    if not np.isfinite(ratio):
        raise FitError(f"ratio {ratio} is not finite")
    return abs(ratio - 1) <= bound


@dataclass(frozen=True)
class Result:
    """What the study prints for one bias point"""

    measurement: Measurement
    fit: Fit
    model_fit: Fit
    ratio: float
    source_share: float
    feedback_share: float

    @property
    def collector_current_per_unit(self):
        return self.measurement.ic / self.measurement.units

    @property
    def current_density(self):
        return self.collector_current_per_unit / UNIT_AREA_UM2


def analyse(measurement, top=FIT_TOP):
    """Fit the base current noise and the model's own base sources of one run"""
    m = measurement
    fit = fit_flicker(m.frequency, m.base_noise, m.ef, top)
    model_fit = fit_flicker(m.frequency, m.model_shot + m.model_flicker, m.ef, top)

    # Take each resistor's share of the total white level over the band
    band = m.frequency <= top
    source = float(np.mean(m.source_thermal[band]))
    feedback = float(np.mean(m.feedback_thermal[band]))
    total = fit.white + source + feedback
    return Result(m, fit, model_fit, fit.white / (2 * CHARGE * m.ib), source / total, feedback / total)


def commit_line():
    # Name the commit, and say so when the study's sources differ from it
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(
            ["git", "status", "--porcelain", "--", "sizing"], cwd=ROOT, capture_output=True, text=True, check=True
        )
    except (OSError, subprocess.CalledProcessError):
        raise SystemExit("shot_noise: cannot read the commit from git") from None
    commit = head.stdout.strip()
    return commit + (" with uncommitted changes in sizing/" if dirty.stdout.strip() else "")


def grid(header, rows):
    """An RST simple table"""
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule])


def noise_rows(results):
    rows = []
    for r in results:
        m = r.measurement
        rows.append([
            str(m.units),
            f"{r.collector_current_per_unit * 1e6:.2f}",
            f"{m.ib * 1e9:.2f}",
            f"{m.vce:.3f}",
            f"{m.feedback / 1e6:.3g}",
            f"{m.source * m.gpi:.0f}",
            f"{r.source_share:.1%}",
            f"{r.feedback_share:.1%}",
            f"{r.fit.white:.4g}",
            f"{2 * CHARGE * m.ib:.4g}",
            f"{r.ratio:.4f}",
            "yes" if agrees(r.ratio) else "no",
        ])
    return rows


NOISE_HEADER = [
    "Units", "Ic per unit (µA)", "Ib (nA)", "Vce (V)", "R_F (MΩ)", "R_G/r_π", "R_G share", "R_F share",
    "White level (A²/Hz)", "2qIb (A²/Hz)", "Ratio", f"Within {RATIO_BOUND:.0%}",
]


def corner_rows(results):
    rows = []
    for r in results:
        rows.append([
            str(r.measurement.units),
            f"{r.collector_current_per_unit * 1e6:.2f}",
            f"{r.current_density * 1e3:.3f}",
            f"{r.measurement.ib / r.measurement.units * 1e9:.2f}",
            f"{r.fit.flicker / r.measurement.units:.4g}",
            f"{r.fit.corner / 1e3:.2f}",
            f"{r.model_fit.corner / 1e3:.2f}",
            f"{r.fit.worst_residual:.2%}",
        ])
    return rows


CORNER_HEADER = [
    "Units", "Ic per unit (µA)", "Jc (mA/µm²)", "Ib per unit (nA)", "Flicker per unit (A²)",
    "Corner (kHz)", "Model's corner (kHz)", "Worst fit residual",
]


def vcb_rows(results):
    return [
        [f"{r.measurement.vce - r.measurement.vbe:.3f}", f"{r.measurement.ib * 1e9:.2f}", f"{r.feedback_share:.1%}",
         f"{r.ratio:.4f}", f"{r.model_fit.white / (2 * CHARGE * r.measurement.ib):.4f}"]
        for r in results
    ]


VCB_HEADER = ["Vcb (V)", "Ib (nA)", "R_F share", "Ratio", "Model's shot source over 2qIb"]


def run_sweep(points_per_decade=POINTS_PER_DECADE, sweep=SWEEP, work=WORK):
    """Measure each bias point of the sweep, then the ratio against Vcb"""
    results = []
    for units, current in sweep:
        name = f"n{units}_ic{current * 1e6:.3g}u"
        measurement = measure(kit_units(units), units, units * current, work / name, points_per_decade=points_per_decade)
        results.append(analyse(measurement))
        print(f"shot_noise: {name}: ratio {results[-1].ratio:.4f}, corner {results[-1].fit.corner / 1e3:.2f} kHz")
    return results


def run_vcb(points_per_decade=POINTS_PER_DECADE, work=WORK):
    results = []
    for vcb in VCB_SWEEP:
        name = f"vcb{vcb:g}"
        measurement = measure(kit_units(1), 1, VCB_CURRENT, work / name, vcb=vcb, points_per_decade=points_per_decade)
        results.append(analyse(measurement))
        print(f"shot_noise: {name}: Vcb {measurement.vce - measurement.vbe:.3f} V, ratio {results[-1].ratio:.4f}")
    return results


def describe(result):
    r = result
    return (
        f"{r.measurement.units} unit(s) at {r.collector_current_per_unit * 1e6:.3g} µA and "
        f"Vcb = {r.measurement.vce - r.measurement.vbe:.2f} V, ratio {r.ratio:.4f}"
    )


def indented(table):
    return ["   " + line for line in table.splitlines()]


def document(results, vcb_results, law, commit, points_per_decade=POINTS_PER_DECADE):
    """The generated RST tables"""
    m = results[0].measurement
    k, af = law
    misses = [r for r in results + vcb_results if not agrees(r.ratio)]
    lines = [
        f".. Generated by ``{COMMAND}`` from commit {commit}. Do not edit.",
        f".. Run ``{COMMAND}`` or ``make sizing`` to write it again.",
        "",
        "Each row is one ngspice run of the common-feedback bench with the kit's typical models. An ideal current "
        "source feeds the collector, R_F from collector to base sets the bias with the collector about "
        f"{COLLECTOR_BASE_VOLTAGE:g} V above the base, and R_G = {SOURCE_RESISTANCE / 1e6:.0f} MΩ ties the base to "
        "ground. The input is a current source at the base, so ngspice refers the noise to a base current. The "
        "thermal noise of R_G and R_F, as ngspice gives it for each, is taken off before the fit.",
        "",
        f"The spectrum runs from {START_FREQUENCY:g} Hz to {STOP_FREQUENCY / 1e6:g} MHz at {points_per_decade} "
        f"points a decade. The fit is white + flicker/f^bfn over the points up to {FIT_TOP / 1e6:g} MHz, with "
        f"bfn = {m.ef:g} from the kit's card. Ratio is the fitted white level over 2qIb, with Ib from the operating "
        "point of the same run. Model's corner is the same fit made to the model's own base shot and flicker "
        "sources. In the last table, the model's shot source is the white level of the model's own base shot "
        "source, set by its internal base-emitter current, against 2qIb with Ib at the base terminal.",
        "",
        ".. table:: Base current noise against 2qIb",
        "",
        *indented(grid(NOISE_HEADER, noise_rows(results))),
        "",
        ".. table:: 1/f corner of the base current noise",
        "",
        *indented(grid(CORNER_HEADER, corner_rows(results))),
        "",
        f".. table:: Ratio against Vcb, one unit at {VCB_CURRENT * 1e6:g} µA",
        "",
        *indented(grid(VCB_HEADER, vcb_rows(vcb_results))),
        "",
        "Over the rows of one unit, the flicker coefficient follows "
        f"K·Ib^AF with K = {k:.3g} and AF = {af:.3f}. The kit's card gives kfn = {m.kf:.3g} and afn = {m.af:g}.",
        "",
    ]
    if misses:
        listed = ", ".join(describe(r) for r in misses)
        lines += [f"Ratios more than {RATIO_BOUND:.0%} from 1: {listed}.", ""]
    else:
        lines += [f"Every ratio is within {RATIO_BOUND:.0%} of 1.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the base current noise of npn13G2 against 2qIb")
    parser.add_argument("--out", type=Path, default=TABLE, help="generated RST table file")
    args = parser.parse_args(argv)
    commit = commit_line()
    try:
        results = run_sweep()
        vcb_results = run_vcb()
        singles = [r for r in results if r.measurement.units == 1]
        law = flicker_law([r.measurement.ib for r in singles], [r.fit.flicker for r in singles])
    except (ngspice.NgspiceError, FitError) as error:
        raise SystemExit(f"shot_noise: {error}") from None
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(document(results, vcb_results, law, commit))
    print(f"shot_noise: wrote {args.out}")
    for r in results + vcb_results:
        if not agrees(r.ratio):
            print(f"shot_noise: miss: {describe(r)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
