"""Sense bench: calibrate four amplifiers, then find their trip points.

The bench runs ngspice once for each transient on one netlist, so every
transient keeps the sample's mismatch. The first transient lets the
calibration logic set the codes. Later transients hold the logic in reset,
force a code, and step a current drawn from one data line through a mirror,
one level per read cycle, narrowing the step around the decision's flip.
"""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

from vicsa.measure import crossings, logic_level, value_at
from vicsa.waves import WaveError, column, read_table

AMPLIFIERS = 4
PERIOD = 20e-9
FIRST_EDGE = 10e-9
RESET_EDGES = 1
CAL_EDGES = 26
LEVELS = 12
SAMPLE_BEFORE_EDGE = 0.5e-9
LEVEL_CHANGE_BEFORE_EDGE = 4e-9
TRIM_FULL_SCALE = 15

# Slice 0's cell in row 15 holds a 1, which the margin read senses
READ_CELL_IC = ".ic v(xslice0.xcolumn.xcell15.Q)={vdd} v(xslice0.xcolumn.xcell15.QB)=0"

LEVELS_FILES = [
    "spice/vicsa_slice.sp", "spice/vicsa_column.sp", "spice/vicsa_timing.sp",
    "spice/vicsa_rowdec.sp", "spice/vicsa_coldec.sp",
    "benches/include/vicsa_drivers.sp", "benches/include/vicsa_sense.sp",
]


class SimulationError(RuntimeError):
    """ngspice failed or left no table."""


@dataclass
class Mode:
    """Flags of one kind of trip search."""

    name: str
    dummy: int = 1
    half_off: int = 1
    read_cell: int = 0
    tolerance: float = 0.05e-6
    passes: int = 3


RAW = Mode("raw", passes=2)
FULL_SCALE = Mode("full scale", passes=2)
RESIDUAL = Mode("residual", half_off=0)
MARGIN = Mode("margin", dummy=0, half_off=0, read_cell=1, tolerance=0.1e-6)


@dataclass
class Bracket:
    """Injected currents, in amperes, between which one amplifier's decision flips."""

    low: float
    high: float
    measured: list = field(default_factory=list)

    def levels(self, count=LEVELS):
        return list(np.linspace(self.low, self.high, count))


def narrow(levels, decisions, currents):
    """The two adjacent levels between which the decision first flips, and
    the mean of the currents measured there. Drawing more current from DL
    turns the decision from 1 to 0, so a decision of 0 at the lowest level
    or of 1 at the highest means the flip lies outside the levels."""
    if len(levels) != len(decisions) or len(levels) != len(currents):
        raise ValueError("levels, decisions and currents differ in length")
    if any(decision is None for decision in decisions):
        raise WaveError("an output sat between logic levels at a decision")
    if decisions[0] == 0:
        raise WaveError(f"the decision is already 0 at {levels[0] * 1e6:.3f} uA")
    for index in range(1, len(levels)):
        if decisions[index] == 0:
            trip = (currents[index - 1] + currents[index]) / 2
            return Bracket(levels[index - 1], levels[index]), trip
    raise WaveError(f"the decision is still 1 at {levels[-1] * 1e6:.3f} uA")


def search(simulate, brackets, mode):
    """Narrow each amplifier's bracket until it is narrower than the mode's
    tolerance, or the mode's passes are spent. simulate(levels) takes one
    list of levels for each amplifier and returns, for each amplifier, the
    decision and the measured current at every level. An amplifier whose
    bracket is None is driven at zero and not searched. Returns the trip
    currents, None for an amplifier not searched."""
    trips = [None] * len(brackets)
    searched = [index for index, bracket in enumerate(brackets) if bracket is not None]
    for step in range(mode.passes):
        levels = [bracket.levels() if bracket else [0.0] * LEVELS for bracket in brackets]
        results = simulate(levels)
        for index in searched:
            decisions, currents = results[index]
            brackets[index], trips[index] = narrow(levels[index], decisions, currents)
        spread = max(brackets[index].high - brackets[index].low for index in searched)
        print(f"{mode.name}: pass {step + 1}, widest bracket {spread * 1e6:.3f} uA", file=sys.stderr)
        if spread < mode.tolerance:
            break
    return trips


