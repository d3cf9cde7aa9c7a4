"""Figures of the core benches, from the tables that their decks write."""

import argparse
import os
import sys

import numpy as np

from vicsa import pattern
from vicsa.measure import crossings, first_crossing, integral, logic_level, sample_mean, value_at
from vicsa.waves import WaveError, column, read_table

SAMPLE_BEFORE_EDGE_NS = 0.5
OUTPUTS = ["v(q3)", "v(q2)", "v(q1)", "v(q0)"]

# Supply domains of the core, each fed by its own source vNAME on node vdd_NAME
DOMAINS = ["bias", "amp", "array", "decode", "clock"]
LEVEL_SUPPLY = "v(vdd_array)"

# Both reset benches write one table
TABLES = {"reset_write": "reset.txt", "reset_read": "reset.txt"}

# Trim code bits of amplifier k, T4 (the sign) first
TRIM_BITS = [[f"v(t{k}_{bit})" for bit in range(4, -1, -1)] for k in range(4)]

# Calibration decides the sign and four bits in its last five reads
CAL_DECISIONS = 5
STROBE = "v(xcore.sae)"
BIAS = "v(xcore.vbp)"


def supply_level(table):
    """The core's supply at every time point."""
    return column(table, LEVEL_SUPPLY)


def domain_power(table, domain):
    """Power delivered by one domain's source, in watts."""
    volts = column(table, f"v(vdd_{domain})")
    amperes = column(table, f"i(v{domain})")
    return -volts * amperes


def domain_current(table, domain):
    """Current delivered by one domain's source, in amperes."""
    return -column(table, f"i(v{domain})")


def read_word(table, moment):
    """The word on Q3..Q0 at one moment; None for a bit at no logic level."""
    time = column(table, "time")
    supply = value_at(time, supply_level(table), moment)
    bits = [logic_level(value_at(time, column(table, name), moment), supply) for name in OUTPUTS]
    return bits


def count_bits(table, accesses, reads=None):
    """Bits read and bits read wrong, each read sampled just before the edge
    that follows it. reads, if given, picks some (edge index, word) pairs of
    the pattern's reads."""
    read, wrong = 0, 0
    for index, expected in pattern.expected_reads(accesses) if reads is None else reads:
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


def ready_time(table):
    """Moment at which READY rises after reset release, in seconds."""
    time = column(table, "time")
    supply = float(np.max(supply_level(table)))
    release = pattern.reset_release_ns() * 1e-9
    return first_crossing(time, column(table, "v(ready)"), supply / 2, +1, release, time[-1])


def calibration_cycles(table):
    """Rising clock edges from reset release until READY rises."""
    time = column(table, "time")
    supply = float(np.max(supply_level(table)))
    release = pattern.reset_release_ns() * 1e-9
    ready = ready_time(table)
    edges = crossings(time, column(table, "v(clk)"), supply / 2, +1)
    return int(np.sum((edges > release) & (edges <= ready)))


def check_ready_in_time(table):
    """Fail where READY rises after the edge of the first access."""
    first = pattern.edge_ns(pattern.RESET_EDGES + pattern.CAL_EDGES) * 1e-9
    ready = ready_time(table)
    if ready >= first:
        raise WaveError(f"READY rises at {ready * 1e9:.2f} ns, after the first access edge at "
                        f"{first * 1e9:.2f} ns; the bench allows too few calibration edges")


def trim_codes(table, accesses):
    """The four trim codes just before the edge of the first access."""
    moment = (pattern.edge_ns(pattern.first_edge(accesses)) - SAMPLE_BEFORE_EDGE_NS) * 1e-9
    return codes_at(table, moment)


def codes_at(table, moment):
    """The four trim codes at one moment, each T4..T0 read as a binary number."""
    time = column(table, "time")
    supply = value_at(time, supply_level(table), moment)
    codes = []
    for k, names in enumerate(TRIM_BITS):
        code = 0
        for name in names:
            bit = logic_level(value_at(time, column(table, name), moment), supply)
            if bit is None:
                raise WaveError(f"{name} sits between logic levels at {moment * 1e9:.2f} ns")
            code = 2 * code + bit
        codes.append(code)
    return codes


