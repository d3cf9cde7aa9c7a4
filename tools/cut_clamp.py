#!/usr/bin/env python3
"""Clamp loop cut for the loop-gain bench."""

import argparse
import sys

CELL = "vicsa_sa"
CUT_CELL = "vicsa_sa_cut"
CLAMP = "XMCL"
CLAMP_GATE = "XR"
NEW_PORTS = ("XR", "GATE")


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
    """Move the clamp gate of the amplifier to a new port GATE and expose XR.

    The bench joins GATE to XR through its injection source, so the clamp's
    own gate stays the load on XR and the operating point is unchanged.
    """
    lines = logical_lines(text)
    header = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(header) != 1:
        raise CutError(f"expected one .subckt {CELL}, found {len(header)}")
    ports = lines[header[0]].split()[2:]
    for name in NEW_PORTS:
        if name in ports:
            raise CutError(f"{name} is already a port of {CELL}")
    lines[header[0]] = " ".join([".subckt", CUT_CELL] + ports + list(NEW_PORTS))

    # Rewire the clamp gate
    clamp = [i for i, line in enumerate(lines) if line.split()[:1] == [CLAMP]]
    if len(clamp) != 1:
        raise CutError(f"expected one instance {CLAMP}, found {len(clamp)}")
    fields = lines[clamp[0]].split()
    if len(fields) < 6 or fields[2] != CLAMP_GATE:
        raise CutError(f"{CLAMP} gate is not on {CLAMP_GATE}: {lines[clamp[0]]}")
    fields[2] = NEW_PORTS[1]
    lines[clamp[0]] = " ".join(fields)

    if not any(line.split()[:1] == [".ends"] for line in lines[header[0]:]):
        raise CutError(f"{CELL} has no .ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist of vicsa_sa from xschem")
    parser.add_argument("target", help="netlist of vicsa_sa_cut to write")
    args = parser.parse_args(argv)
    print(f"cut_clamp: reading {args.source}")
    try:
        with open(args.source) as handle:
            text = cut(handle.read())
    except (OSError, CutError) as error:
        print(f"cut_clamp: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(text)
    print(f"cut_clamp: wrote {args.target}, gate of {CLAMP} on port GATE")
    return 0


if __name__ == "__main__":
    sys.exit(main())
