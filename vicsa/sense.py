"""Sense bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, replace

import numpy as np

from vicsa.measure import crossings, first_crossing, logic_level, value_at
from vicsa.pipe import Session, SimulationError, has_error
from vicsa.waves import WaveError, column, read_table

PERIOD = 20e-9
FIRST_EDGE = 6e-9

# Span after the edge in which every control must open and close. It is the
# cycle less 2 ns, since with mismatch the windows at ss, 0 C and 1.3 V can
# close a little after CLK falls.
CHARACTERISED = 18e-9
TRIM_FULL_SCALE = 15
LATE_STROBE = 0.5e-9

# A read whose code changes starts its transient half a cycle before the
# clock's rising edge, where the logic switches the code; a read that holds
# its code starts just before the edge.
SWITCH_TIME = 0.2e-9
SWITCH_EDGE = SWITCH_TIME + PERIOD / 2
HOLD_EDGE = 0.5e-9
CODE_RAMP = 100e-12

# Time after the strobe at which Q is read. The logic samples Q at the
# falling edge, 6 ns or more after the strobe at every corner.
SAMPLE_AFTER = 4e-9

# Distance from the trip of the reads that time the comparator
RESOLVE_INPUT = 1e-6

# Step ceiling of every transient, times the configuration's step_scale. At
# 200 ps the trip point moved by up to 0.08 uA with the time of the read in
# its transient; at 100 ps and below it did not.
CEILING = 100e-12

# The controls that the timing chain and column decoder drive, replayed in
# the main run, with the level each holds between accesses
CONTROLS = {
    "pre_n": 0, "sen": 0, "sae": 0, "wlen": 0,
    "sel0": 0, "sel0_n": 1, "sel1": 0, "sel1_n": 1,
    "sel2": 0, "sel2_n": 1, "sel3": 0, "sel3_n": 1, "we0": 0,
}

SENSE_FILE = "benches/include/vicsa_sense.sp"
LEVELS_FILES = [
    "spice/vicsa_slice.sp", "spice/vicsa_column.sp", "spice/vicsa_timing.sp",
    "spice/vicsa_coldec.sp", "benches/include/vicsa_drivers.sp", SENSE_FILE,
]
TIMING_FILE = "benches/include/vicsa_sense_timing.sp"
SLICE_LEVELS = ("spice/vicsa_slice.sp", "spice/vicsa_column.sp")

# Searches: the first step from the guess and the resolution, in amperes.
# Each expands its step until the decision flips, then halves the bracket.
SEARCHES = {
    "raw": (0.4e-6, 0.15e-6),
    "full scale": (1e-6, 0.15e-6),
    "residual": (0.25e-6, 0.02e-6),
    "late strobe": (0.1e-6, 0.02e-6),
    "margin": (4e-6, 0.3e-6),
}
SEARCH_LIMIT = 130e-6

# Ends of the operating ranges, where the cross reads find their codes
TEMPERATURES = (0.0, 85.0)
SUPPLIES = (1.3, 1.95)

# Nominal LSB and cell current, below and above 1.5 V, that place the first guesses
NOMINAL_LSB = (0.52e-6, 0.7e-6)
NOMINAL_CELL = (18e-6, 30e-6)


@dataclass(frozen=True)
class Mode:
    """One kind of read: the edges of a calibration cycle or of a read of
    row 15, the amplifier's CAL, which holds the half unit off, and a delay
    of the strobe beyond its characterised edge."""

    name: str
    edges: str = "cal"
    cal: int = 1
    strobe_delay: float = 0.0


RAW = Mode("raw")
FULL_SCALE = Mode("full scale")
RESIDUAL = Mode("residual", cal=0)
LATE = Mode("late strobe", cal=0, strobe_delay=LATE_STROBE)
MARGIN = Mode("margin", edges="read", cal=0)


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


def trim_shift(code, lsb, half=False):
    """How far a code moves the trip point: a clear sign adds current to DL,
    which draws the trip up; the half unit rounds on the sign's side."""
    magnitude = (code & 0xF) + (0.5 if half else 0.0)
    return magnitude * lsb * (-1 if code >> 4 else 1)


