"""Figures of the core benches, from the tables that their decks write."""

import argparse
import os
import sys

import numpy as np

from vicsa import pattern
from vicsa.measure import crossings, first_crossing, integral, logic_level, value_at
from vicsa.waves import WaveError, column, read_table

SAMPLE_BEFORE_EDGE_NS = 0.5
STANDBY_WINDOW_NS = (100.0, 300.0)
OUTPUTS = ["v(q3)", "v(q2)", "v(q1)", "v(q0)"]


def read_word(table, moment):
    """The word on Q3..Q0 at one moment; None for a bit at no logic level."""
    time = column(table, "time")
    supply = value_at(time, column(table, "v(vdd_core)"), moment)
    bits = [logic_level(value_at(time, column(table, name), moment), supply) for name in OUTPUTS]
    return bits


def count_bits(table, accesses):
    """Bits read and bits read wrong, each read sampled just before the edge
    that follows it."""
    read, wrong = 0, 0
    for index, expected in pattern.expected_reads(accesses):
        moment = (pattern.edge_ns(index + 1) - SAMPLE_BEFORE_EDGE_NS) * 1e-9
        bits = read_word(table, moment)
        for position, bit in enumerate(bits):
            want = (expected >> (pattern.WORD_BITS - 1 - position)) & 1
            read += 1
            if bit != want:
                wrong += 1
                print(f"read at edge {index}: Q{pattern.WORD_BITS - 1 - position} is {bit}, "
                      f"expected {want}", file=sys.stderr)
    return read, wrong


def calibration_cycles(table):
    """Rising clock edges from reset release until READY rises."""
    time = column(table, "time")
    supply = float(np.max(column(table, "v(vdd_core)")))
    release = pattern.reset_release_ns() * 1e-9
    ready = first_crossing(time, column(table, "v(ready)"), supply / 2, +1, release, time[-1])
    edges = crossings(time, column(table, "v(clk)"), supply / 2, +1)
    return int(np.sum((edges > release) & (edges <= ready)))


def read_energy(table, accesses):
    """Mean supply energy of a read cycle, edge to edge, in joules."""
    time = column(table, "time")
    power = -column(table, "v(vdd_core)") * column(table, "i(vcore)")
    reads = pattern.expected_reads(accesses)
    if not reads:
        raise WaveError("the pattern holds no read")
    energy = [integral(time, power, pattern.edge_ns(index) * 1e-9, pattern.edge_ns(index + 1) * 1e-9)
              for index, _ in reads]
    return float(np.mean(energy))


def access_time(table, accesses, row):
    """Worst clock-to-output delay over the reads of one row whose word
    differs from the word read before it, in seconds."""
    time = column(table, "time")
    supply = float(np.max(column(table, "v(vdd_core)")))
    schedule = pattern.schedule(accesses)
    worst, measured, previous = None, 0, None
    for index, access in schedule:
        if access.op != "read":
            continue
        if access.row == row and previous is not None and previous != access.data:
            edge = pattern.edge_ns(index) * 1e-9
            clock = first_crossing(time, column(table, "v(clk)"), supply / 2, +1,
                                   edge - 1e-9, edge + 1e-9)
            for position, name in enumerate(OUTPUTS):
                shift = pattern.WORD_BITS - 1 - position
                old, new = (previous >> shift) & 1, (access.data >> shift) & 1
                if old == new:
                    continue
                direction = 1 if new else -1
                output = first_crossing(time, column(table, name), supply / 2, direction,
                                        clock, clock + pattern.PERIOD_NS * 1e-9)
                delay = output - clock
                worst = delay if worst is None else max(worst, delay)
                measured += 1
        previous = access.data
    if not measured:
        raise WaveError(f"no read of row {row} moved an output")
    return worst


def standby_current(table, accesses):
    """Mean supply current over the standby window after the clock stops, in amperes."""
    time = column(table, "time")
    stop = pattern.edge_ns(pattern.last_edge(accesses)) * 1e-9
    start, end = (stop + moment * 1e-9 for moment in STANDBY_WINDOW_NS)
    current = -column(table, "i(vcore)")
    return integral(time, current, start, end) / (end - start)


def report(bench, directory):
    """Print the figures of one bench run."""
    table = read_table(os.path.join(directory, f"{bench}.txt"))
    accesses = pattern.SEQUENCES[bench]()
    if bench == "macro":
        read, wrong = count_bits(table, accesses)
        print(f"cal_cycles = {calibration_cycles(table)}")
        print(f"bits_read = {read}")
        print(f"bits_wrong = {wrong}")
        print(f"read_energy_pj = {read_energy(table, accesses) * 1e12:.4f}")
    elif bench == "access":
        print(f"t_access_ns = {access_time(table, accesses, 15) * 1e9:.4f}")
    elif bench == "standby":
        print(f"idd_na = {standby_current(table, accesses) * 1e9:.3f}")
    else:
        raise ValueError(f"no figures are defined for bench {bench}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["macro", "access", "standby"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    try:
        report(arguments.bench, arguments.dir)
    except (WaveError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
