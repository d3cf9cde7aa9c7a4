#!/usr/bin/env python3
"""Convergence of the bench figures"""

import argparse
import glob
import math
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LOGS = ["run.log", "post.log", "command.log"]

# A deck bench runs run.sp, a command bench includes header.spice
DECKS = ["run.sp", "header.spice"]
TIME = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)|CPU time of the simulations: ([0-9.eE+-]+) s")
OPTION_TRTOL = re.compile(r"^\.option\b.*\btrtol=([0-9.eE+-]+)", re.M)
TRAN = re.compile(r"^\s*tran\s.*$", re.M)
STEP_SCALE = re.compile(r"^set step_scale = ([0-9.eE+-]+)\s*$", re.M)
COMMAND_SCALE = re.compile(r"\bstep_scale ([0-9.eE+-]+)\b")


class ConvergenceError(ValueError):
    """A run folder that is missing, failed or was not run as stated."""


def run_folders(root):
    """Run folders of one signoff sim output, keyed by (bench, where)."""
    folders = {}
    for folder in sorted(glob.glob(os.path.join(root, "spec", "*", "*", ""))):
        parts = folder.rstrip(os.sep).split(os.sep)
        folders[(parts[-2], parts[-1])] = folder
    if not folders:
        raise ConvergenceError(f"{root}: no run folders under spec/")
    return folders


def figures(folder):
    """Every figure that a run printed as name = number, from its logs."""
    found = {}
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                if math.isfinite(value):
                    found[match.group(1)] = value
    return found


def cpu_seconds(folder):
    """The run's own time, from its last report, or None."""
    seconds = None
    for name in LOGS:
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                for match in TIME.finditer(handle.read()):
                    seconds = float(match.group(1) or match.group(2))
    return seconds


def numerics(root, folder):
    """The truncation tolerance and step scale that one run used."""
    init = os.path.join(root, "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise ConvergenceError(f"{root}: no spice/.spiceinit")
    with open(init) as handle:
        scale = STEP_SCALE.findall(handle.read())
    if len(scale) != 1:
        raise ConvergenceError(f"{init}: no single step_scale setting")
    decks = [os.path.join(folder, name) for name in DECKS if os.path.isfile(os.path.join(folder, name))]
    if not decks:
        raise ConvergenceError(f"{folder}: neither {' nor '.join(DECKS)}")
    with open(decks[0], errors="replace") as handle:
        text = handle.read()
    found = OPTION_TRTOL.findall(text)
    if len(found) != 1:
        raise ConvergenceError(f"{decks[0]}: no single trtol option")

    # Check that each transient takes its ceiling from step_scale
    for line in TRAN.findall(text):
        fields = line.split()
        if len(fields) < 5 or not fields[4].startswith("$") or "$step_scale" not in text:
            raise ConvergenceError(f"{decks[0]}: '{line.strip()}' does not scale its step ceiling")

    # A command bench writes its decks itself, so its log must state the scale it used
    if decks[0].endswith("header.spice"):
        log = os.path.join(folder, "command.log")
        stated = []
        if os.path.isfile(log):
            with open(log, errors="replace") as handle:
                stated = COMMAND_SCALE.findall(handle.read())
        if not stated or float(stated[-1]) != float(scale[0]):
            raise ConvergenceError(f"{log}: no statement 'step_scale {scale[0]}' of the command's ceiling")
    return float(found[0]), float(scale[0])


def compare(configured_root, halved_root):
    """Rows of (bench, where, figure, configured, halved) and the runs'
    seconds, failing where a run or figure is missing on either side or a
    side did not run with the numerics that it claims."""
    configured, halved = run_folders(configured_root), run_folders(halved_root)
    if set(configured) != set(halved):
        missing = sorted(set(configured) ^ set(halved))
        raise ConvergenceError(f"runs not in both: {', '.join('/'.join(key) for key in missing)}")

    rows, seconds = [], {}
    for key in sorted(configured):
        first_trtol, first_scale = numerics(configured_root, configured[key])
        second_trtol, second_scale = numerics(halved_root, halved[key])
        if second_scale * 2 != first_scale:
            raise ConvergenceError(f"{'/'.join(key)}: step_scale {second_scale} is not half of {first_scale}")
        if second_trtol * 2 != first_trtol:
            raise ConvergenceError(f"{'/'.join(key)}: trtol {second_trtol} is not half of {first_trtol}")

        before, after = figures(configured[key]), figures(halved[key])
        if not before:
            raise ConvergenceError(f"{configured[key]}: no figures")
        if set(before) != set(after):
            missing = sorted(set(before) ^ set(after))
            raise ConvergenceError(f"{'/'.join(key)}: figures not in both runs: {', '.join(missing)}")
        for name in sorted(before):
            rows.append((key[0], key[1], name, before[name], after[name]))
        seconds[key] = (cpu_seconds(configured[key]), cpu_seconds(halved[key]))
    return rows, seconds


def relative_move(before, after):
    """The move as a share of the configured value; None where that is 0."""
    if before == 0:
        return None
    return (after - before) / abs(before)


def main():
    parser = argparse.ArgumentParser(
        description="Compare two signoff sim runs of the same benches, one as configured and one "
                    "with the truncation tolerance and every step ceiling halved.")
    parser.add_argument("configured", help="signoff sim output run as configured")
    parser.add_argument("halved", help="the same run with -D trtol=0.5 -D step_scale=0.5")
    arguments = parser.parse_args()
    try:
        rows, seconds = compare(arguments.configured, arguments.halved)
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1

    print(f"{'bench':<10} {'where':<22} {'figure':<26} {'configured':>12} {'halved':>12} "
          f"{'move':>11} {'share':>8}")
    for bench, where, name, before, after in rows:
        share = relative_move(before, after)
        text = "" if share is None else f"{100 * share:.3f}%"
        print(f"{bench:<10} {where:<22} {name:<26} {before:>12.6g} {after:>12.6g} "
              f"{after - before:>11.4g} {text:>8}")

    print()
    print(f"{'bench':<10} {'where':<22} {'seconds':>10} {'halved':>10}")
    for (bench, where), (before, after) in sorted(seconds.items()):
        first = "no time" if before is None else f"{before:.1f}"
        second = "no time" if after is None else f"{after:.1f}"
        print(f"{bench:<10} {where:<22} {first:>10} {second:>10}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
