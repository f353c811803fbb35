"""The paper's ohmic figure of merit f_Fc against ngspice noise sweeps"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import extract, ngspice
from sizing.extract import ExtractionError, THERMAL_VOLTAGE, density, relative, rst_table

BUILD = extract.BUILD / "ohmic"
TABLE = extract.ROOT / "doc" / "sizing" / "ohmic.rst"

NOISE_FACTOR_DB = 2.0
# The paper puts eq. 16 within these bounds of its numeric optimum
AGREEMENT_LOW = -0.03
AGREEMENT_HIGH = 0.13

FREQUENCY_LOW = 1e9
FREQUENCY_HIGH = 5e11


def factor(decibels):
    return 10 ** (decibels / 10)


@dataclass(frozen=True)
class Process:
    """Reference transistor of the paper's Section IV: one npn13G2 unit"""

    beta: float
    tau0: float
    rb: float
    cte: float
    ctc: float

    @property
    def ct(self):
        return self.cte + self.ctc

    @property
    def tau(self):
        return self.tau0 / (self.rb * self.ct)

    def omega(self, frequency):
        return 2 * math.pi * self.rb * self.ct * frequency


# The paper's equations, in its normalized quantities

def noise_factor(r, s, tau, beta, omega):
    """Eq. 11"""
    a = (1 + 1 / s) ** 2
    return 1 + 1 / s + r / 2 + a / (2 * beta * r) + a / (2 * r) * (tau + s * r) ** 2 * omega**2


def r_optimum(s, tau, beta, omega):
    """Eq. 12"""
    return (1 + 1 / s) * math.sqrt((1 / beta + omega**2 * tau**2) / (1 + (1 + s) ** 2 * omega**2))


def noise_factor_at_r_optimum(s, tau, beta, omega):
    """Eq. 13"""
    return 1 + 1 / s + (1 + 1 / s) ** 2 * s * tau * omega**2 + (1 + 1 / s) * math.sqrt((1 / beta + omega**2 * tau**2) * (1 + (s + 1) ** 2 * omega**2))


def tau_omega_squared(s, tau, beta, fc):
    """Eq. 14, with the 1/(beta tau) term that follows from eq. 13"""
    return ((s * fc / (1 + s) - 1) ** 2 - 1 / beta) / (2 * s * (fc - 1) - 2 + tau + (1 + s) ** 2 / (beta * tau))


def s_optimum(tau, fc):
    """Eq. 15"""
    return 0.5 * (2 + fc + math.sqrt(fc) * math.sqrt(fc + 4 * tau)) / (fc - 1)


def frequency_eq16(process, fc):
    """Eq. 16 at s_opt of eq. 15"""
    peak = tau_omega_squared(s_optimum(process.tau, fc), process.tau, process.beta, fc)
    if peak <= 0:
        raise ExtractionError(f"eq. 14 gives no positive tau Omega^2 for F_c = {fc:.3f}")
    return math.sqrt(peak / (4 * math.pi**2 * process.tau0 * process.rb * process.ct))


def frequency_eq17(process, fc_db):
    """Eq. 17, the paper's fit of sqrt(max tau Omega^2)"""
    tau = process.tau
    fit = 0.011 * tau - 0.05 - 1 / process.beta + fc_db / (0.842 * tau + 10.53)
    return fit / math.sqrt(4 * math.pi**2 * process.tau0 * process.rb * process.ct)


def emitter_length(s, rb, source):
    """Eq. 20, in units of the reference transistor"""
    return s * rb / source


def predict(process, source, fc_db=NOISE_FACTOR_DB):
    """s_opt, f_Fc and the emitter length and collector current they imply at R_s"""
    fc = factor(fc_db)
    s = s_optimum(process.tau, fc)
    frequency = frequency_eq16(process, fc)
    r = r_optimum(s, process.tau, process.beta, process.omega(frequency))
    units = emitter_length(s, process.rb, source)
    current = THERMAL_VOLTAGE / (r * source)
    return {
        "tau": process.tau,
        "s_opt": s,
        "tau_omega2": tau_omega_squared(s, process.tau, process.beta, fc),
        "f16": frequency,
        "f17": frequency_eq17(process, fc_db),
        "r_opt": r,
        "units": units,
        "ic": current,
        "ic_unit": current / units,
        "source": source,
    }


def process_from(extraction, rb):
    """The paper's Section VI: c_TE twice the zero-bias C_TE, c_TC the zero-bias C_TC, beta the peak"""
    return Process(
        beta=extraction["beta_peak"]["value"],
        tau0=extraction["transit"]["tau0"],
        rb=rb,
        cte=2 * extraction["cte0"]["value"],
        ctc=extraction["ctc0"]["value"],
    )