def bracket_search(decide, guess, step, resolution, limit):
    """Find the injected current at which the decision turns from 1 to 0.

    decide(level) returns (decision, measured current). Drawing more current
    from DL turns the decision from 1 to 0. From guess the search steps away,
    doubling the step, until the decision flips, then halves the bracket down
    to resolution. It returns the mean of the currents measured at the
    highest level that gave 1 and the lowest that gave 0. A flip farther than
    limit from the guess fails.

    An output still between logic levels when it is read means that the
    comparator was left metastable, as seen within 0.03 uA of its
    trip. Inside a bracket whose ends decided 1 and 0, the trip is taken at
    that level. Anywhere else it fails, since an output that never decides
    is a broken bench."""
    if not step > 0 or not resolution > 0 or not limit > 0:
        raise ValueError("step, resolution and limit must be positive")

    def ask(level):
        decision, current = decide(level)
        if decision is None:
            raise WaveError(f"an output sat between logic levels at {level * 1e6:+.3f} uA")
        return decision, current

    # Bracket the flip
    decision, current = ask(guess)
    ones, zeros = {}, {}
    (ones if decision == 1 else zeros)[guess] = current
    direction = 1 if decision == 1 else -1
    level = guess
    while True:
        level += direction * step
        if abs(level - guess) > limit:
            side = "above" if direction > 0 else "below"
            raise WaveError(f"the decision stayed {decision} out to {level * 1e6:+.3f} uA; "
                            f"the flip lies {side} the search")
        flipped, current = ask(level)
        (ones if flipped == 1 else zeros)[level] = current
        if flipped != decision:
            break
        step *= 2

    # Halve the bracket
    low, high = max(ones), min(zeros)
    while high - low > resolution:
        middle = (low + high) / 2
        flipped, current = decide(middle)
        if flipped is None:
            return current
        if flipped == 1:
            low = middle
            ones[middle] = current
        else:
            high = middle
            zeros[middle] = current
    return (ones[low] + zeros[high]) / 2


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

    def pulse(self, edge):
        """ngspice pulse values [v1 v2 td tr tf pw per] for an access at edge."""
        if self.start is None:
            return [self.idle, self.idle, 0.0, 100e-12, 100e-12, PERIOD / 2, PERIOD]
        delay = edge + self.start - self.lead / 2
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


def strobe_after_sen(edges, delay):
    """The controls of one access with the strobe moved to start delay after
    SEN. Every edge at or after the strobe moves with it, as the timing
    closes its windows behind the strobe."""
    sae, sen = edges["sae"], edges["sen"]
    if sae.start is None or sen.start is None:
        raise WaveError("no strobe or no SEN to place it after")
    shift = sen.start + delay - sae.start
    moved = {}
    for name, control in edges.items():
        if control.start is None:
            moved[name] = control
            continue
        start = control.start + (shift if control.start >= sae.start else 0.0)
        stop = control.stop + (shift if control.stop >= sae.start else 0.0)
        moved[name] = replace(control, start=start, stop=stop)
    return moved


def resolve_times(time, left, right, strobe, enable, supply, stop):
    """How long the comparator takes to decide, and how long it may take.

    The decision is taken when the comparator's two outputs first stand
    half the supply apart after the strobe rises, as the output latch's set
    inputs then switch. The window ends where the strobe or SEN falls,
    whichever is first, after the strobe rises. Both are times after the
    strobe's 50% rise. Outputs that never part before stop give the span to
    stop as a bound that the decision took longer than."""
    split = np.abs(np.asarray(left) - np.asarray(right))
    ends = []
    for value in (strobe, enable):
        ends += [moment for moment in crossings(time, value, supply / 2, -1) if moment > 0]
    if not ends:
        raise WaveError("neither the strobe nor SEN falls after the strobe rises")
    parted = [moment for moment in crossings(time, split, supply / 2, +1) if moment > 0]
    decided = parted[0] if parted else stop
    return decided, min(ends)


def sample_time(edges, edge):
    """When Q is read: a fixed time after the strobe rises."""
    if edges["sae"].start is None:
        raise WaveError("no strobe in the access")
    return edge + edges["sae"].start + SAMPLE_AFTER