def recalibration(table, accesses):
    """READY's fall and rise after the request, in seconds, and the rising
    clock edges from REQ up to READY. READY must return before the edge of
    the first access after the request."""
    requests = pattern.request_ns(accesses)
    if len(requests) != 1:
        raise ValueError(f"the pattern holds {len(requests)} requests, 1 expected")
    request = requests[0] * 1e-9
    index = next(index for index, access in pattern.schedule(accesses) if access.op == "request")
    first = pattern.edge_ns(index + pattern.RECAL_EDGES) * 1e-9

    return ready_cycle(table, request, first, request, first, "the request")


def ready_cycle(table, start, fall_by, counted_from, first, what):
    """READY's fall after start and before fall_by, its return after both
    the fall and counted_from and before first, and the rising clock edges
    from counted_from up to the return. READY crosses half the supply that
    it sees at start."""
    time = column(table, "time")
    half = value_at(time, supply_level(table), start) / 2
    ready = column(table, "v(ready)")
    fall = first_crossing(time, ready, half, -1, start, fall_by)
    try:
        rise = first_crossing(time, ready, half, +1, max(fall, counted_from), first)
    except WaveError:
        raise WaveError(f"READY does not return after {what} before the access edge at "
                        f"{first * 1e9:.2f} ns") from None
    edges = crossings(time, column(table, "v(clk)"), half, +1)
    return fall, rise, int(np.sum((edges > counted_from) & (edges <= rise)))


def recal_codes(table, accesses):
    """The trim codes just before REQ rises and just before the edge of the
    first access after the request."""
    request = pattern.request_ns(accesses)[0]
    index = next(index for index, access in pattern.schedule(accesses) if access.op == "request")
    after = pattern.edge_ns(index + pattern.RECAL_EDGES)
    return (codes_at(table, (request - SAMPLE_BEFORE_EDGE_NS) * 1e-9),
            codes_at(table, (after - SAMPLE_BEFORE_EDGE_NS) * 1e-9))


def reset_cycles(accesses):
    """Edge indices of the access that RST_N interrupts and of the first
    access after the search that follows reset release."""
    if pattern.reset_window_ns(accesses) is None:
        raise ValueError("the pattern holds no reset cycle")
    timed = pattern.schedule(accesses)
    resets = [index for index, access in timed if access.op == "reset"]
    after = [index for index, access in timed if index > resets[-1] and access.op in ("read", "write")]
    if not after:
        raise ValueError("no access follows the reset cycles")
    return resets[0] - 1, after[0]


def reset_recovery(table, accesses):
    """READY's fall after RST_N is asserted and its return after release, in
    seconds, and the rising clock edges from release up to READY. READY must
    fall before release and return before the first access after it."""
    asserted, released = (moment * 1e-9 for moment in pattern.reset_window_ns(accesses))
    _, first_after = reset_cycles(accesses)
    first = pattern.edge_ns(first_after) * 1e-9
    return ready_cycle(table, asserted, released, released, first, "reset release")


def reset_reads(accesses):
    """The pattern's reads split into the one that RST_N interrupts, if any,
    and those after the search, as (edge index, word) pairs."""
    interrupted, first_after = reset_cycles(accesses)
    reads = pattern.expected_reads(accesses)
    return ([read for read in reads if read[0] == interrupted],
            [read for read in reads if read[0] >= first_after])


def cal_rises(table, accesses):
    """Moments at which CAL leaves the logic and CAL_L the core's latch after
    RST_N is asserted, in seconds."""
    asserted, released = (moment * 1e-9 for moment in pattern.reset_window_ns(accesses))
    time = column(table, "time")
    half = value_at(time, supply_level(table), asserted) / 2
    return tuple(first_crossing(time, column(table, name), half, +1, asserted, released)
                 for name in ("v(cal)", "v(xcore.cal_l)"))


def print_codes(before, after):
    """Each amplifier's trim code before and after a new search."""
    for k in range(4):
        print(f"trim_code_{k}_before = {before[k]}")
    for k in range(4):
        print(f"trim_code_{k}_after = {after[k]}")


