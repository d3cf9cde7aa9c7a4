"""Read static noise margin"""

import math
import os
import sys

import numpy as np

from vicsa.waves import WaveError, column, read_table

FORCED_Q = "butterfly_q.txt"
FORCED_QB = "butterfly_qb.txt"
GRID = 4001

# A half cell's output may wiggle this much against its falling trend.
RISE_TOLERANCE = 1e-3


def half_cell(table, forced):
    """The (q, qb) points of one half-cell sweep, in which node `forced` was driven."""
    q, qb = column(table, "q"), column(table, "qb")
    swept, output = (q, qb) if forced == "q" else (qb, q)
    if len(swept) < 10:
        raise WaveError(f"{len(swept)} points are too few for a transfer curve")
    if np.any(np.diff(swept) <= 0):
        raise WaveError(f"the forced node {forced} does not rise through the sweep")
    if np.any(np.diff(output) > RISE_TOLERANCE):
        raise WaveError(f"the half cell driven from {forced} does not invert")
    return q, qb


def lobes(forced_q, forced_qb):
    """Side of the largest square in each lobe of the butterfly, in volts.

    Each argument is a (q, qb) pair of arrays. Returns the lobe around the
    state Q low first, then the one around Q high. A lobe that has closed
    gives zero or less.
    """
    # Rotate by 45 degrees, so a square's diagonal lies along v
    curves = []
    for q, qb in (forced_q, forced_qb):
        u = (q - qb) / math.sqrt(2)
        v = (q + qb) / math.sqrt(2)
        order = np.argsort(u)
        curves.append((u[order], v[order]))
    (u_one, v_one), (u_two, v_two) = curves

    # Compare both curves on the span they share
    low, high = max(u_one[0], u_two[0]), min(u_one[-1], u_two[-1])
    if high <= low:
        raise WaveError("the two transfer curves share no span")
    grid = np.linspace(low, high, GRID)
    gap = np.interp(grid, u_one, v_one) - np.interp(grid, u_two, v_two)

    # Turn the diagonal into the side of the square
    return gap.max() / math.sqrt(2), (-gap).max() / math.sqrt(2)


def read_snm(forced_q, forced_qb):
    """The smaller lobe's square side, in volts."""
    return min(lobes(forced_q, forced_qb))


def from_folder(folder):
    """Read both sweeps that the snm bench wrote and return both lobes in volts."""
    curves = []
    for name, forced in ((FORCED_Q, "q"), (FORCED_QB, "qb")):
        path = os.path.join(folder, name)
        table = read_table(path)
        curves.append(half_cell(table, forced))
        print(f"snm: {name} holds {len(table['q'])} points")
    return lobes(*curves)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        zero, one = from_folder(folder)
    except WaveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm: lobe around Q low {1000 * zero:.1f} mV, around Q high {1000 * one:.1f} mV")
    print(f"read_snm_mv = {1000 * min(zero, one):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