class Bench:
    """One sample's runs, in SIGNOFF_DIR, on the header and netlist signoff gives."""

    def __init__(self, root, directory, header, netlist, supply):
        self.root = root
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.session = None
        self.replayed = None
        self.code = 0
        self.step_scale = 1.0
        self.vbp_move = None
        self.resolve = None
        self.temperature = header_temperature(header)
        self.own = (self.temperature, supply)

    # ---- decks

    def includes(self, extra=()):
        drawn = self.drawn_levels()
        paths = [self.header, self.netlist]
        for name in LEVELS_FILES + list(extra):
            if name in drawn:
                continue
            path = os.path.join(self.root, name)
            if drawn and name == SENSE_FILE:
                path = self.flattened(path)
            paths.append(path)
        return [f".include {path}" for path in paths]

    def flattened(self, path):
        """A copy of a bench file whose probes of the slice's inner nets
        use the extraction's flat names (xcolumn_xcell15_q for
        xcolumn.xcell15.q), written to the run folder."""
        with open(path) as handle:
            text = handle.read()
        text = re.sub(r"\b(xslice0)\.([a-z0-9_.]+)\)", lambda match: match.group(1) + "." + match.group(2).replace(".", "_") + ")", text)
        copy = os.path.join(self.directory, os.path.basename(path))
        with open(copy, "w") as handle:
            handle.write(text)
        return copy

    def drawn_levels(self):
        """The hand-written levels that the netlist from signoff replaces:
        where it holds the slice, extracted from its layout, the slice and
        its column come from there."""
        with open(self.netlist) as handle:
            for line in handle:
                if line.lower().split()[:2] == [".subckt", "vicsa_slice"]:
                    return SLICE_LEVELS
        return ()

    def probe(self, net):
        """A net of the amplifier in the slice, by its name in the netlist
        from signoff: flat in the extraction, hierarchical in the schematic."""
        return f"xslice0.xamp_{net}" if self.drawn_levels() else f"xslice0.xamp.{net}"

    def parameters(self):
        return [f".param period={PERIOD} first_edge={FIRST_EDGE}"]

    def condition_lines(self):
        """Lines that move a deck from the corner's own temperature and
        supply to the bench's present ones; none at its own."""
        if (self.temperature, self.supply) == self.own:
            return []
        return [f".param vdd={self.supply:.6g}", f".options temp={self.temperature:.6g}"]

    def move_to(self, temperature, supply):
        """Set the running simulation's temperature and supply. A new
        supply re-reads the circuit, which keeps the sample's mismatch."""
        self.command(f"option temp={temperature:.6g}")
        if supply != self.supply:
            self.command(f"alterparam vdd={supply:.6g}")
            self.command("reset")
            self.replayed = None
        self.temperature, self.supply = temperature, supply

    def code_sources(self, before, after):
        """PWL sources of the trim code, stepping from before to after at the
        clock's falling edge."""
        lines = []
        for bit in range(5):
            old = self.supply * ((before >> bit) & 1)
            new = self.supply * ((after >> bit) & 1)
            lines.append(f"vt{bit} t{bit}_source 0 pwl(0 {old:.6g} {SWITCH_TIME:.6e} {old:.6g} "
                         f"{SWITCH_TIME + CODE_RAMP:.6e} {new:.6g})")
        return lines

    def static_sources(self, mode, timing=False):
        """DC sources of CAL and the row select for one mode; the
        characterising run adds those of the timing's input latches."""
        read = 1 if mode.edges == "read" else 0
        values = {"cal": mode.cal, "row": read}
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
        stop = FIRST_EDGE + CHARACTERISED
        ceiling = CEILING * self.step_scale
        saves = " ".join(f"v({name})" for name in CONTROLS)
        lines = ["vicsa sense: control edges"] + self.includes([TIMING_FILE]) + self.parameters()
        lines += self.condition_lines()
        lines += self.static_sources(RAW, timing=True) + self.code_sources(0, 0)
        lines += ["iref0 0 ref0 dc 0", "irefb0 0 refb0 dc 0"]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saves}",
                  f"tran {ceiling:.6e} {stop:.6e} 0 {ceiling:.6e}", f"wrdata edges_cal.txt {saves}"]
        for name, value in [("vcen", 0), ("vtiming_cal", 0), ("vrow", 1), ("vcal", 0)]:
            lines.append(f"alter {name} dc = {self.supply * value:.6g}")
        lines += [f"tran {ceiling:.6e} {stop:.6e} 0 {ceiling:.6e}", f"wrdata edges_read.txt {saves}",
                  "rusage totalcputime", ".endc", ".end"]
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
                                       FIRST_EDGE, CHARACTERISED)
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
        lines += self.static_sources(RAW) + self.code_sources(0, 0)
        lines += ["iref0 0 ref0 dc 0", "irefb0 0 refb0 dc 0"]
        for control in CONTROLS:
            lines.append(f"vc_{control} {control} 0 pulse(0 0 0 100p 100p 10n 20n)")
        lines.append(".end")
        path = self.write("sense_run.sp", "\n".join(lines) + "\n")
        self.session = Session(self.directory, path, "sense_run.log")
        self.replayed = None
        self.code = 0

    def stop(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def command(self, text):
        return self.session.command(text)

    def read_step_scale(self):
        """The configuration's step_scale, from the session's variables; 1
        where the configuration sets none."""
        if self.ask("vicsa_defined $?step_scale") == "0":
            return self.step_scale
        self.step_scale = float(self.ask("vicsa_step_scale $step_scale"))
        return self.step_scale

    def ask(self, words):
        return self.session.ask(words)

    def replay(self, edges, edge):
        """Alter the replayed controls unless the last read used the same."""
        pulses = {control: " ".join(f"{number:.6g}" for number in pulse.pulse(edge))
                  for control, pulse in edges.items()}
        if self.replayed == pulses:
            return
        for control, numbers in pulses.items():
            self.command(f"alter @vc_{control}[pulse] = [ {numbers} ]")
        self.replayed = pulses

    def read(self, mode, edges, code, level):
        """One read with a steady current drawn from DL (positive) or DLB
        (negative): the decision and the current that the meters saw at the
        strobe. A new code steps at the falling edge half a cycle before."""
        access = edges[mode.edges]
        if mode.strobe_delay:
            sae = access["sae"]
            access = strobe_after_sen(access, sae.start - access["sen"].start + mode.strobe_delay)
        edge = SWITCH_EDGE if code != self.code else HOLD_EDGE
        self.replay(access, edge)
        read = 1 if mode.edges == "read" else 0
        self.command(f"alter vcal dc = {self.supply * mode.cal:.6g}")
        self.command(f"alter vrow dc = {self.supply * read:.6g}")
        for bit in range(5):
            old = self.supply * ((self.code >> bit) & 1)
            new = self.supply * ((code >> bit) & 1)
            self.command(f"alter @vt{bit}[pwl] = [ 0 {old:.6g} {SWITCH_TIME:.6e} {old:.6g} "
                         f"{SWITCH_TIME + CODE_RAMP:.6e} {new:.6g} ]")
        self.command(f"alter iref0 dc = {max(level, 0.0):.6e}")
        self.command(f"alter irefb0 dc = {max(-level, 0.0):.6e}")
        saves = ["v(q0)", "v(sae)", "v(sen)", "v(vbp)", "i(v.xinject0.vmeter)", "i(v.xinjectb0.vmeter)",
                 f"v({self.probe('al')})", f"v({self.probe('ar')})"]
        stop = sample_time(access, edge)
        ceiling = CEILING * self.step_scale
        self.command("delete all")
        self.command("save " + " ".join(saves))
        self.command(f"tran {ceiling:.6e} {stop:.6e} 0 {ceiling:.6e}")
        name = os.path.join(self.directory, "sense_table.txt")
        if os.path.exists(name):
            os.remove(name)
        self.command("wrdata sense_table.txt " + " ".join(saves))
        table = read_table(name)
        self.command("destroy all")
        decision, current = self.decision(table, edge, stop)
        self.code = code
        print(f"{mode.name}: code {code:05b}, {level * 1e6:+.3f} uA set, {current * 1e6:+.3f} uA at the strobe,"
              f" decision {decision}", file=sys.stderr)
        return decision, current

    def decision(self, table, edge, stop):
        time = column(table, "time")
        strobe = first_crossing(time, column(table, "v(sae)"), self.supply / 2, +1, edge, stop)
        enable = first_crossing(time, column(table, "v(sen)"), self.supply / 2, +1, edge - 1e-9, stop)
        current = value_at(time, column(table, "i(v.xinject0.vmeter)"), strobe) \
            - value_at(time, column(table, "i(v.xinjectb0.vmeter)"), strobe)
        vbp = column(table, "v(vbp)")
        self.vbp_move = value_at(time, vbp, strobe) - value_at(time, vbp, max(enable - 0.1e-9, time[0]))
        self.resolve = resolve_times(time - strobe, column(table, f"v({self.probe('al')})"),
                                     column(table, f"v({self.probe('ar')})"), column(table, "v(sae)"),
                                     column(table, "v(sen)"), self.supply, stop - strobe)
        return logic_level(value_at(time, column(table, "v(q0)"), min(stop, time[-1])), self.supply), current

    def decider(self, mode, edges, code):
        return lambda level: self.read(mode, edges, code, level)


def header_temperature(path):
    """The temperature that the corner's header sets with .temp."""
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == [".temp"] and len(fields) == 2:
                return float(fields[1])
    raise WaveError(f"{path} sets no .temp")


def far_end(value, ends):
    """The end of a range farther from value."""
    low, high = ends
    return low if value - low > high - value else high


def worst(values):
    """The largest magnitude of a list of figures."""
    if not values:
        raise ValueError("no figures to take the worst of")
    return max(abs(value) for value in values)


def search(bench, mode, edges, code, guess):
    """The trip current of one mode, searched from guess."""
    step, resolution = SEARCHES[mode.name]
    return bracket_search(bench.decider(mode, edges, code), guess, step, resolution, SEARCH_LIMIT)


def resolve_margin(bench, mode, edges, code, trip):
    """Reads RESOLVE_INPUT either side of a trip: the least time left in the
    strobe and SEN window after the comparator decided, and that read's
    decision time and window, all in seconds."""
    worst_read = None
    for step in (RESOLVE_INPUT, -RESOLVE_INPUT):
        decision, _ = bench.read(mode, edges, code, trip + step)
        decided, closed = bench.resolve
        expected = 0 if step > 0 else 1
        print(f"{mode.name}: {step * 1e6:+.1f} uA from the trip, decided {decided * 1e9:.3f} ns after the strobe, "
              f"window {closed * 1e9:.3f} ns, Q {decision} where {expected} is right", file=sys.stderr)
        if worst_read is None or closed - decided < worst_read[0]:
            worst_read = (closed - decided, decided, closed)
    return worst_read


def nominal(values, supply):
    """A first guess for this supply, from a pair below and above 1.5 V."""
    return values[0] if supply < 1.5 else values[1]


def measure(bench, strobe_shift=None, cross=False, diagnostics=False):
    """Every figure of one sample. The rows read the code, the raw offset,
    the residual and the margin; the trim step at full scale and the move
    of the decision under a late strobe are searched on request only, since
    they take about as many reads again."""
    bench.start()
    try:
        print(f"step_scale {bench.read_step_scale():g}", file=sys.stderr)
        edges = bench.characterise()
        if strobe_shift is not None:
            edges = {kind: strobe_after_sen(access, strobe_shift) for kind, access in edges.items()}
            print(f"strobe placed {strobe_shift * 1e9:.3f} ns after SEN", file=sys.stderr)
        for kind, access in edges.items():
            print(f"{kind} cycle: SEN at {access['sen'].start * 1e9:.3f} ns, strobe at {access['sae'].start * 1e9:.3f} ns",
                  file=sys.stderr)
        code = follow_logic(lambda trial: bench.read(RAW, edges, trial, 0.0)[0])
        print(f"code {code:05b}", file=sys.stderr)

        # Offset at code 0, from the logic's code
        lsb = nominal(NOMINAL_LSB, bench.supply)
        raw = search(bench, RAW, edges, 0, -trim_shift(code, lsb, half=True))
        figures = {"offset_raw_ua": abs(raw) * 1e6}

        # Trim step at full scale, on request
        if diagnostics:
            full = search(bench, FULL_SCALE, edges, trim_code(0, TRIM_FULL_SCALE),
                          raw + trim_shift(trim_code(0, TRIM_FULL_SCALE), lsb))
            lsb = (full - raw) / TRIM_FULL_SCALE
            figures["lsb_ua"] = lsb * 1e6
            figures["full_scale_ua"] = lsb * TRIM_FULL_SCALE * 1e6

        # Residual with the half unit on, then, on request, the same with a
        # late strobe
        residual = search(bench, RESIDUAL, edges, code, raw + trim_shift(code, lsb, half=True))
        figures["residual_ua"] = abs(residual) * 1e6
        figures["vbp_move_mv"] = abs(bench.vbp_move) * 1e3
        if diagnostics:
            late = search(bench, LATE, edges, code, residual)
            figures["settle_ua"] = abs(late - residual) * 1e6
        figures["trim_code"] = code
        timed = [resolve_margin(bench, RESIDUAL, edges, code, residual)]

        # Residual with codes found at the far end of the temperature range,
        # then of the supply range, read back at the corner's own condition.
        # It more than doubles a sample's time, so it runs on request only.
        own_temperature, own_supply = bench.own
        crosses = []
        far = (("temperature", far_end(own_temperature, TEMPERATURES), own_supply),
               ("supply", own_temperature, far_end(own_supply, SUPPLIES)))
        for label, temperature, supply in far if cross else ():
            bench.move_to(temperature, supply)
            far_edges = bench.characterise()
            far_code = follow_logic(lambda trial: bench.read(RAW, far_edges, trial, 0.0)[0])
            bench.move_to(own_temperature, own_supply)
            far_residual = search(bench, RESIDUAL, edges, far_code, raw + trim_shift(far_code, lsb, half=True))
            print(f"code {far_code:05b} found at {temperature:g} C and {supply:g} V reads a residual of "
                  f"{far_residual * 1e6:+.3f} uA", file=sys.stderr)
            figures[f"residual_cross_{label}_ua"] = abs(far_residual) * 1e6
            crosses.append(far_residual * 1e6)
        if crosses:
            figures["residual_cross_ua"] = worst(crosses)

        # Print the other figures even where the read of a cell never flips
        try:
            margin = search(bench, MARGIN, edges, code, nominal(NOMINAL_CELL, bench.supply) + residual)
            figures["margin_ua"] = margin * 1e6
            timed.append(resolve_margin(bench, MARGIN, edges, code, margin))
        except WaveError as error:
            print(f"sense: no margin_ua, {error}", file=sys.stderr)
        spare, decided, closed = min(timed)
        figures["resolve_ns"] = decided * 1e9
        figures["resolve_window_ns"] = closed * 1e9
        figures["resolve_margin_ns"] = spare * 1e9
    finally:
        bench.stop()
    return figures


def staircase(bench):
    """Trip points at every magnitude of both signs, and the smallest step
    between neighbours in the direction each sign moves the trip."""
    bench.start()
    try:
        print(f"step_scale {bench.read_step_scale():g}", file=sys.stderr)
        edges = bench.characterise()
        raw = search(bench, RAW, edges, 0, 0.0)
        smallest = None
        for sign in (0, 1):
            trip = raw
            for magnitude in range(1, TRIM_FULL_SCALE + 1):
                code = trim_code(sign, magnitude)
                guess = trip + trim_shift(trim_code(sign, 1), nominal(NOMINAL_LSB, bench.supply))
                step = search(bench, RESIDUAL, edges, code, guess) - trip
                trip += step
                step *= -1 if sign else 1
                print(f"staircase: code {code:05b}, trip {trip * 1e6:+.3f} uA, step {step * 1e6:+.3f} uA",
                      file=sys.stderr)
                smallest = step if smallest is None else min(smallest, step)
    finally:
        bench.stop()
    return {"staircase_min_step_ua": smallest * 1e6}


def strobe_shift_from_environment():
    """A strobe placement after SEN, in ns, from the run's parameter, if set."""
    for name in ("SIGNOFF_SAE_AFTER_SEN_NS", "SIGNOFF_sae_after_sen_ns"):
        if name in os.environ:
            return float(os.environ[name]) * 1e-9
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--staircase", action="store_true", help="trip points at every code instead of the figures")
    args = parser.parse_args(argv)
    error = None
    try:
        bench = Bench(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
        cross = os.environ.get("VICSA_SENSE_CROSS", "") == "1"
        diagnostics = os.environ.get("VICSA_SENSE_DIAGNOSTICS", "") == "1"
        figures = staircase(bench) if args.staircase else \
            measure(bench, strobe_shift_from_environment(), cross, diagnostics)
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
