#!/usr/bin/env python3
"""Outcome of a signoff sim run"""

import argparse
import re
import sys

FIGURES = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=[^,=]+(, [A-Za-z_][A-Za-z0-9_]*=[^,=]+)*$")
ROW = re.compile(r"^row (\S+), ([^:]*)")


def outcome(lines, benches):
    """Runs that gave figures, runs that failed with signoff's reason, and
    the rows that missed or were not measured, from signoff sim's output."""
    runs, failed, missed, unmeasured = [], [], [], []
    for line in lines:
        line = line.rstrip("\n")
        row = ROW.match(line)
        if row:
            status = row.group(2)
            if status.startswith("not measured"):
                unmeasured.append(row.group(1))
            elif status.startswith("missed"):
                missed.append(row.group(1))
            continue
        bench = line.split(" ", 1)[0]
        if bench not in benches or ": " not in line:
            continue
        where, result = line[len(bench) + 1:].split(": ", 1)
        if FIGURES.match(result):
            runs.append(f"{bench} {where}")
        else:
            failed.append(f"{bench} {where}: {result}")
    return runs, failed, missed, unmeasured


def main():
    parser = argparse.ArgumentParser(
        description="Read the output of signoff sim, list the rows that missed, and fail only "
                    "where a run gave no figures or a row was not measured.")
    parser.add_argument("log", help="signoff sim's output")
    parser.add_argument("benches", nargs="+", help="the benches that were run")
    arguments = parser.parse_args()
    try:
        with open(arguments.log, errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        print(f"sim_status: {error}", file=sys.stderr)
        return 1

    runs, failed, missed, unmeasured = outcome(lines, set(arguments.benches))
    print(f"sim_status: {len(runs)} runs gave figures")
    if missed:
        print(f"sim_status: rows that missed their limit: {', '.join(missed)}")
    for line in failed:
        print(f"sim_status: run failed: {line}", file=sys.stderr)
    if unmeasured:
        print(f"sim_status: rows not measured: {', '.join(unmeasured)}", file=sys.stderr)
    if not runs and not failed:
        print(f"sim_status: {arguments.log} reports no run of {', '.join(arguments.benches)}",
              file=sys.stderr)
        return 1
    return 1 if failed or unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
