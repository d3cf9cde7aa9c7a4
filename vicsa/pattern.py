"""Bench sequences of the Vicsa core, and the vector files that drive them."""

import argparse
import math
import os
from dataclasses import dataclass

PERIOD_NS = 20.0
RAMP_NS = 20.0
FIRST_EDGE_NS = 30.0
SETTLE_NS = 2.0
RESET_EDGES = 1
WORD_BITS = 4

# The logic runs on falling edges and raises READY at the 19th after reset
# release (2 to synchronise the release, 8 of bias wait, the sign and two for
# each of four bits), half a cycle before the 19th rising edge, which takes
# the first access. A logic that takes longer makes the benches fail, never
# pass late.
CAL_EDGES = 18
STOP_AFTER_EDGE_NS = 1.0

# REQ is high for one cycle and is registered by the falling edge before the
# request's own rising edge. The search restarts at the next falling edge and
# READY rises half a cycle before edge RECAL_EDGES counted from the request's,
# which may take the next access. The register and the restart take as many
# edges as the reset synchroniser.
RECAL_EDGES = 18

# The recalibration bench ramps every supply over RECAL_RAMP_NS from the
# falling edge of its first idle cycle, and requests RECAL_SETTLE_CYCLES
# after the ramp ends.
RECAL_RAMP_NS = 200.0
RECAL_SETTLE_CYCLES = 2

# The reset benches pull RST_N low RESET_ASSERT_NS after the rising edge of
# the access that it interrupts, keep it low for RESET_HOLD_CYCLES idle
# cycles, and release it as at power-up.
RESET_ASSERT_NS = 3.0
RESET_HOLD_CYCLES = 3

# The access bench holds every trim code at 0 with CAL low from its own
# sources, so its first access waits only for the bias, which settles within
# 200 ns of the supply, not for calibration
BIAS_EDGES = 9

# Standby current is averaged over this window after the clock stops
STANDBY_WINDOW_NS = (50.0, 150.0)

# The offset bench searches each amplifier's trip point in reads of column 0
# after READY, one read a cycle. The search takes SEARCH_READS decisions, and
# one more read at the level that they leave.
SEARCH_READS = 9

# The restart bench starts with the core on, takes every core supply to 0 V
# and back in RESTART_EDGE_NS, holds it off for RESTART_OFF_NS, and releases
# RST_N RESTART_RELEASE_NS after the supply is back. The clock runs on
# throughout. The supply returns a whole number of periods later than the
# offset bench's ramp ends, so calibration and the search follow as there.
RESTART_FALL_NS = 20.0
RESTART_EDGE_NS = 10.0
RESTART_OFF_NS = 2000.0
RESTART_RELEASE_NS = 2.0

# The logic's first decision, the sign, is taken at the falling edge of the
# cycle that follows the reset synchroniser's two edges and the bias wait
SYNC_EDGES = 2
BIAS_WAIT_EDGES = 8

# Inputs that the vector file drives, in its column order
SIGNALS = ["CLK", "RST_N", "REQ", "CEN", "WEN", "A5", "A4", "A3", "A2", "A1", "A0", "D3", "D2", "D1", "D0"]
OFFSET_SIGNALS = SIGNALS + ["SEARCH"]


class Sequence(list):
    """Accesses in order, and the rising edge that takes the first."""

    def __init__(self, accesses, first=RESET_EDGES + CAL_EDGES):
        super().__init__(accesses)
        self.first = first


def first_edge(accesses):
    """Edge of the first access: after calibration unless the sequence says."""
    return getattr(accesses, "first", RESET_EDGES + CAL_EDGES)


@dataclass(frozen=True)
class Access:
    """One clock cycle of the pattern: a read, a write, an idle cycle or a
    calibration request, which is idle with REQ high."""

    op: str
    row: int = 0
    column: int = 0
    data: int = 0

    @property
    def address(self):
        return (self.row << 2) | self.column


def edge_ns(index):
    """Time of rising clock edge number index."""
    return FIRST_EDGE_NS + PERIOD_NS * index


