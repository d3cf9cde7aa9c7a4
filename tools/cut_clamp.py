#!/usr/bin/env python3
"""Clamp loop cut for the loop-gain bench."""

import argparse
import sys

CELL = "vicsa_sa"
CUT_CELL = "vicsa_sa_cut"
CLAMP = "XMCL"
GATE = "GATE"
DRIVE = "DRIVE"


class CutError(ValueError):
    """A netlist that does not hold the expected amplifier."""


def logical_lines(text):
    """Join SPICE continuation lines, keeping comments apart."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines and not lines[-1].startswith("*"):
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def cut(text):
    """Move the gate of the left clamp to a new port GATE, and bring the net
    that drove it out on a new port DRIVE through a zero-volt source, so the
    cut cell has the same ports whichever net drives the clamp.

    The bench joins GATE to DRIVE through its injection source, so the
    clamp's own gate stays the load on it and the operating point is
    unchanged. Returns the cut netlist and the name of the driving net.
    """
    lines = logical_lines(text)
    header = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(header) != 1:
        raise CutError(f"expected one .subckt {CELL}, found {len(header)}")
    ports = lines[header[0]].split()[2:]

    # Find the clamp and its gate
    clamp = [i for i, line in enumerate(lines) if line.split()[:1] == [CLAMP]]
    if len(clamp) != 1:
        raise CutError(f"expected one instance {CLAMP}, found {len(clamp)}")
    fields = lines[clamp[0]].split()
    if len(fields) < 6:
        raise CutError(f"{CLAMP} has too few fields: {lines[clamp[0]]}")
    driver = fields[2]
    names = set(ports) | {field for line in lines for field in line.split()[1:5]}
    if GATE in names or DRIVE in names:
        raise CutError(f"{GATE} or {DRIVE} is already a net of {CELL}")

    # Rewire the gate, bring the driver out and extend the ports
    fields[2] = GATE
    lines[clamp[0]] = " ".join(fields)
    lines.insert(clamp[0] + 1, f"vcut_drive {DRIVE} {driver} 0")
    lines[header[0]] = " ".join([".subckt", CUT_CELL] + ports + [DRIVE, GATE])
    if not any(line.split()[:1] == [".ends"] for line in lines[header[0]:]):
        raise CutError(f"{CELL} has no .ends")
    return "\n".join(lines) + "\n", driver


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist of vicsa_sa from xschem")
    parser.add_argument("target", help="netlist of vicsa_sa_cut to write")
    args = parser.parse_args(argv)
    print(f"cut_clamp: reading {args.source}")
    try:
        with open(args.source) as handle:
            text, driver = cut(handle.read())
    except (OSError, CutError) as error:
        print(f"cut_clamp: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(text)
    print(f"cut_clamp: wrote {args.target}, gate of {CLAMP} on port {GATE}, its driver {driver} on port {DRIVE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
