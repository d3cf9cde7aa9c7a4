"""Sense bench"""

import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass

from vicsa.measure import crossings, first_crossing, logic_level, value_at
from vicsa.waves import WaveError, column, read_table

PERIOD = 20e-9
FIRST_EDGE = 10e-9
SAMPLE_BEFORE_EDGE = 0.5e-9
TRIM_FULL_SCALE = 15

# The controls that the timing chain and column decoder drive, replayed in
# the main run, with the level each holds between accesses
CONTROLS = {
    "pre_n": 0, "sen": 0, "sae": 0, "wlen": 0,
    "sel0": 0, "sel0_n": 1, "sel1": 0, "sel1_n": 1,
    "sel2": 0, "sel2_n": 1, "sel3": 0, "sel3_n": 1, "we0": 0,
}

LEVELS_FILES = [
    "spice/vicsa_slice.sp", "spice/vicsa_column.sp", "spice/vicsa_timing.sp",
    "spice/vicsa_coldec.sp", "benches/include/vicsa_drivers.sp",
    "benches/include/vicsa_sense.sp",
]
TIMING_FILE = "benches/include/vicsa_sense_timing.sp"


class SimulationError(RuntimeError):
    """ngspice failed or left no table."""


@dataclass
class Mode:
    """One kind of read: the edges of a calibration cycle or of a read of
    row 15, and the amplifier's CAL, which holds the half unit off."""

    name: str
    edges: str = "cal"
    cal: int = 1


RAW = Mode("raw")
FULL_SCALE = Mode("full scale")
RESIDUAL = Mode("residual", cal=0)
MARGIN = Mode("margin", edges="read", cal=0)

# Span of each search in amperes, from its start, and its halvings: raw over
# 48 uA to 0.4 uA, full scale over 32 uA to 0.25 uA (0.02 uA in the LSB),
# residual over 48 uA to 0.1 uA, margin over 128 uA to 0.5 uA
SPANS = {"raw": (-24e-6, 24e-6), "full scale": (-4e-6, 28e-6), "residual": (-24e-6, 24e-6),
         "margin": (-5e-6, 123e-6)}
STEPS = {"raw": 7, "full scale": 7, "residual": 9, "margin": 8}


def follow_logic(decide_at):
    """The calibration logic's search. decide_at(code) reads once with that
    code and CAL high and returns the decision. The decision at code 0 is the
    sign; bits 3 to 0 are then tried in turn, each kept where the decision
    does not flip from the sign."""
    sign = decide_at(trim_code(0, 0))
    if sign is None:
        raise WaveError("an output sat between logic levels at the sign decision")
    magnitude = 0b1000
    for bit in (3, 2, 1, 0):
        decision = decide_at(trim_code(sign, magnitude))
        if decision is None:
            raise WaveError(f"an output sat between logic levels at bit {bit}")
        if decision != sign:
            magnitude &= ~(1 << bit)
        if bit:
            magnitude |= 1 << (bit - 1)
    return trim_code(sign, magnitude)


def trim_code(sign, magnitude):
    """Five-bit trim: the sign in bit 4, the magnitude below."""
    return (sign << 4) | magnitude


def binary_search(decide, low, high, steps):
    """Find the injected current at which the decision turns from 1 to 0.

    decide(level) returns (decision, measured current). Drawing more current
    from DL turns the decision from 1 to 0. The search keeps the highest
    level that gave 1 and the lowest that gave 0, and returns the mean of the
    currents measured there. A search that never saw both decisions has its
    flip outside (low, high), and fails."""
    if not high > low:
        raise ValueError("the span must be positive")
    if steps < 1:
        raise ValueError("a search takes at least one step")
    last_one = last_zero = None
    for _ in range(steps):
        level = (low + high) / 2
        decision, current = decide(level)
        if decision is None:
            raise WaveError("an output sat between logic levels at a decision")
        if decision == 1:
            low, last_one = level, current
        else:
            high, last_zero = level, current
    if last_one is None:
        raise WaveError(f"the decision was 0 down to {low * 1e6:.3f} uA; the flip lies below the span")
    if last_zero is None:
        raise WaveError(f"the decision was 1 up to {high * 1e6:.3f} uA; the flip lies above the span")
    return (last_one + last_zero) / 2


