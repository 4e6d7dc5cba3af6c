"""R, C1 and C2 fitted to an impedance, for the loop bench's step model.

usage: python3 model/fit_filter.py IMPEDANCE.txt
IMPEDANCE.txt is an ngspice wrdata file of the real and imaginary parts against frequency.
"""

import sys

import numpy as np

import pll_model


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        data = np.loadtxt(argv[1], ndmin=2)
    except (OSError, ValueError) as problem:
        print(f"fit_filter: {problem}", file=sys.stderr)
        return 1
    if data.shape[1] != 4 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        print(f"fit_filter: {argv[1]} holds {data.shape} values, four columns of ten rows or more expected",
              file=sys.stderr)
        return 1
    r, c1, c2, error = pll_model.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 3])
    print(f"r_ohm = {r:.6e}")
    print(f"c1_f = {c1:.6e}")
    print(f"c2_f = {c2:.6e}")
    print(f"fit_error = {error:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
