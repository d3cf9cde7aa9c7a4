#!/usr/bin/env python3
"""Run time of each bench, summed over its ngspice runs."""

import argparse
import collections
import glob
import os
import re
import sys

PATTERN = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")
COMMAND_PATTERN = re.compile(r"CPU time of the simulations: ([0-9.eE+-]+) s")


def bench_times(root):
    """Seconds, run counts and longest run by configuration and bench, and
    runs without a time."""
    seconds = collections.defaultdict(float)
    longest = collections.defaultdict(float)
    runs = collections.Counter()
    missing = collections.Counter()
    for folder in glob.glob(os.path.join(root, "*", "spec", "*", "*", "")):
        parts = folder.rstrip(os.sep).split(os.sep)
        key = (parts[-4], parts[-2])
        deck_log = os.path.join(folder, "run.log")
        command_log = os.path.join(folder, "command.log")
        if os.path.isfile(deck_log):
            log, pattern = deck_log, PATTERN
        elif os.path.isfile(command_log):
            log, pattern = command_log, COMMAND_PATTERN
        else:
            missing[key] += 1
            continue
        with open(log, errors="replace") as handle:
            found = pattern.findall(handle.read())
        if found:
            seconds[key] += float(found[-1])
            longest[key] = max(longest[key], float(found[-1]))
            runs[key] += 1
        else:
            missing[key] += 1
    return seconds, runs, missing, longest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="signoff's build folder, for example build/signoff")
    parser.add_argument("--cores", type=int, default=8, help="cores that share the runs")
    arguments = parser.parse_args()
    seconds, runs, missing, longest = bench_times(arguments.root)
    keys = sorted(set(seconds) | set(missing), key=lambda key: -seconds.get(key, 0.0))
    if not keys:
        print(f"no ngspice runs under {arguments.root}")
        return 1
    print("Each ngspice run is single-threaded; its elapsed time is its CPU time while runs")
    print("do not outnumber cores. Runs that crashed before reporting are counted apart.")
    print(f"{'configuration':<16} {'bench':<12} {'runs':>5} {'seconds':>10} {'mean':>8} {'longest':>8} "
          f"{'no time':>8}")
    for key in keys:
        count = runs.get(key, 0)
        mean = seconds[key] / count if count else 0.0
        print(f"{key[0]:<16} {key[1]:<12} {count:>5} {seconds.get(key, 0.0):>10.1f} {mean:>8.1f} "
              f"{longest.get(key, 0.0):>8.1f} {missing.get(key, 0):>8}")
    total = sum(seconds.values())
    print(f"total {total:.1f} s over {sum(runs.values())} runs, "
          f"{total / 60 / arguments.cores:.1f} min on {arguments.cores} cores at best")
    return 0


if __name__ == "__main__":
    sys.exit(main())
