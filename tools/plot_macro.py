#!/usr/bin/env python3
"""Plot a macro run"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from vicsa import pattern, post  # noqa: E402
from vicsa.waves import WaveError, column, read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="macro.txt of one macro run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="macro bench")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        table = read_table(arguments.table)
        time = column(table, "time") * 1e9
        supply = column(table, post.LEVEL_SUPPLY)
        traces = [column(table, name) for name in ["v(clk)", "v(ready)", "v(q3)", "v(q2)", "v(q1)", "v(q0)"]]
    except WaveError as error:
        print(f"plot_macro: {error}", file=sys.stderr)
        return 1

    # Stack the digital traces, one lane each
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=80)
    names = ["CLK", "READY", "Q3", "Q2", "Q1", "Q0"]
    top = float(supply.max())
    for lane, (name, trace) in enumerate(zip(names, traces)):
        offset = (len(names) - 1 - lane) * 1.4 * top
        axis.plot(time, trace + offset, linewidth=0.6)
        axis.text(time[0] - 40, offset + 0.3 * top, name, ha="right", fontsize=8)
    first_access = pattern.edge_ns(pattern.RESET_EDGES + pattern.CAL_EDGES)
    axis.axvline(first_access, color="grey", linewidth=0.5, linestyle=":")
    axis.set_yticks([])
    axis.set_xlabel("time (ns)")
    axis.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_macro: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
