"""Synthetic core waveforms with known figures."""

import numpy as np

from vicsa import pattern

STEP = 20e-12


def core_table(accesses, supply=1.3, delays=None, ready_edge=22, flip=None, current=None):
    """A table as the core benches write it.

    Q follows each read, delays[bit] seconds after its clock edge (default
    5 ns); flip names one (read number, bit) to be read wrong; current(time)
    gives the supply current (default 0).
    """
    delays = delays or {}
    stop = pattern.stop_ns(accesses) * 1e-9 + 400e-9
    time = np.arange(0.0, stop, STEP)
    table = {"time": time, "v(vdd_core)": np.full_like(time, supply)}

    clock = np.zeros_like(time)
    for index in range(pattern.last_edge(accesses) + 1):
        edge = pattern.edge_ns(index) * 1e-9
        clock[(time >= edge) & (time < edge + pattern.PERIOD_NS * 0.5e-9)] = supply
    table["v(clk)"] = clock

    ready = np.where(time >= pattern.edge_ns(ready_edge) * 1e-9 + 0.3e-9, supply, 0.0)
    table["v(ready)"] = ready

    for bit in range(pattern.WORD_BITS):
        level = np.zeros_like(time)
        for number, (index, data) in enumerate(pattern.expected_reads(accesses)):
            value = (data >> bit) & 1
            if flip == (number, bit):
                value ^= 1
            moment = pattern.edge_ns(index) * 1e-9 + delays.get(bit, 5e-9)
            level[time >= moment] = supply * value
        table[f"v(q{bit})"] = level

    table["i(vcore)"] = -current(time) if current else np.zeros_like(time)
    return table


def write_table(table, path):
    """Write a table as ngspice's wrdata does, names on the first line."""
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
