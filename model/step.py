"""Phase error of the charge-pump loop, one value a reference cycle.

usage: python3 model/step.py PARAMS.json OUT.csv
"""

import csv
import json
import math
import sys

import numpy as np
from scipy import linalg

POSITIVE = ("kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f", "n", "fref_hz", "delay_s", "cycles")
SIGNED = ("offset_s", "phase0_s", "dv0_v")


class ParameterError(ValueError):
    pass


def check(params):
    if not isinstance(params, dict):
        raise ParameterError("the parameters must be a JSON object")
    checked = {}
    for key in POSITIVE + SIGNED:
        if key not in params:
            raise ParameterError(f"missing parameter '{key}'")
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"parameter '{key}' is {value!r}, not a finite number")
        if key in POSITIVE and value <= 0:
            raise ParameterError(f"parameter '{key}' must be positive, not {value}")
        checked[key] = float(value)
    if checked["cycles"] != int(checked["cycles"]):
        raise ParameterError(f"cycles must be a whole number, not {params['cycles']}")
    checked["cycles"] = int(checked["cycles"])
    if checked["delay_s"] >= 1.0 / checked["fref_hz"]:
        raise ParameterError("the loop delay must be shorter than a reference period")
    return checked


# sampled model: the pump's net charge Icp (e - offset) lands on C2 as one impulse, delay_s after
# each reference edge, and the filter and oscillator run freely in between. the state is C1's
# voltage and vtune, both from their locked values, and the feedback edge's lag e.
def simulate(params):
    p = check(params)
    period = 1.0 / p["fref_hz"]
    fvco = p["n"] * p["fref_hz"]
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]

    a = np.array([
        [-1.0 / (r * c1), 1.0 / (r * c1), 0.0],
        [1.0 / (r * c2), -1.0 / (r * c2), 0.0],
        [0.0, -p["kvco_hz_per_v"] / fvco, 0.0],
    ])
    before = linalg.expm(a * p["delay_s"])
    after = linalg.expm(a * (period - p["delay_s"]))

    state = np.array([p["dv0_v"], p["dv0_v"], p["phase0_s"]])
    errors = np.empty(p["cycles"])
    for k in range(p["cycles"]):
        errors[k] = state[2]
        charge = p["icp_a"] * (state[2] - p["offset_s"])
        state = before @ state
        state[1] += charge / c2
        state = after @ state
    return errors


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            params = json.load(handle)
        errors = simulate(params)
    except (OSError, json.JSONDecodeError, ParameterError) as problem:
        print(f"step.py: {problem}", file=sys.stderr)
        return 1
    with open(argv[2], "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "phase_error_s"])
        for k, error in enumerate(errors):
            writer.writerow([k, f"{error:.9e}"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