def write_enable_peak(table, accesses, name="v(xcore.we0)"):
    """Highest level of a write enable from RST_N's fall to the rising edge
    after the interrupted access, in volts."""
    asserted = pattern.reset_window_ns(accesses)[0] * 1e-9
    interrupted, _ = reset_cycles(accesses)
    end = pattern.edge_ns(interrupted + 1) * 1e-9
    time = column(table, "time")
    if end > time[-1]:
        raise WaveError(f"the table ends at {time[-1] * 1e9:.2f} ns, before the edge at {end * 1e9:.2f} ns")
    inside = (time >= asserted) & (time <= end)
    points = np.concatenate(([asserted], time[inside], [end]))
    return float(np.max(np.interp(points, time, column(table, name))))


def read_energy(table, accesses):
    """Mean energy of a read cycle, edge to edge, by supply domain, in joules."""
    time = column(table, "time")
    reads = pattern.expected_reads(accesses)
    if not reads:
        raise WaveError("the pattern holds no read")
    energy = {}
    for domain in DOMAINS:
        power = domain_power(table, domain)
        cycles = [integral(time, power, pattern.edge_ns(index) * 1e-9, pattern.edge_ns(index + 1) * 1e-9)
                  for index, _ in reads]
        energy[domain] = float(np.mean(cycles))
    return energy


def access_time(table, accesses, row):
    """Worst clock-to-output delay over the reads of one row whose word
    differs from the word read before it, in seconds."""
    time = column(table, "time")
    supply = float(np.max(supply_level(table)))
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
    """Mean current over the standby window after the clock stops, by supply
    domain, in amperes."""
    time = column(table, "time")
    stop = pattern.edge_ns(pattern.last_edge(accesses)) * 1e-9
    start, end = (stop + moment * 1e-9 for moment in pattern.STANDBY_WINDOW_NS)
    return {domain: sample_mean(time, domain_current(table, domain), start, end) for domain in DOMAINS}


def strobe_bias(table, accesses):
    """V(VBP) at each strobe that matters.

    Returns the calibration's deciding strobes and the strobes of reads that
    follow a write, each as a list of (time, volts).
    """
    time = column(table, "time")
    supply = float(np.max(supply_level(table)))
    strobes = crossings(time, column(table, STROBE), supply / 2, +1)
    bias = column(table, BIAS)

    # the last reads before READY
    release = pattern.reset_release_ns() * 1e-9
    ready = ready_time(table)
    during = strobes[(strobes > release) & (strobes < ready)]
    if len(during) < CAL_DECISIONS:
        raise WaveError(f"{len(during)} strobes between reset release and READY, "
                        f"{CAL_DECISIONS} expected")
    calibration = [(moment, value_at(time, bias, moment)) for moment in during[-CAL_DECISIONS:]]

    # reads right after a write
    after_writes = []
    previous = None
    for index, access in pattern.schedule(accesses):
        if access.op == "read" and previous == "write":
            start, end = pattern.edge_ns(index) * 1e-9, pattern.edge_ns(index + 1) * 1e-9
            inside = strobes[(strobes > start) & (strobes < end)]
            if len(inside) != 1:
                raise WaveError(f"{len(inside)} strobes in the read at edge {index}, 1 expected")
            after_writes.append((inside[0], value_at(time, bias, inside[0])))
        previous = access.op
    if not after_writes:
        raise WaveError("the pattern holds no read right after a write")
    return calibration, after_writes


def bias_figures(calibration, after_writes):
    """Spread of V(VBP) over the calibration's decisions, and the largest
    shift of a read after writes from their mean, both signed in volts."""
    decided = np.array([volts for _, volts in calibration])
    reference = float(np.mean(decided))
    shifts = [volts - reference for _, volts in after_writes]
    worst = max(shifts, key=abs)
    return float(np.max(decided) - np.min(decided)), float(worst)


