"""Read-error model simulations"""

import os
import subprocess
import sys

import numpy as np

from vicsa.measure import first_crossing, logic_level, value_at
from vicsa.pipe import Session, SimulationError, has_error
from vicsa.sense import (CEILING, CODE_RAMP, HOLD_EDGE, SEARCH_LIMIT, SWITCH_EDGE, SWITCH_TIME, Bench, nominal,
                         NOMINAL_LSB, sample_time, trim_code)
from vicsa.waves import WaveError, column, read_table

# Tables that the model reads
CELL_TABLE = "model_cells_table.txt"
AMPLIFIER_TABLE = "model_amplifiers_table.txt"
NOISE_TABLE = "model_noise_table.txt"

# Instances in each deck
AMPLIFIERS = 12
CELLS = 200

# Searches: first step and resolution, in amperes, as the sense bench's
# bracket search takes them
RAW_SEARCH = (1e-6, 0.05e-6)
FULL_SEARCH = (0.3e-6, 0.05e-6)
HALF_SEARCH = (0.1e-6, 0.02e-6)
FULL_SCALE = 15

# A search that has not closed after this many reads has failed
READ_LIMIT = 30

# Noise band. The latch samples V(XL) - V(XR) at the strobe, so a decision
# sees the whole noise power of that node, which its own poles band-limit
# well below 10 GHz. The low end, 1 kHz, counts flicker noise over about a
# millisecond after calibration; slower drift is not modelled.
NOISE_START = 1e3
NOISE_STOP = 10e9

SHARED = ["pre_n", "we0", "sen", "sae", "wlen", "sel0", "sel0_n", "sel1", "sel1_n", "sel2", "sel2_n",
          "sel3", "sel3_n", "t4_source", "t3_source", "t2_source", "t1_source", "t0_source",
          "cal_source", "row_source", "vdd_amp"]


def reader_lines():
    """The sense bench's read path for one amplifier: trim buffers, CAL and
    row select, row 15's decode and driver, the bias, the column cut to its
    read cell, its group's idle legs, Q's load and the injectors."""
    return [
        "xbuf4 t4_source 0 0 vdd_amp vdd_amp t4 sky130_fd_sc_hd__buf_1",
        "xbuf3 t3_source 0 0 vdd_amp vdd_amp t3 sky130_fd_sc_hd__buf_1",
        "xbuf2 t2_source 0 0 vdd_amp vdd_amp t2 sky130_fd_sc_hd__buf_1",
        "xbuf1 t1_source 0 0 vdd_amp vdd_amp t1 sky130_fd_sc_hd__buf_1",
        "xbuf0 t0_source 0 0 vdd_amp vdd_amp t0 sky130_fd_sc_hd__buf_1",
        "rcal cal_source amp_cal_l 1k",
        "rrow row_source row_l 1k",
        "rdata data_l 0 1k",
        "xrowgate wlen row_l group_n vdd_amp 0 vicsa_nand2",
        "xrowline group_n group vdd_amp 0 vicsa_inv",
        "xrowsel group row_l wl15_n vdd_amp 0 vicsa_nand2",
        "xrowdrv wl15_n wl15 vdd_amp 0 vicsa_wldrv",
        "cwl15 wl15 0 15f",
        "xbias vbp vcg vct vdd_amp 0 vicsa_bias",
        "xcolumn wl15 pre_n we0 data_l sel0 sel0_n dl0 dlb0 vdd_amp 0 model_column",
        "xamp dl0 dlb0 vbp vcg vct sen sae amp_cal_l t4 t3 t2 t1 t0 q0 vdd_amp 0 vicsa_sa",
        "xleg0_1 sel1 sel1_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg",
        "xleg0_2 sel2 sel2_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg",
        "xleg0_3 sel3 sel3_n vdd_amp vdd_amp dl0 dlb0 vdd_amp 0 vicsa_muxleg",
        "cdl0 dl0 0 6f",
        "cdlb0 dlb0 0 6f",
        "xqload q0 0 0 vdd_amp vdd_amp q0_next sky130_fd_sc_hd__buf_1",
        "xinject0 dl0 ref0 model_injector",
        "xinjectb0 dlb0 refb0 model_injector",
    ]