def staircase(levels, first_level_edge):
    """PWL points of a current that holds each level for one cycle, changing
    LEVEL_CHANGE_BEFORE_EDGE ahead of the level's edge."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        moment = first_level_edge + index * PERIOD - LEVEL_CHANGE_BEFORE_EDGE
        if index:
            points.append((moment - 100e-12, levels[index - 1]))
            points.append((moment, level))
    points.append((first_level_edge + len(levels) * PERIOD, levels[-1]))
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def source_lines(levels, forced_codes):
    """Bench sources of one transient: the reference currents of the mirrors
    and the forced code of each amplifier."""
    lines = []
    first_level_edge = FIRST_EDGE + PERIOD
    for amplifier in range(AMPLIFIERS):
        currents = levels[amplifier] if levels else [0.0]
        into_dl = [max(level, 0.0) for level in currents]
        into_dlb = [max(-level, 0.0) for level in currents]
        lines.append(f"iref{amplifier} 0 ref{amplifier} pwl({staircase(into_dl, first_level_edge)})")
        lines.append(f"irefb{amplifier} 0 refb{amplifier} pwl({staircase(into_dlb, first_level_edge)})")
        code = forced_codes[amplifier] if forced_codes else 0
        for bit in range(5):
            value = (code >> bit) & 1
            lines.append(f"vforce{amplifier}_{bit} f{amplifier}_{bit} 0 {{vdd*{value}}}")
    return lines


def trim_code(sign, magnitude):
    """Five-bit trim: the sign in bit 4, the magnitude below."""
    return (sign << 4) | magnitude


class Bench:
    """One sample's runs, in SIGNOFF_DIR, on the header and netlist signoff gives."""

    def __init__(self, root, directory, header, netlist, supply):
        self.root = root
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.count = 0

    def deck(self, parameters, sources, stop, saves, initial=""):
        includes = [self.header, self.netlist] + [os.path.join(self.root, name) for name in LEVELS_FILES]
        lines = ["vicsa sense run"]
        lines += [f".include {path}" for path in includes]
        lines += [f".param {name}={value}" for name, value in parameters.items()]
        lines += sources
        if initial:
            lines.append(initial)
        lines += [
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(saves),
            f"tran 50p {stop:.6e}",
            "wrdata sense_run.txt " + " ".join(saves),
            "rusage totalcputime",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, text):
        self.count += 1
        name = f"sense_run{self.count}"
        path = os.path.join(self.directory, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text.replace("$ROOT", self.root))
        result = subprocess.run(["ngspice", "-b", path], cwd=self.directory,
                                capture_output=True, text=True)
        with open(os.path.join(self.directory, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        table_path = os.path.join(self.directory, "sense_run.txt")
        if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
            raise SimulationError(f"ngspice failed in {name}; see {name}.log")
        table = read_table(table_path)
        os.replace(table_path, os.path.join(self.directory, name + ".txt"))
        return table

    def calibrate(self):
        """Let the logic set the four codes; return them."""
        stop = FIRST_EDGE + PERIOD * (RESET_EDGES + CAL_EDGES) + PERIOD / 2
        parameters = self.parameters(use_logic=1, mode=Mode("calibration", dummy=0, half_off=0))
        saves = ["v(ready)"] + [f"v(t{amplifier}_{bit})" for amplifier in range(AMPLIFIERS) for bit in range(5)]
        table = self.run(self.deck(parameters, source_lines(None, None), stop, saves))
        time = column(table, "time")
        moment = time[-1]
        if logic_level(value_at(time, column(table, "v(ready)"), moment), self.supply) != 1:
            raise WaveError(f"READY is not high {CAL_EDGES} cycles after reset release")
        codes = []
        for amplifier in range(AMPLIFIERS):
            code = 0
            for bit in range(5):
                level = logic_level(value_at(time, column(table, f"v(t{amplifier}_{bit})"), moment), self.supply)
                if level is None:
                    raise WaveError(f"trim bit {amplifier}_{bit} sits between logic levels")
                code |= level << bit
            codes.append(code)
        return codes

    def parameters(self, use_logic, mode):
        return {
            "period": PERIOD,
            "first_edge": FIRST_EDGE,
            "reset_release": FIRST_EDGE + PERIOD * (RESET_EDGES - 1) + 5e-9,
            "use_logic": use_logic,
            "force_dummy": mode.dummy,
            "force_half_off": mode.half_off,
            "read_cell": mode.read_cell,
        }

    def simulator(self, mode, codes):
        """A function that runs one staircase transient with the logic in reset."""

        def simulate(levels):
            count = len(levels[0])
            stop = FIRST_EDGE + PERIOD * (count + 1) + PERIOD / 2
            saves = ["v(clk)", "v(sae)"] + [f"v(q{amplifier})" for amplifier in range(AMPLIFIERS)]
            saves += [f"i(v.xinject{amplifier}.vmeter)" for amplifier in range(AMPLIFIERS)]
            saves += [f"i(v.xinjectb{amplifier}.vmeter)" for amplifier in range(AMPLIFIERS)]
            initial = READ_CELL_IC if mode.read_cell else ""
            table = self.run(self.deck(self.parameters(0, mode), source_lines(levels, codes), stop, saves, initial))
            return self.decisions(table, count)

        return simulate

    def decisions(self, table, count):
        """Decision and injected current of every amplifier at every level."""
        time = column(table, "time")
        strobes = crossings(time, column(table, "v(sae)"), self.supply / 2, +1)
        results = []
        for amplifier in range(AMPLIFIERS):
            decisions, currents = [], []
            into = column(table, f"i(v.xinject{amplifier}.vmeter)")
            into_bar = column(table, f"i(v.xinjectb{amplifier}.vmeter)")
            for index in range(count):
                edge = FIRST_EDGE + PERIOD * (index + 1)
                strobe = [moment for moment in strobes if edge < moment < edge + PERIOD]
                if not strobe:
                    raise WaveError(f"no strobe in the cycle after {edge * 1e9:.1f} ns")
                current = value_at(time, into, strobe[0]) - value_at(time, into_bar, strobe[0])
                sample = edge + PERIOD - SAMPLE_BEFORE_EDGE
                level = logic_level(value_at(time, column(table, f"v(q{amplifier})"), sample), self.supply)
                decisions.append(level)
                currents.append(current)
            results.append((decisions, currents))
        return results


def measure(bench):
    """Every figure of one sample."""
    codes = bench.calibrate()
    print("codes " + " ".join(f"{code:05b}" for code in codes), file=sys.stderr)

    raw = search(bench.simulator(RAW, [0] * AMPLIFIERS),
                 [Bracket(-12e-6, 12e-6) for _ in range(AMPLIFIERS)], RAW)
    full_code = trim_code(0, TRIM_FULL_SCALE)
    full = search(bench.simulator(FULL_SCALE, [full_code] * AMPLIFIERS),
                  [Bracket(trip - 2e-6, trip + 15e-6) for trip in raw], FULL_SCALE)
    lsb = [(high - low) / TRIM_FULL_SCALE for low, high in zip(raw, full)]
    if min(lsb) <= 0:
        raise WaveError("a trim step moves the trip point the wrong way")

    residual = search(bench.simulator(RESIDUAL, codes),
                      [Bracket(-3e-6, 3e-6) for _ in range(AMPLIFIERS)], RESIDUAL)
    margin = search(bench.simulator(MARGIN, codes),
                    [Bracket(residual[0] - 5e-6, 100e-6)] + [None] * (AMPLIFIERS - 1), MARGIN)
    return {
        "offset_raw_ua": max(abs(trip) for trip in raw) * 1e6,
        "residual_ua": max(abs(trip) for trip in residual) * 1e6,
        "lsb_ua": max(lsb) * 1e6,
        "margin_ua": margin[0] * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        bench = Bench(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
        figures = measure(bench)
    except KeyError as error:
        print(f"sense: the environment lacks {error}", file=sys.stderr)
        return 1
    except (WaveError, SimulationError, ValueError) as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