def settle_base_resistance(extraction, source, iterations=30, tolerance=1e-4):
    """Take r_b at the current per unit that the prediction itself implies"""
    points = extraction["rb"]["points"]
    rb = points[len(points) // 2]["rb"]
    for _ in range(iterations):
        prediction = predict(process_from(extraction, rb), source)
        settled = extract.base_resistance_at(extraction, prediction["ic_unit"])
        if abs(settled - rb) <= tolerance * rb:
            return process_from(extraction, settled), predict(process_from(extraction, settled), source)
        rb = settled
    raise ExtractionError(f"r_b does not settle at the predicted bias in {iterations} steps")


# Numeric optimum from ngspice noise sweeps

def crossing(frequency, noise, target):
    """Frequency where F first reaches target, interpolated in dB over log f, 0 if it starts above"""
    frequency, noise = np.asarray(frequency, float), np.asarray(noise, float)
    if len(frequency) < 2 or np.any(noise <= 0) or np.any(np.diff(frequency) <= 0):
        raise ExtractionError("the noise factor needs two or more rising frequencies and positive values")
    above = np.nonzero(noise >= target)[0]
    if len(above) == 0:
        raise ExtractionError(f"F stays under {10 * math.log10(target):.2f} dB up to {frequency[-1] / 1e9:.3g} GHz")
    k = int(above[0])
    if k == 0:
        return 0.0
    x = np.log10(frequency[k - 1 : k + 1])
    y = 10 * np.log10(noise[k - 1 : k + 1])
    level = 10 * math.log10(target)
    return float(10 ** (x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def best(points):
    """The point of highest f_Fc"""
    if not points:
        raise ExtractionError("the noise sweep holds no point")
    return max(points, key=lambda point: point["f_fc"])


def noise_deck(device, units, settings, per_decade):
    """Common-emitter array of N units from R_s, biased at Vbc = 0 through an ideal L and C"""
    circuit = [
        "Vin source 0 dc 0 ac 1",
        "Rs source input 50",
        "Cin input b 1",
        "Lbias b bias 1k",
        "Vbias bias 0 dc 0.8",
        "Vc c 0 dc 0.8",
        *[device.instance(str(k + 1), "c", "b", "0", "0") for k in range(units)],
        "Hout out 0 Vc 1",
    ]
    control = []
    for k, (source, vbe) in enumerate(settings):
        control += [
            f"alter Vbias dc = {vbe:.6f}",
            f"alter Vc dc = {vbe:.6f}",
            f"alter Rs = {source:g}",
            "op",
            "let ic = -vc#branch",
            f'echo "ic_{k} = $&ic"',
            f"noise v(out) Vin dec {per_decade} {FREQUENCY_LOW:g} {FREQUENCY_HIGH:g} 1",
            "setplot noise1",
            f"wrdata noise_{k}.txt onoise_spectrum onoise_rs",
            "destroy all",
        ]
    title = f"noise factor of {units} {device.name} units in common emitter from a source resistance"
    return extract.deck(title, device, circuit, control)


def read_noise(output, folder, settings, target):
    measured = ngspice.figures(output, [f"ic_{k}" for k in range(len(settings))])
    points = []
    for k, (source, _) in enumerate(settings):
        data = ngspice.table(Path(folder) / f"noise_{k}.txt", ["onoise_spectrum", "onoise_rs"])
        if np.any(data["onoise_rs"] <= 0):
            raise ngspice.NgspiceError(f"{folder}/noise_{k}.txt holds no noise of R_s")
        noise = (data["onoise_spectrum"] / data["onoise_rs"]) ** 2
        points.append({"source": source, "ic": measured[f"ic_{k}"], "f_fc": crossing(data["scale"], noise, target)})
    return points


def numeric_sweep(device, curve, sources, counts, currents, folder, per_decade=20, fc_db=NOISE_FACTOR_DB, label=""):
    """f_Fc at every source resistance, emitter count and current per unit, one deck per count"""
    target = factor(fc_db)
    vbe = dict(zip(currents, extract.vbe_at(curve, currents)))
    points = []
    for units in counts:
        run = Path(folder) / f"units_{units:03d}{label}"
        settings = [(source, vbe[current]) for source in sources for current in currents]
        print(f"ohmic: {units} units, {len(settings)} noise runs in {relative(run)}")
        output = ngspice.run(noise_deck(device, units, settings, per_decade), run)
        for point, (source, current) in zip(read_noise(output, run, settings, target), [(s, c) for s in sources for c in currents]):
            points.append({**point, "units": units, "target": current, "ic_unit": point["ic"] / units, "run": str(run)})
    return points


def widen(counts, currents, winner, ratio):
    """Counts and currents to add where the best point sits on the grid's edge"""
    new_counts, new_currents = [], []
    if winner["units"] == max(counts):
        new_counts.append(max(max(counts) + 1, round(max(counts) * ratio)))
    if winner["units"] == min(counts) and min(counts) > 1:
        new_counts.append(min(min(counts) - 1, round(min(counts) / ratio)))
    if winner["target"] == max(currents):
        if max(currents) >= extract.CURRENT_MAX:
            raise ExtractionError(f"the best point sits at the model's limit of {extract.CURRENT_MAX * 1e3:g} mA per unit")
        new_currents.append(min(max(currents) * ratio, extract.CURRENT_MAX))
    if winner["target"] == min(currents):
        if min(currents) <= extract.CURRENT_MIN:
            raise ExtractionError(f"the best point sits at the sweep's floor of {extract.CURRENT_MIN * 1e6:g} uA per unit")
        new_currents.append(max(min(currents) / ratio, extract.CURRENT_MIN))
    return new_counts, new_currents


def bracketed_sweep(device, curve, source, counts, currents, folder, per_decade, rounds=6, ratio=1.4):
    """Sweep, then widen the grid until the best point lies inside it"""
    counts, currents = list(counts), list(currents)
    points = numeric_sweep(device, curve, [source], counts, currents, folder, per_decade)
    for round_number in range(1, rounds + 1):
        new_counts, new_currents = widen(counts, currents, best(points), ratio)
        if not new_counts and not new_currents:
            return points, sorted(counts), sorted(currents)
        label = f"_wide{round_number}"
        if new_currents:
            points += numeric_sweep(device, curve, [source], counts, new_currents, folder, per_decade, label=label)
            currents += new_currents
        if new_counts:
            points += numeric_sweep(device, curve, [source], new_counts, currents, folder, per_decade, label=label)
            counts += new_counts
    raise ExtractionError(f"the best point still sits on the grid's edge after {rounds} widenings")


def agreement(predicted, numeric):
    """Relative difference of eq. 16 from the numeric optimum, and whether it lies in the paper's range"""
    if numeric <= 0:
        raise ExtractionError("the numeric f_Fc is not positive")
    difference = predicted / numeric - 1
    return difference, AGREEMENT_LOW <= difference <= AGREEMENT_HIGH


def sweep_grid(prediction, quick):
    """Counts and currents per unit around the prediction for one R_s"""
    if quick:
        counts = sorted({max(1, round(prediction["units"] * k)) for k in (0.7, 1.0, 1.4)})
        currents = [prediction["ic_unit"] * k for k in (0.5, 1.0, 2.0)]
    else:
        counts = sorted({max(1, round(prediction["units"] * k)) for k in np.geomspace(0.5, 2.0, 11)})
        currents = list(prediction["ic_unit"] * np.geomspace(0.25, 4.0, 17))
    currents = [min(max(current, extract.CURRENT_MIN), extract.CURRENT_MAX) for current in currents]
    return counts, sorted(set(currents))


def study(extraction, sources, quick, folder=BUILD):
    """Predictions and numeric optimum at each source resistance"""
    device = extract.kit_device()
    curve = extract.read_gummel(extraction["beta_peak"]["run"])
    rows = []
    for source in sources:
        process, prediction = settle_base_resistance(extraction, source)
        counts, currents = sweep_grid(prediction, quick)
        run = Path(folder) / f"rs_{source:g}"
        points, counts, currents = bracketed_sweep(device, curve, source, counts, currents, run, per_decade=10 if quick else 20)
        rows.append({"process": process.__dict__, "prediction": prediction, "best": best(points), "points": points, "counts": counts, "currents": currents})
    return rows


def largest_step(currents):
    """Largest relative step between neighbouring currents of a grid"""
    ordered = sorted(currents)
    return max((high / low - 1 for low, high in zip(ordered, ordered[1:])), default=0.0)


def write_table(extraction, rows, path, command):
    first = rows[0]
    process = Process(**first["process"])
    prediction = first["prediction"]
    winner = best([row["best"] for row in rows])
    difference, met = agreement(prediction["f16"], winner["f_fc"])
    inputs = [
        ("beta, peak Ic/Ib", f"{process.beta:.0f}", relative(extraction["beta_peak"]["run"])),
        ("tau_0", f"{process.tau0 * 1e12:.3f} ps", relative(extraction["transit"]["run"])),
        ("r_b at the predicted bias", f"{process.rb:.1f} ohm", relative(extraction["rb"]["run"])),
        ("c_TE, twice C_TE at zero bias", f"{process.cte * 1e15:.3f} fF", relative(extraction["cte0"]["run"])),
        ("c_TC, C_TC at zero bias", f"{process.ctc * 1e15:.3f} fF", relative(extraction["ctc0"]["run"])),
        ("tau = tau_0 / (r_b (c_TE + c_TC))", f"{process.tau:.3f}", "eq. 11"),
        ("s_opt", f"{prediction['s_opt']:.3f}", "eq. 15"),
        ("max tau Omega^2", f"{prediction['tau_omega2']:.5f}", "eq. 14 at s_opt"),
    ]
    frequencies = [
        ("eq. 16", f"{prediction['f16'] / 1e9:.2f}", f"{prediction['f16'] / winner['f_fc']:.3f}"),
        ("eq. 17", f"{prediction['f17'] / 1e9:.2f}", f"{prediction['f17'] / winner['f_fc']:.3f}"),
        ("ngspice, best of the sweep", f"{winner['f_fc'] / 1e9:.2f}", "1.000"),
    ]
    sizing_rows = []
    for row in rows:
        p, b = row["prediction"], row["best"]
        sizing_rows.append(
            (
                f"{p['source']:g}",
                f"{p['units']:.2f}",
                f"{b['units']}",
                f"{p['ic'] * 1e3:.3f}",
                f"{b['ic'] * 1e3:.3f}",
                f"{p['ic_unit'] * 1e3:.3f}",
                f"{b['ic_unit'] * 1e3:.3f}",
                f"{b['f_fc'] / 1e9:.2f}",
                relative(b["run"]),
            )
        )
    grid = [
        (
            f"{row['prediction']['source']:g}",
            ", ".join(map(str, row["counts"])),
            f"{min(row['currents']) * 1e3:.3g} to {max(row['currents']) * 1e3:.3g}",
            str(len(row["currents"])),
            f"{largest_step(row['currents']):.0%}",
        )
        for row in rows
    ]
    verdict = "within" if met else "MISS: outside"
    spread = max(row["best"]["f_fc"] for row in rows) / min(row["best"]["f_fc"] for row in rows) - 1
    text = [
        f".. Generated by {command} from commit {extract.commit()}. Do not edit.",
        "",
        f"Ohmic figure of merit of the npn13G2 unit for F_c = {NOISE_FACTOR_DB:g} dB, at Vbc = 0 and 27 C, from {relative(extract.RESULT)}.",
        "",
        rst_table(("Input or result", "Value", "Source"), inputs),
        "",
        rst_table(("f_Fc", "GHz", "Ratio to ngspice"), frequencies),
        "",
        f"Eq. 16 differs from the ngspice optimum by {difference:+.1%}, {verdict} the paper's range of {AGREEMENT_LOW:+.0%} to {AGREEMENT_HIGH:+.0%}.",
        "",
        "Predicted and numeric sizing at each source resistance. The prediction takes the emitter length from eq. 20",
        "and the collector current from r_opt of eq. 12 at f_Fc of eq. 16.",
        "",
        rst_table(
            ("R_s (ohm)", "Units, eq. 20", "Units, ngspice", "Ic (mA), eq. 12", "Ic (mA), ngspice", "Ic per unit, eq. 12", "Ic per unit, ngspice", "f_Fc ngspice (GHz)", "Run"),
            sizing_rows,
        ),
        "",
        *(
            [f"The best points of the {len(rows)} source resistances lie within {spread:.1%} of each other, since N units from R_s behave as one unit from N R_s."]
            if len(rows) > 1
            else []
        ),
        "The overall best point carries " + density(winner["ic_unit"]) + ".",
        "The sweep covers these grids, one deck per count, widened until the best point lies inside.",
        "",
        rst_table(("R_s (ohm)", "Units", "Ic per unit (mA)", "Currents", "Largest current step"), grid),
        "",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return difference, met


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the paper's ohmic f_Fc with ngspice noise sweeps of npn13G2")
    parser.add_argument("--quick", action="store_true", help="a few sweep points, as in the tests")
    args = parser.parse_args(argv)
    sources = [50.0] if args.quick else [25.0, 50.0, 100.0]
    try:
        if not extract.RESULT.exists():
            raise ExtractionError(f"{relative(extract.RESULT)} is missing, run python -m sizing.extract first")
        extraction = json.loads(extract.RESULT.read_text())
        rows = study(extraction, sources, args.quick)
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / "ohmic.json").write_text(json.dumps(rows, indent=1))
        command = "python -m sizing.ohmic" + (" --quick" if args.quick else "")
        difference, met = write_table(extraction, rows, TABLE, command)
    except (ngspice.NgspiceError, ExtractionError, json.JSONDecodeError, KeyError) as error:
        print(f"ohmic: FAIL {extract.one_line(error)}")
        return 1
    print(f"ohmic: eq. 16 differs from ngspice by {difference:+.1%}, {'within' if met else 'MISS, outside'} {AGREEMENT_LOW:+.0%} to {AGREEMENT_HIGH:+.0%}")
    print(f"ohmic: wrote {relative(TABLE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