@dataclass
class Edges:
    """One control's pulse in one access: its idle and active levels, the
    50% crossings of its leading and trailing edges after the clock's rising
    edge, and their 0 to 100% ramp times. A control that does not move has
    no edges."""

    idle: float
    active: float
    start: float = None
    stop: float = None
    lead: float = 150e-12
    trail: float = 150e-12

    def pulse(self):
        """ngspice pulse values [v1 v2 td tr tf pw per] for an access at
        FIRST_EDGE and every PERIOD after it."""
        if self.start is None:
            return [self.idle, self.idle, 0.0, 100e-12, 100e-12, PERIOD / 2, PERIOD]
        delay = FIRST_EDGE + self.start - self.lead / 2
        width = self.stop - self.start - (self.lead + self.trail) / 2
        if delay <= 0 or width <= 0:
            raise WaveError("a control's pulse does not fit in its cycle")
        return [self.idle, self.active, delay, self.lead, self.trail, width, PERIOD]


def control_edges(time, value, supply, idle_level, edge, period):
    """The pulse of one control in the access that starts at edge: its 50%
    crossings away from its idle level and back, within the period that
    follows, and their ramps."""
    idle = supply * idle_level
    active = supply - idle
    away = 1 if idle_level == 0 else -1
    moves = [moment for moment in crossings(time, value, supply / 2, away) if edge < moment < edge + period]
    if not moves:
        if logic_level(value_at(time, value, edge + period / 2), supply) != idle_level:
            raise WaveError("a control left its idle level without an edge")
        return Edges(idle, idle)
    start = moves[0]
    stop = first_crossing(time, value, supply / 2, -away, start, edge + period)
    lead = ramp_time(time, value, supply, away, start)
    trail = ramp_time(time, value, supply, -away, stop)
    return Edges(idle, active, start - edge, stop - edge, lead, trail)


def ramp_time(time, value, supply, direction, middle):
    """The 0 to 100% time of the edge whose 50% crossing is at middle, from
    its 20 to 80% time."""
    first, second = (0.2, 0.8) if direction > 0 else (0.8, 0.2)
    before = [moment for moment in crossings(time, value, supply * first, direction) if moment <= middle]
    after = [moment for moment in crossings(time, value, supply * second, direction) if moment >= middle]
    if not before or not after:
        raise WaveError(f"an edge at {middle:.4g} s does not pass 20% and 80% of the supply")
    return (after[0] - before[-1]) / 0.6