def library_lines():
    """Subcircuits that every deck shares. The column keeps row 15's cell,
    its periphery and its bitline wiring; the other 15 cells, which only
    leak against the read, are left out because their operating point
    costs more CPU time than the rest of the deck together."""
    return [
        ".subckt model_column wl15 pre_n we d sel sel_n dl dlb vdd vss",
        "xcell15 bl blb wl15 vdd vss vicsa_bitcell",
        "xprecharge pre_n bl blb vdd vicsa_precharge",
        "xwdrv we d bl blb vdd vss vicsa_wdrv",
        "xmux sel sel_n bl blb dl dlb vdd vss vicsa_muxleg",
        "cbl bl vss 14f",
        "cblb blb vss 14f",
        "cwl15 wl15 vss 1.6f",
        ".ends model_column",
        ".subckt model_injector line reference",
        "xdiode reference reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0",
        "vmeter line drain 0",
        "xsink drain reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0",
        ".ends model_injector",
        ".subckt model_reader " + " ".join(SHARED) + " ref0 refb0",
    ] + reader_lines() + [".ends model_reader"]


def mismatch_header(header, directory, klu=True, instance=None):
    """A copy of the corner's header with mismatch switched on, keeping its
    seed; without klu where .noise must run. An instance number adds to the
    seed, so that each amplifier's deck draws its own mismatch."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    out = []
    seeded = False
    for line in lines:
        fields = line.split()
        if fields[:1] == [".option"]:
            if not klu:
                fields = [field for field in fields if field.lower() != "klu"]
            if instance is not None:
                fields = [reseed(field, instance) for field in fields]
                seeded = seeded or any(field.lower().startswith("seed=") for field in fields)
            line = " ".join(fields)
        out.append(line)
    if instance is not None and not seeded:
        raise SimulationError(f"{header} sets no seed")
    out.append(".param MC_MM_SWITCH=1")
    name = "model_header.spice" if klu else "model_header_noise.spice"
    if instance is not None:
        name = f"model_header_{instance}.spice"
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return path


def reseed(field, instance):
    """An .option field with instance added to its seed."""
    key, _, value = field.partition("=")
    if key.lower() != "seed":
        return field
    return f"{key}={int(value) + instance}"


class Search:
    """The sense bench's bracket search for one instance, advanced one read
    at a time so that many instances share each transient."""

    def __init__(self, guess, step, resolution, limit=SEARCH_LIMIT):
        self.guess = guess
        self.step = step
        self.resolution = resolution
        self.limit = limit
        self.level = guess
        self.ones, self.zeros = {}, {}
        self.direction = None
        self.bracketed = False
        self.trip = None

    @property
    def done(self):
        return self.trip is not None

    def update(self, decision, current):
        """Take the decision at the present level and set the next one."""
        if self.done:
            return
        if decision is None:
            if not self.bracketed:
                raise WaveError(f"an output sat between logic levels at {self.level * 1e6:+.3f} uA")
            self.trip = current
            return
        (self.ones if decision == 1 else self.zeros)[self.level] = current
        if not self.bracketed:
            if self.direction is None:
                self.direction = 1 if decision == 1 else -1
            if self.ones and self.zeros:
                self.bracketed = True
            else:
                if self.level != self.guess:
                    self.step *= 2
                self.level += self.direction * self.step
                if abs(self.level - self.guess) > self.limit:
                    raise WaveError(f"the decision stayed {decision} out to {self.level * 1e6:+.3f} uA")
                return
        low, high = max(self.ones), min(self.zeros)
        if high - low <= self.resolution:
            self.trip = (self.ones[low] + self.zeros[high]) / 2
            return
        self.level = (low + high) / 2


def search_all(read, searches):
    """Run searches side by side. read(levels) reads every instance once
    and returns their decisions and the currents at the strobe."""
    for _ in range(READ_LIMIT):
        if all(search.done for search in searches):
            return [search.trip for search in searches]
        decisions, currents = read([search.level for search in searches])
        for search, decision, current in zip(searches, decisions, currents):
            search.update(decision, current)
    if all(search.done for search in searches):
        return [search.trip for search in searches]
    raise WaveError(f"a search did not close within {READ_LIMIT} reads")


class Amplifiers:
    """Mismatched amplifiers in one deck, each with its own injection, read
    together with the sense bench's replayed control edges."""

    def __init__(self, directory, header, netlist, supply, count, name="model_amplifiers"):
        self.directory = directory
        self.supply = supply
        self.count = count
        self.code = 0
        self.replayed = None
        lines = ["vicsa model: amplifiers", f".include {header}", f".include {netlist}"] + library_lines()
        lines += [f"vamp vdd_amp 0 {{vdd}}", "vcal cal_source 0 dc 0", "vrow row_source 0 dc 0"]
        for bit in range(5):
            lines.append(f"vt{bit} t{bit}_source 0 pwl(0 0 {SWITCH_TIME:.6e} 0 {SWITCH_TIME + CODE_RAMP:.6e} 0)")
        for control in SHARED[:13]:
            lines.append(f"vc_{control} {control} 0 pulse(0 0 0 100p 100p 10n 20n)")
        for index in range(count):
            lines.append(f"xr{index} " + " ".join(SHARED) + f" ref{index} refb{index} model_reader")
            lines.append(f"iref{index} 0 ref{index} dc 0")
            lines.append(f"irefb{index} 0 refb{index} dc 0")
            lines.append(f".ic v(xr{index}.xcolumn.xcell15.q)={{vdd}} v(xr{index}.xcolumn.xcell15.qb)=0")
        lines.append(".end")
        self.name = name
        deck = os.path.join(directory, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.session = Session(directory, deck, f"{name}.log")
        if self.session.ask("model_defined $?step_scale") == "0":
            raise SimulationError("the configuration sets no step_scale")
        self.step_scale = float(self.session.ask("model_step_scale $step_scale"))

    def replay(self, access, edge):
        pulses = {control: " ".join(f"{number:.6g}" for number in pulse.pulse(edge))
                  for control, pulse in access.items()}
        if pulses == self.replayed:
            return
        for control, numbers in pulses.items():
            self.session.command(f"alter @vc_{control}[pulse] = [ {numbers} ]")
        self.replayed = pulses

    def transient(self, access, code, cal, read, saves, name):
        """One read of every instance; the table of saved vectors."""
        edge = SWITCH_EDGE if code != self.code else HOLD_EDGE
        self.replay(access, edge)
        self.session.command(f"alter vcal dc = {self.supply * cal:.6g}")
        self.session.command(f"alter vrow dc = {self.supply * read:.6g}")
        for bit in range(5):
            old = self.supply * ((self.code >> bit) & 1)
            new = self.supply * ((code >> bit) & 1)
            self.session.command(f"alter @vt{bit}[pwl] = [ 0 {old:.6g} {SWITCH_TIME:.6e} {old:.6g} "
                                 f"{SWITCH_TIME + CODE_RAMP:.6e} {new:.6g} ]")
        stop = sample_time(access, edge)
        ceiling = CEILING * self.step_scale
        self.session.command("delete all")
        self.session.command("save " + " ".join(saves))
        self.session.command(f"tran {ceiling:.6e} {stop:.6e} 0 {ceiling:.6e}")
        path = os.path.join(self.directory, name)
        if os.path.exists(path):
            os.remove(path)
        self.session.command(f"wrdata {name} " + " ".join(saves))
        self.session.command("destroy all")
        self.code = code
        return read_table(path), edge, stop

    def read(self, access, code, cal, levels):
        for index, level in enumerate(levels):
            self.session.command(f"alter iref{index} dc = {max(level, 0.0):.6e}")
            self.session.command(f"alter irefb{index} dc = {max(-level, 0.0):.6e}")
        saves = ["v(sae)"]
        for index in range(self.count):
            saves += [f"v(xr{index}.q0)", f"i(v.xr{index}.xinject0.vmeter)", f"i(v.xr{index}.xinjectb0.vmeter)"]
        table, edge, stop = self.transient(access, code, cal, 0, saves, f"{self.name}.txt")
        time = column(table, "time")
        strobe = first_crossing(time, column(table, "v(sae)"), self.supply / 2, +1, edge, stop)
        decisions, currents = [], []
        for index in range(self.count):
            q = column(table, f"v(xr{index}.q0)")
            decisions.append(logic_level(value_at(time, q, min(stop, time[-1])), self.supply))
            currents.append(value_at(time, column(table, f"i(v.xr{index}.xinject0.vmeter)"), strobe)
                            - value_at(time, column(table, f"i(v.xr{index}.xinjectb0.vmeter)"), strobe))
        print(f"amplifiers: code {code:05b}, cal {cal}, ones {sum(1 for d in decisions if d == 1)} "
              f"of {self.count}", file=sys.stderr)
        return decisions, currents

    def searches(self, edges):
        """Raw offset at code 0, trip at full scale and with the half unit
        alone, for every instance."""
        access = edges["cal"]
        lsb = nominal(NOMINAL_LSB, self.supply)
        raw = search_all(lambda levels: self.read(access, 0, 1, levels),
                         [Search(0.0, *RAW_SEARCH) for _ in range(self.count)])
        full = search_all(lambda levels: self.read(access, trim_code(0, FULL_SCALE), 1, levels),
                          [Search(offset + FULL_SCALE * lsb, *FULL_SEARCH) for offset in raw])
        half = search_all(lambda levels: self.read(access, 0, 0, levels),
                          [Search(offset + (top - offset) / FULL_SCALE / 2, *HALF_SEARCH)
                           for offset, top in zip(raw, full)])
        return np.array(raw), np.array(full), np.array(half)

    def reference(self, edges):
        """A read of row 15 at code 0 with no injection: the data lines, the
        word line and the strobe that the cell deck replays."""
        for index in range(self.count):
            self.session.command(f"alter iref{index} dc = 0")
            self.session.command(f"alter irefb{index} dc = 0")
        saves = ["v(sae)", "v(xr0.dl0)", "v(xr0.dlb0)", "v(xr0.wl15)"]
        table, edge, stop = self.transient(edges["read"], self.code, 0, 1, saves, "model_reference.txt")
        return table, edge

    def close(self):
        self.session.close()


def pwl(time, value):
    return "pwl(" + " ".join(f"{moment:.6e} {level:.6g}" for moment, level in zip(time, value)) + ")"


def cell_currents(directory, header, netlist, supply, edges, reference, edge, count, step_scale):
    """Read current of many mismatched cells at the strobe, each on its own
    bitline pair, with the data lines, word line and controls replayed from
    the reference read."""
    access = edges["read"]
    time = column(reference, "time")
    strobe = first_crossing(time, column(reference, "v(sae)"), supply / 2, +1, edge, time[-1])
    lines = ["vicsa model: cells", f".include {header}", f".include {netlist}"] + library_lines()
    lines += [f"vsupply vdd_amp 0 {{vdd}}", "rdata data_l 0 1k",
              f"vwl wl15 0 {pwl(time, column(reference, 'v(xr0.wl15)'))}"]
    for control, pulse in access.items():
        numbers = " ".join(f"{number:.6g}" for number in pulse.pulse(edge))
        lines.append(f"vc_{control} {control} 0 pulse({numbers})")
    dl = pwl(time, column(reference, "v(xr0.dl0)"))
    dlb = pwl(time, column(reference, "v(xr0.dlb0)"))
    for index in range(count):
        lines.append(f"xc{index} wl15 pre_n we0 data_l sel0 sel0_n dl{index} dlb{index} vdd_amp 0 model_column")
        lines.append(f"vdl{index} dl{index} 0 {dl}")
        lines.append(f"vdlb{index} dlb{index} 0 {dlb}")
        lines.append(f".ic v(xc{index}.xcell15.q)={{vdd}} v(xc{index}.xcell15.qb)=0")
    ceiling = CEILING * step_scale
    saves = [f"i(vdl{index})" for index in range(count)] + [f"i(vdlb{index})" for index in range(count)]
    stop = strobe + ceiling
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
              f"tran {ceiling:.6e} {stop:.6e} 0 {ceiling:.6e}", "wrdata model_cells_wave.txt " + " ".join(saves),
              "rusage totalcputime", ".endc", ".end"]
    deck = os.path.join(directory, "model_cells.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    run(directory, deck, "model_cells.log")
    table = read_table(os.path.join(directory, "model_cells_wave.txt"))
    wave_time = column(table, "time")
    currents = []
    for index in range(count):
        # The cell draws from DLB, so its source delivers the read current
        drawn = value_at(wave_time, column(table, f"i(vdl{index})"), strobe) \
            - value_at(wave_time, column(table, f"i(vdlb{index})"), strobe)
        currents.append(drawn)
    return np.array(currents)


def noise(directory, header, netlist, supply):
    """Input-referred noise of one amplifier while it senses, with the word
    line off (a calibration read) and on (a read of row 15): the output
    noise of V(XL) - V(XR) over the band, referred to DL current by the
    low-frequency transimpedance."""
    lines = ["vicsa model: noise", f".include {header}", f".include {netlist}"] + library_lines()
    lines += reader_lines()
    levels = {"pre_n": 1, "we0": 0, "sen": 1, "sae": 0, "wlen": 1, "sel0": 1, "sel0_n": 0,
              "sel1": 0, "sel1_n": 1, "sel2": 0, "sel2_n": 1, "sel3": 0, "sel3_n": 1,
              "t4_source": 0, "t3_source": 0, "t2_source": 0, "t1_source": 0, "t0_source": 0, "cal_source": 0}
    for net, level in levels.items():
        lines.append(f"v_{net} {net} 0 dc {supply * level:.6g}")
    lines += [f"vamp vdd_amp 0 {{vdd}}", "vrow row_source 0 dc 0", "iref0 0 ref0 dc 0", "irefb0 0 refb0 dc 0",
              "iin 0 dl0 dc 0 ac 1", ".nodeset v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0"]
    lines += [".control"]
    for state, row in (("calibration", 0), ("read", 1)):
        lines += [f"alter vrow dc = {supply * row:.6g}",
                  f"noise v(xamp.xl,xamp.xr) iin dec 20 {NOISE_START:g} {NOISE_STOP:g}",
                  f"echo model_onoise {state} $&onoise_total",
                  f"ac dec 1 {NOISE_START:g} {NOISE_START:g}",
                  "let transimpedance = abs(v(xamp.xl) - v(xamp.xr))",
                  f"echo model_gain {state} $&transimpedance"]
    lines += ["rusage totalcputime", ".endc", ".end"]
    deck = os.path.join(directory, "model_noise.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    text = run(directory, deck, "model_noise.log")
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("model_onoise", "model_gain"):
            figures[fields[0], fields[1]] = float(fields[2])
    referred = []
    for state in ("calibration", "read"):
        if ("model_onoise", state) not in figures or ("model_gain", state) not in figures:
            raise SimulationError("the noise deck gave no output noise or gain; see model_noise.log")
        gain = figures["model_gain", state]
        if not gain > 0:
            raise SimulationError(f"the noise deck gave a transimpedance of {gain} ohm")
        # onoise_total is already the rms of the band, in volts
        referred.append(figures["model_onoise", state] / gain)
    return tuple(referred)


def run(directory, deck, log_name):
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(directory, log_name), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or has_error(text):
        raise SimulationError(f"ngspice failed in {os.path.basename(deck)}; see {log_name}")
    return text


def write_table(path, names, rows):
    """A table in wrdata's layout, names first."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def simulate(root, directory, header, netlist, supply, amplifiers=AMPLIFIERS, cells=CELLS):
    """Every table that the model reads, written to directory."""
    bench = Bench(root, directory, header, netlist, supply)
    mismatched = mismatch_header(header, directory)
    quiet = mismatch_header(header, directory, klu=False)

    # Search each amplifier in a deck of its own. Twelve in one deck took
    # 17 s a read against 0.6 s for one alone, with about as many time
    # points.
    raw, full, half = [], [], []
    edges = reference = edge = step_scale = None
    for index in range(amplifiers):
        deck = Amplifiers(directory, mismatch_header(header, directory, instance=index), netlist, supply, 1,
                          name=f"model_amplifier_{index}")
        try:
            if edges is None:
                step_scale = bench.step_scale = deck.step_scale
                edges = bench.characterise()
            found = deck.searches(edges)
            if reference is None:
                reference, edge = deck.reference(edges)
        finally:
            deck.close()
        for values, value in zip((raw, full, half), found):
            values.append(value[0])
    raw, full, half = np.array(raw), np.array(full), np.array(half)
    # Print every instance, to show that each drew its own mismatch
    for index, (offset, top, rounded) in enumerate(zip(raw, full, half)):
        print(f"amplifier {index}: raw offset {offset * 1e6:+.3f} uA, LSB {(top - offset) / FULL_SCALE * 1e6:.3f} uA, "
              f"half unit {(rounded - offset) * 1e6:.3f} uA", file=sys.stderr)
    write_table(os.path.join(directory, AMPLIFIER_TABLE), ["raw_ua", "full_ua", "half_ua"],
                np.column_stack([raw, full, half]) * 1e6)

    currents = cell_currents(directory, mismatched, netlist, supply, edges, reference, edge, cells, step_scale)
    print(f"cells: {len(currents)} read, {np.min(currents) * 1e6:.3f} to {np.max(currents) * 1e6:.3f} uA, "
          f"{len(np.unique(np.round(currents * 1e9)))} distinct to 1 nA", file=sys.stderr)
    write_table(os.path.join(directory, CELL_TABLE), ["cell_ua"], currents[:, None] * 1e6)

    calibration, read = noise(directory, quiet, netlist, supply)
    print(f"noise estimate from .noise: {calibration * 1e6:.4f} uA rms in calibration, {read * 1e6:.4f} uA rms "
          "in a read", file=sys.stderr)
    write_table(os.path.join(directory, NOISE_TABLE), ["calibration_ua", "read_ua"],
                [[calibration * 1e6, read * 1e6]])
