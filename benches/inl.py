"""INL of the CSA's output step from the linearity testbench's log"""

import math
import os
import re
import sys

# Charges of the INL row, in fC (design review finding 8)
CHARGES = (0, 2, 5, 10, 25, 50, 100, 150, 200)

STEP = re.compile(r"^step_mV_at_(\S+)fC\s*=\s*(\S+)\s*$")


def read_steps(lines):
    """Map each charge in fC to its output step in mV, refusing a missing, doubled or garbled entry"""
    steps = {}
    for line in lines:
        match = STEP.match(line.strip())
        if not match:
            continue
        charge_text, value_text = match.groups()
        try:
            charge = float(charge_text)
            value = float(value_text)
        except ValueError:
            raise ValueError(f"unreadable step line: {line.strip()}")
        if not math.isfinite(value):
            raise ValueError(f"step at {charge_text} fC is not a number: {value_text}")
        if charge not in CHARGES:
            raise ValueError(f"step at {charge_text} fC is not one of the row's charges")
        if charge in steps:
            raise ValueError(f"step at {charge_text} fC is given twice")
        steps[charge] = value
    missing = [charge for charge in CHARGES if charge not in steps]
    if missing:
        raise ValueError("no step at " + ", ".join(f"{charge} fC" for charge in missing))
    return steps


def inl(steps):
    """Largest distance from the least-squares line, in percent of the step at 200 fC, and its charge"""
    full_scale = steps[CHARGES[-1]]
    if full_scale <= 0:
        raise ValueError(f"step at {CHARGES[-1]} fC is {full_scale} mV, not a positive step")
    count = len(CHARGES)
    mean_charge = sum(CHARGES) / count
    mean_step = sum(steps[q] for q in CHARGES) / count
    slope = sum((q - mean_charge) * (steps[q] - mean_step) for q in CHARGES) / sum((q - mean_charge) ** 2 for q in CHARGES)
    offset = mean_step - slope * mean_charge
    worst_charge, worst = CHARGES[0], -1.0
    for q in CHARGES:
        distance = abs(steps[q] - (offset + slope * q))
        if distance > worst:
            worst_charge, worst = q, distance
    return worst / full_scale * 100, worst_charge, slope


def main(argv):
    # Read the deck's log from the run's folder, or from a file named on the command line
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("inl: give the log as an argument or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            steps = read_steps(log)
        percent, charge, slope = inl(steps)
    except (OSError, ValueError) as error:
        print(f"inl: {path}: {error}", file=sys.stderr)
        return 1
    print(f"inl_fit_gain = {slope:.6g}")
    print(f"inl_worst_charge_fC = {charge:g}")
    print(f"inl = {percent:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