class Bench:
    """One sample's runs, in SIGNOFF_DIR, on the header and netlist signoff gives."""

    def __init__(self, root, directory, header, netlist, supply):
        self.root = root
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.process = None
        self.log = None
        self.count = 0
        self.mode = None

    # ---- decks

    def includes(self, extra=()):
        paths = [self.header, self.netlist] + [os.path.join(self.root, name) for name in LEVELS_FILES]
        paths += [os.path.join(self.root, name) for name in extra]
        return [f".include {path}" for path in paths]

    def parameters(self):
        return [f".param period={PERIOD} first_edge={FIRST_EDGE}"]

    def static_sources(self, mode, code, timing=False):
        """DC sources of the static inputs for one mode and code; the
        characterising run adds those of the timing's input latches."""
        read = 1 if mode.edges == "read" else 0
        values = {"cal": mode.cal, "row": read}
        values.update({f"t{bit}": (code >> bit) & 1 for bit in range(5)})
        if timing:
            values.update({"cen": 1 - read, "wen": 1, "timing_cal": 1 - read, "col": 0})
        return [f"v{name} {name}_source 0 dc {self.supply * value:.6g}" for name, value in values.items()]

    def write(self, name, text):
        path = os.path.join(self.directory, name)
        with open(path, "w") as handle:
            handle.write(text.replace("$ROOT", self.root))
        return path

    # ---- the characterising run

    def characterise(self):
        """Edges of every control at this corner, in a calibration cycle and
        in a read of row 15, from the core's timing chain and decoder."""
        stop = FIRST_EDGE + PERIOD * 1.5
        saves = " ".join(f"v({name})" for name in CONTROLS)
        lines = ["vicsa sense: control edges"] + self.includes([TIMING_FILE]) + self.parameters()
        lines += self.static_sources(RAW, 0, timing=True)
        lines += ["iref0 0 ref0 dc 0", "irefb0 0 refb0 dc 0"]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saves}",
                  f"tran 200p {stop:.6e}", f"wrdata edges_cal.txt {saves}"]
        for name, value in [("vcen", 0), ("vtiming_cal", 0), ("vrow", 1), ("vcal", 0)]:
            lines.append(f"alter {name} dc = {self.supply * value:.6g}")
        lines += [f"tran 200p {stop:.6e}", f"wrdata edges_read.txt {saves}", ".endc", ".end"]
        path = self.write("sense_edges.sp", "\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=self.directory, capture_output=True, text=True)
        with open(os.path.join(self.directory, "sense_edges.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or has_error(result.stdout + result.stderr):
            raise SimulationError("ngspice failed in sense_edges; see sense_edges.log")
        edges = {}
        for kind, name in [("cal", "edges_cal.txt"), ("read", "edges_read.txt")]:
            table = read_table(os.path.join(self.directory, name))
            time = column(table, "time")
            edges[kind] = {
                control: control_edges(time, column(table, f"v({control})"), self.supply, idle,
                                       FIRST_EDGE, PERIOD)
                for control, idle in CONTROLS.items()
            }
        for kind in edges:
            if edges[kind]["sae"].start is None or edges[kind]["sen"].start is None:
                raise WaveError(f"no strobe in the {kind} cycle")
        if edges["cal"]["wlen"].start is not None:
            raise WaveError("a word line rises in a calibration cycle")
        if edges["read"]["wlen"].start is None:
            raise WaveError("no word line in a read cycle")
        return edges

    # ---- the main run, through ngspice's pipe

    def start(self):
        lines = ["vicsa sense run"] + self.includes() + self.parameters()
        lines += self.static_sources(RAW, 0)
        lines += ["iref0 0 ref0 dc 0", "irefb0 0 refb0 dc 0"]
        for control in CONTROLS:
            lines.append(f"vc_{control} {control} 0 pulse(0 0 0 100p 100p 10n 20n)")
        lines.append(".end")
        path = self.write("sense_run.sp", "\n".join(lines) + "\n")
        self.log = open(os.path.join(self.directory, "sense_run.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", path], cwd=self.directory, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.mode = None

    def stop(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
            self.process = None
        if self.log is not None:
            self.log.close()
            self.log = None

    def command(self, text):
        """Send one command and wait until ngspice has done it."""
        self.count += 1
        marker = f"vicsa_done_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice left the pipe; see sense_run.log") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError("ngspice ended in the middle of a command; see sense_run.log")
        text_out = "".join(output)
        if has_error(text_out):
            raise SimulationError(f"ngspice reported an error at '{text}'; see sense_run.log")
        return text_out

    def set_mode(self, mode, edges, code):
        """Alter the static sources and the replayed controls."""
        read = 1 if mode.edges == "read" else 0
        values = {"vcal": mode.cal, "vrow": read}
        values.update({f"vt{bit}": (code >> bit) & 1 for bit in range(5)})
        for name, value in values.items():
            self.command(f"alter {name} dc = {self.supply * value:.6g}")
        if self.mode != mode.edges:
            for control, edge in edges[mode.edges].items():
                numbers = " ".join(f"{number:.6g}" for number in edge.pulse())
                self.command(f"alter @vc_{control}[pulse] = [ {numbers} ]")
            self.mode = mode.edges

    def read(self, mode, edges, code, level):
        """One read with a steady current drawn from DL (positive) or DLB
        (negative): the decision and the current that the meters saw at the
        strobe."""
        self.set_mode(mode, edges, code)
        self.command(f"alter iref0 dc = {max(level, 0.0):.6e}")
        self.command(f"alter irefb0 dc = {max(-level, 0.0):.6e}")
        saves = ["v(q0)", "v(sae)", "i(v.xinject0.vmeter)", "i(v.xinjectb0.vmeter)"]
        self.command("delete all")
        self.command("save " + " ".join(saves))
        self.command(f"tran 200p {FIRST_EDGE + PERIOD:.6e}")
        name = os.path.join(self.directory, "sense_table.txt")
        if os.path.exists(name):
            os.remove(name)
        self.command("wrdata sense_table.txt " + " ".join(saves))
        table = read_table(name)
        self.command("destroy all")
        decision, current = self.decision(table)
        print(f"{mode.name}: code {code:05b}, {level * 1e6:+.3f} uA set, {current * 1e6:+.3f} uA at the strobe,"
              f" decision {decision}", file=sys.stderr)
        return decision, current

    def decision(self, table):
        time = column(table, "time")
        strobe = first_crossing(time, column(table, "v(sae)"), self.supply / 2, +1,
                                FIRST_EDGE, FIRST_EDGE + PERIOD)
        current = value_at(time, column(table, "i(v.xinject0.vmeter)"), strobe) \
            - value_at(time, column(table, "i(v.xinjectb0.vmeter)"), strobe)
        sample = FIRST_EDGE + PERIOD - SAMPLE_BEFORE_EDGE
        return logic_level(value_at(time, column(table, "v(q0)"), sample), self.supply), current

    def decider(self, mode, edges, code):
        return lambda level: self.read(mode, edges, code, level)


def has_error(text):
    """ngspice's own error lines."""
    return any(line.lstrip().lower().startswith("error") for line in text.splitlines())


def search(bench, mode, edges, code, start):
    """The trip current of one mode, searched over its span from start."""
    low, high = SPANS[mode.name]
    return binary_search(bench.decider(mode, edges, code), start + low, start + high, STEPS[mode.name])


def measure(bench):
    """Every figure of one sample."""
    edges = bench.characterise()
    bench.start()
    try:
        code = follow_logic(lambda trial: bench.read(RAW, edges, trial, 0.0)[0])
        print(f"code {code:05b}", file=sys.stderr)
        raw = search(bench, RAW, edges, 0, 0.0)
        full = search(bench, FULL_SCALE, edges, trim_code(0, TRIM_FULL_SCALE), raw)
        # A trim that moves the trip point the wrong way prints a negative LSB
        lsb = (full - raw) / TRIM_FULL_SCALE
        residual = search(bench, RESIDUAL, edges, code, 0.0)
        figures = {
            "offset_raw_ua": abs(raw) * 1e6,
            "residual_ua": abs(residual) * 1e6,
            "lsb_ua": lsb * 1e6,
            "trim_code": code,
        }

        # Print the other figures even where the read of a cell never flips
        try:
            figures["margin_ua"] = search(bench, MARGIN, edges, code, residual) * 1e6
        except WaveError as error:
            print(f"sense: no margin_ua, {error}", file=sys.stderr)
    finally:
        bench.stop()
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    error = None
    try:
        bench = Bench(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
        figures = measure(bench)
    except KeyError as missing:
        error = f"the environment lacks {missing}"
    except (WaveError, SimulationError, ValueError) as failure:
        error = str(failure)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulations: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    if error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
