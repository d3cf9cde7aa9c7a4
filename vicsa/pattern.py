"""Bench sequences of the Vicsa core, and the vector files that drive them."""

import argparse
import os
from dataclasses import dataclass

PERIOD_NS = 20.0
RAMP_NS = 100.0
FIRST_EDGE_NS = 120.0
SETTLE_NS = 2.0
RESET_EDGES = 2
CAL_EDGES = 21
WORD_BITS = 4

# Inputs that the vector file drives, in its column order
SIGNALS = ["CLK", "RST_N", "CEN", "WEN", "A5", "A4", "A3", "A2", "A1", "A0", "D3", "D2", "D1", "D0"]


@dataclass(frozen=True)
class Access:
    """One clock cycle of the pattern: a read, a write or an idle cycle."""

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


def word(row):
    """The word of the macro pattern that lives in a row."""
    return row, row % WORD_BITS


def macro_data(row):
    """Data written into a row first: words alternate within each column."""
    return 0xA if (row // 4) % 2 == 0 else 0x5


def macro_accesses():
    """Every row and column position with both values, each write followed by
    a read of the opposite value in the same column where the column holds one.

    The first write into each column position is followed by the next write,
    because the column holds no opposite value yet.
    """
    accesses = []
    rows = range(16)
    for row in rows:
        _, column = word(row)
        accesses.append(Access("write", row, column, macro_data(row)))
        if row >= 4:
            accesses.append(Access("read", row - 4, column, macro_data(row - 4)))
    for row in range(12, 16):
        accesses.append(Access("read", row, word(row)[1], macro_data(row)))

    complement = {row: macro_data(row) ^ 0xF for row in rows}
    for row in reversed(rows):
        _, column = word(row)
        accesses.append(Access("write", row, column, complement[row]))
        if row >= 12:
            accesses.append(Access("read", row - 8, column, macro_data(row - 8)))
        else:
            accesses.append(Access("read", row + 4, column, complement[row + 4]))
    for row in range(4):
        accesses.append(Access("read", row, word(row)[1], complement[row]))
    return accesses


def access_accesses():
    """Both values written into and read from the slowest cell (row 15,
    column position 0), each read moving every output."""
    slow, near = 15, 14
    return [
        Access("write", slow, 0, 0xF),
        Access("write", near, 0, 0x0),
        Access("read", near, 0, 0x0),
        Access("read", slow, 0, 0xF),
        Access("write", slow, 0, 0x0),
        Access("write", near, 0, 0xF),
        Access("read", near, 0, 0xF),
        Access("read", slow, 0, 0x0),
    ]


def standby_accesses():
    """No access: the clock stops once calibration is done."""
    return []


SEQUENCES = {
    "macro": macro_accesses,
    "access": access_accesses,
    "standby": standby_accesses,
}


def schedule(accesses):
    """Edge index of each access; accesses start once calibration is done."""
    first = RESET_EDGES + CAL_EDGES
    return [(first + index, access) for index, access in enumerate(accesses)]


def reset_release_ns():
    """RST_N rises a little after edge RESET_EDGES - 1, so its first sampling
    edge is RESET_EDGES."""
    return edge_ns(RESET_EDGES - 1) + SETTLE_NS + 3.0


def last_edge(accesses):
    """Index of the edge that closes the last access."""
    return RESET_EDGES + CAL_EDGES + len(accesses)


def stop_ns(accesses):
    """Simulated time that covers every access and its closing edge."""
    return edge_ns(last_edge(accesses)) + PERIOD_NS / 2


def levels(access):
    """Input levels of one access cycle, as a dict of 0 and 1."""
    value = {"CEN": 1, "WEN": 1}
    if access.op != "idle":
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
    for index, access in schedule(accesses):
        put(edge_ns(index - 1) + SETTLE_NS, **levels(access))
    put(edge_ns(closing - 1) + SETTLE_NS, **levels(Access("idle")))

    lines = ["* " + " ".join(SIGNALS)]
    state = {}
    for time_ns in sorted(events):
        state.update(events[time_ns])
        states = " ".join(f"{state[name]}s" for name in SIGNALS)
        lines.append(f"{time_ns * 1e-9:.6e} {states}")
    return lines


def expected_reads(accesses):
    """(edge index of the read, word read) for every read, in order."""
    return [(index, access.data) for index, access in schedule(accesses) if access.op == "read"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(SEQUENCES))
    parser.add_argument("output")
    arguments = parser.parse_args()
    accesses = SEQUENCES[arguments.sequence]()
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(vector_lines(accesses)) + "\n")
    print(f"{arguments.output}: {len(accesses)} accesses, stop at {stop_ns(accesses):.0f} ns")


if __name__ == "__main__":
    main()