def macro_data(row):
    """Data written into a row first: words alternate within each column."""
    return 0xA if (row // 4) % 2 == 0 else 0x5


def macro_accesses():
    """Every row, in its column position row % 4, read once with each value.
    Each write is followed by a read of the opposite value in the same
    column, except the first write into each column, whose column holds no
    opposite value yet.

    Column position c holds rows c, c + 4, c + 8 and c + 12. The last
    complements written, those of rows 8 to 11, are read at the end, one
    read after another.
    """
    accesses = []
    for row in range(16):
        column = row % 4
        accesses.append(Access("write", row, column, macro_data(row)))
        if row >= 4:
            accesses.append(Access("read", row - 4, column, macro_data(row - 4)))

    # row written as its complement, row read, and whether that holds its complement
    steps = [(4, 12, False), (0, 4, True), (12, 0, True), (8, 12, True)]
    for written, read, complemented in steps:
        for column in range(4):
            accesses.append(Access("write", written + column, column, macro_data(written + column) ^ 0xF))
            data = macro_data(read + column) ^ (0xF if complemented else 0)
            accesses.append(Access("read", read + column, column, data))
    for column in range(4):
        accesses.append(Access("read", 8 + column, column, macro_data(8 + column) ^ 0xF))
    return accesses


def access_accesses():
    """Both values written into and read from the slowest cell (row 15,
    column position 0), each read of it moving every output. The read of
    the near row only sets the outputs before the first measured read."""
    slow, near = 15, 14
    return Sequence([
        Access("write", slow, 0, 0xF),
        Access("write", near, 0, 0x0),
        Access("read", near, 0, 0x0),
        Access("read", slow, 0, 0xF),
        Access("write", slow, 0, 0x0),
        Access("read", slow, 0, 0x0),
    ], first=BIAS_EDGES)


def standby_accesses():
    """No access: the clock stops once calibration is done."""
    return []


def recal_ramp_cycles():
    """Idle cycles between the last write and the request."""
    return int(math.ceil(RECAL_RAMP_NS / PERIOD_NS)) + RECAL_SETTLE_CYCLES


def recal_accesses():
    """The 16 words of the macro pattern written, idle cycles for the supply
    ramp, a request, and each word read back once READY returns. The reads
    take the column positions in turn, so each read moves every output."""
    writes = [Access("write", row, row % 4, macro_data(row)) for row in range(16)]
    ramp = [Access("idle")] * recal_ramp_cycles()
    request = [Access("request")] + [Access("idle")] * (RECAL_EDGES - 1)
    reads = [Access("read", row, column, macro_data(row)) for column in range(4) for row in range(column, 16, 4)]
    return writes + ramp + request + reads


def reset_words():
    """The 16 words of the macro pattern, then row 4 in column position 1
    with every bit opposite to the word in column 0 of the same row, which a
    write enable of column 0 that glitches during this write would take."""
    words = [Access("write", row, row % 4, macro_data(row)) for row in range(16)]
    return words + [Access("write", 4, 1, macro_data(4) ^ 0xF)]


def reset_accesses(interrupted):
    """Every word written, RST_N asserted in the last write or in a read that
    follows it, the search that follows reset release, and every word read
    back. The reads take the column positions in turn."""
    words = reset_words()
    if interrupted == "write":
        before = words
    elif interrupted == "read":
        before = words + [Access("read", 4, 1, words[-1].data)]
    else:
        raise ValueError(f"RST_N interrupts a write or a read, not {interrupted!r}")
    hold = [Access("reset")] * RESET_HOLD_CYCLES
    search = [Access("idle")] * CAL_EDGES
    reads = [Access("read", word.row, word.column, word.data)
             for column in range(4) for word in words if word.column == column]
    return before + hold + search + reads


SEQUENCES = {
    "macro": macro_accesses,
    "access": access_accesses,
    "standby": standby_accesses,
    "recal": recal_accesses,
    "reset_write": lambda: reset_accesses("write"),
    "reset_read": lambda: reset_accesses("read"),
}


def schedule(accesses):
    """Edge index of each access, from the sequence's first edge."""
    first = first_edge(accesses)
    return [(first + index, access) for index, access in enumerate(accesses)]


def request_ns(accesses):
    """Moments at which REQ rises."""
    return [edge_ns(index - 1) + SETTLE_NS for index, access in schedule(accesses) if access.op == "request"]


def recal_ramp_ns(accesses):
    """Start and end of the supply ramp: from the falling clock edge of the
    first idle cycle after the last write, over RECAL_RAMP_NS."""
    timed = schedule(accesses)
    last_write = max(number for number, (_, access) in enumerate(timed) if access.op == "write")
    index, access = timed[last_write + 1]
    if access.op != "idle":
        raise ValueError("no idle cycle follows the last write")
    start = edge_ns(index) + PERIOD_NS / 2
    return start, start + RECAL_RAMP_NS


def reset_release_ns():
    """RST_N rises a little after edge RESET_EDGES - 1, so its first sampling
    edge is RESET_EDGES."""
    return edge_ns(RESET_EDGES - 1) + SETTLE_NS + 3.0


def reset_window_ns(accesses):
    """Moments at which RST_N falls inside the access before the reset
    cycles and rises again after them, or None without reset cycles."""
    indices = [index for index, access in schedule(accesses) if access.op == "reset"]
    if not indices:
        return None
    if indices != list(range(indices[0], indices[-1] + 1)):
        raise ValueError("the reset cycles are not consecutive")
    position = indices[0] - schedule(accesses)[0][0] - 1
    interrupted = accesses[position] if position >= 0 else Access("idle")
    if interrupted.op not in ("read", "write"):
        raise ValueError(f"RST_N must fall inside a read or a write, not an {interrupted.op} cycle")
    return edge_ns(indices[0] - 1) + RESET_ASSERT_NS, edge_ns(indices[-1]) + SETTLE_NS + 3.0


def last_edge(accesses):
    """Index of the edge that closes the last access."""
    return first_edge(accesses) + len(accesses)


def stop_ns(accesses):
    """Simulated time that covers every access up to its closing edge."""
    return edge_ns(last_edge(accesses)) + STOP_AFTER_EDGE_NS


def bench_stop_ns(bench):
    """Simulated time of one bench, the standby window included."""
    stop = stop_ns(SEQUENCES[bench]())
    if bench == "standby":
        stop += STANDBY_WINDOW_NS[1]
    return stop


def levels(access):
    """Input levels of one access cycle, as a dict of 0 and 1."""
    value = {"CEN": 1, "WEN": 1, "REQ": int(access.op == "request")}
    if access.op in ("read", "write"):
        value["CEN"] = 0
        value["WEN"] = 0 if access.op == "write" else 1
    for bit in range(6):
        value[f"A{bit}"] = (access.address >> bit) & 1
    for bit in range(WORD_BITS):
        value[f"D{bit}"] = (access.data >> bit) & 1 if access.op == "write" else 0
    return value


def vector_lines(accesses):
    """Rows of an XSPICE d_source file. The clock runs from edge 0 to the
    closing edge and then stops low. Each cycle's inputs change SETTLE_NS after
    the previous edge, while the input latches are closed."""
    closing = last_edge(accesses)
    events = {}

    def put(time_ns, **change):
        events.setdefault(round(time_ns, 6), {}).update(change)

    put(0.0, CLK=0, RST_N=0, **levels(Access("idle")))
    for index in range(closing + 1):
        put(edge_ns(index), CLK=1)
        put(edge_ns(index) + PERIOD_NS / 2, CLK=0)
    put(reset_release_ns(), RST_N=1)
    window = reset_window_ns(accesses)
    if window:
        put(window[0], RST_N=0)
        put(window[1], RST_N=1)
    for index, access in schedule(accesses):
        put(edge_ns(index - 1) + SETTLE_NS, **levels(access))
    put(edge_ns(closing - 1) + SETTLE_NS, **levels(Access("idle")))

    return event_lines(events, SIGNALS)


def event_lines(events, signals):
    """Rows of a d_source file from changes keyed by time in ns."""
    lines = ["* " + " ".join(signals)]
    state = {}
    for time_ns in sorted(events):
        state.update(events[time_ns])
        states = " ".join(f"{state[name]}s" for name in signals)
        lines.append(f"{time_ns * 1e-9:.6e} {states}")
    return lines


def restart_supply_ns():
    """Moments at which the restart bench's supply starts to fall, reaches
    0 V, starts to rise and is back."""
    off = RESTART_FALL_NS + RESTART_EDGE_NS
    rise = off + RESTART_OFF_NS
    return RESTART_FALL_NS, off, rise, rise + RESTART_EDGE_NS


def restart_shift():
    """Clock periods by which the restart bench's calibration and search
    follow the offset bench's."""
    periods = (restart_supply_ns()[3] - RAMP_NS) / PERIOD_NS
    if abs(periods - round(periods)) > 1e-9:
        raise ValueError("the restart supply does not return a whole number of periods after the ramp")
    return round(periods)


def restart_release_ns():
    """RST_N rises a little after the supply is back, before the falling edge
    at which the offset bench's release is first sampled."""
    release = restart_supply_ns()[3] + RESTART_RELEASE_NS
    if not release < reset_release_ns() + PERIOD_NS * restart_shift() < edge_ns(restart_shift()) + PERIOD_NS / 2:
        raise ValueError("the restart release is not sampled at the offset bench's shifted edge")
    return release


def sign_cycle(shift=0):
    """Cycle whose falling edge takes the first calibration decision."""
    return RESET_EDGES - 1 + SYNC_EDGES + BIAS_WAIT_EDGES + shift


def offset_window(shift=0):
    """First and last rising edge of the offset bench's search reads, which
    start with the first access after calibration, or as many periods later
    as shift."""
    first = RESET_EDGES + CAL_EDGES + shift
    return first, first + SEARCH_READS


def offset_stop_ns(shift=0):
    """Simulated time of the offset bench: the last read's falling edge and
    a little more, for Q to be read there."""
    return edge_ns(offset_window(shift)[1]) + PERIOD_NS / 2 + STOP_AFTER_EDGE_NS


def offset_vector_lines(shift=0, release_ns=None):
    """Rows of the offset bench's d_source file. The reads address row 0 and
    column 0. SEARCH is high at the falling edges at which the search
    instrument takes a decision, and falls after the last read, which
    returns the instrument to zero current. The restart bench runs the same
    rows shift periods later, with its own release of RST_N."""
    first, last = offset_window(shift)
    events = {}

    def put(time_ns, **change):
        events.setdefault(round(time_ns, 6), {}).update(change)

    put(0.0, CLK=0, RST_N=0, SEARCH=0, **levels(Access("idle")))
    for index in range(last + 1):
        put(edge_ns(index), CLK=1)
        put(edge_ns(index) + PERIOD_NS / 2, CLK=0)
    put(reset_release_ns() if release_ns is None else release_ns, RST_N=1)
    put(edge_ns(first - 1) + SETTLE_NS, **levels(Access("read", 0, 0)))
    put(edge_ns(first) + SETTLE_NS, SEARCH=1)
    put(edge_ns(last) + SETTLE_NS, SEARCH=0, **levels(Access("idle")))
    return event_lines(events, OFFSET_SIGNALS)


def expected_reads(accesses):
    """(edge index of the read, word read) for every read, in order."""
    return [(index, access.data) for index, access in schedule(accesses) if access.op == "read"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(SEQUENCES) + ["offset", "restart"])
    parser.add_argument("output")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    if arguments.sequence == "offset":
        with open(arguments.output, "w") as handle:
            handle.write("\n".join(offset_vector_lines()) + "\n")
        print(f"{arguments.output}: one trip search, stop at {offset_stop_ns():.0f} ns")
        return
    if arguments.sequence == "restart":
        with open(arguments.output, "w") as handle:
            handle.write("\n".join(offset_vector_lines(restart_shift(), restart_release_ns())) + "\n")
        print(f"{arguments.output}: one trip search after a restart, stop at {offset_stop_ns(restart_shift()):.0f} ns")
        return
    accesses = SEQUENCES[arguments.sequence]()
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(vector_lines(accesses)) + "\n")
    print(f"{arguments.output}: {len(accesses)} accesses, stop at {bench_stop_ns(arguments.sequence):.0f} ns")


if __name__ == "__main__":
    main()