def report(bench, directory):
    """Print the figures of one bench run."""
    table = read_table(os.path.join(directory, TABLES.get(bench, f"{bench}.txt")))
    accesses = pattern.SEQUENCES[bench]()

    # The access bench holds the codes from its own sources and has no READY
    if bench != "access":
        check_ready_in_time(table)
    if bench == "macro":
        read, wrong = count_bits(table, accesses)
        energy = read_energy(table, accesses)
        calibration, after_writes = strobe_bias(table, accesses)
        spread, shift = bias_figures(calibration, after_writes)
        codes = trim_codes(table, accesses)

        # list every strobe behind the bias figures
        for label, strobes in [("calibration", calibration), ("read after write", after_writes)]:
            for moment, volts in strobes:
                print(f"macro: {label} strobe at {moment * 1e9:.2f} ns, V(VBP) {volts:.5f} V")

        print(f"cal_cycles = {calibration_cycles(table)}")
        print(f"bits_read = {read}")
        print(f"bits_wrong = {wrong}")
        print(f"read_energy_pj = {sum(energy.values()) * 1e12:.4f}")
        for domain in DOMAINS:
            print(f"read_energy_{domain}_pj = {energy[domain] * 1e12:.4f}")
        print(f"vbp_cal_spread_mv = {spread * 1e3:.3f}")
        print(f"vbp_write_shift_mv = {shift * 1e3:.3f}")
        for k, code in enumerate(codes):
            print(f"trim_code_{k} = {code}")
    elif bench == "access":
        codes = trim_codes(table, accesses)
        print(f"t_access_ns = {access_time(table, accesses, 15) * 1e9:.4f}")
        for k, code in enumerate(codes):
            print(f"trim_code_{k} = {code}")
    elif bench == "recal":
        fall, rise, cycles = recalibration(table, accesses)
        before, after = recal_codes(table, accesses)
        read, wrong = count_bits(table, accesses)
        time = column(table, "time")
        print(f"recal: REQ at {pattern.request_ns(accesses)[0]:.2f} ns, READY falls at {fall * 1e9:.2f} ns "
              f"and returns at {rise * 1e9:.2f} ns, supply {value_at(time, supply_level(table), rise):.3f} V")
        print(f"cal_cycles = {calibration_cycles(table)}")
        print(f"recal_cycles = {cycles}")
        print(f"bits_read = {read}")
        print(f"bits_wrong = {wrong}")
        print_codes(before, after)
    elif bench in ("reset_write", "reset_read"):
        fall, rise, cycles = reset_recovery(table, accesses)
        interrupted, after = reset_reads(accesses)
        read, wrong = count_bits(table, accesses, after)
        cal, latched = cal_rises(table, accesses)
        index, first_after = reset_cycles(accesses)
        asserted, released = pattern.reset_window_ns(accesses)
        before = codes_at(table, (asserted - SAMPLE_BEFORE_EDGE_NS) * 1e-9)
        found = codes_at(table, (pattern.edge_ns(first_after) - SAMPLE_BEFORE_EDGE_NS) * 1e-9)
        print(f"{bench}: RST_N falls at {asserted:.2f} ns in the {accesses[index - pattern.schedule(accesses)[0][0]].op} "
              f"at edge {index}, CAL rises at {cal * 1e9:.2f} ns and CAL_L at {latched * 1e9:.2f} ns, "
              f"READY falls at {fall * 1e9:.2f} ns; RST_N rises at {released:.2f} ns and READY returns "
              f"at {rise * 1e9:.2f} ns")
        print(f"cal_cycles = {calibration_cycles(table)}")
        print(f"recal_cycles = {cycles}")
        print(f"we0_peak_v = {write_enable_peak(table, accesses):.4f}")
        if interrupted:
            print(f"interrupted_bits_wrong = {count_bits(table, accesses, interrupted)[1]}")
        print(f"bits_read = {read}")
        print(f"bits_wrong = {wrong}")
        print_codes(before, found)
    elif bench == "standby":
        current = standby_current(table, accesses)
        print(f"idd_na = {sum(current.values()) * 1e9:.3f}")
        for domain in DOMAINS:
            print(f"idd_{domain}_na = {current[domain] * 1e9:.3f}")
    else:
        raise ValueError(f"no figures are defined for bench {bench}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["macro", "access", "standby", "recal", "reset_write", "reset_read"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    try:
        report(arguments.bench, arguments.dir)
    except (WaveError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
