"""Vicsa read-error model

Read margin is the cell current less the residual offset that the
calibration logic's search leaves over the simulated trim steps. Decision
and read noise are estimates from .noise, since ngspice's devices are
silent in a transient.
"""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from model.simulate import AMPLIFIER_TABLE, CELL_TABLE, FULL_SCALE, NOISE_TABLE, SimulationError, simulate
from vicsa.waves import WaveError, column, read_table

SIGN_BIT = 4
MAGNITUDE_BITS = (3, 2, 1, 0)


def trim_shift(sign, magnitude, steps, half=False):
    """The trip shift of a code. steps holds the current of bits 0 to 3 and
    of the half unit. A clear sign adds to DL and draws the trip up."""
    shift = sum(steps[bit] for bit in range(4) if (magnitude >> bit) & 1)
    if half:
        shift += steps[4]
    return shift if sign == 0 else -shift


def decide(offset, sign, magnitude, steps, half=False, noise=0.0):
    """An amplifier's decision: 1 where its offset with the trim lies above zero."""
    return 1 if offset + trim_shift(sign, magnitude, steps, half) + noise > 0 else 0


def logic_code(offset, steps, noise=None):
    """The code that the calibration logic's search finds. The decision at
    code 0 is the sign; bits 3 to 0 are then tried in turn, each kept where
    the decision does not flip. noise, if given, returns one decision's
    noise at each call."""
    draw = noise or (lambda: 0.0)
    sign = decide(offset, 0, 0, steps, noise=draw())
    magnitude = 0b1000
    for bit in MAGNITUDE_BITS:
        if decide(offset, sign, magnitude, steps, noise=draw()) != sign:
            magnitude &= ~(1 << bit)
        if bit:
            magnitude |= 1 << (bit - 1)
    return (sign << SIGN_BIT) | magnitude


def residual(offset, steps, code):
    """The offset left once the code and the half unit on its sign side are in."""
    return offset + trim_shift(code >> SIGN_BIT, code & 0xF, steps, half=True)


# ---- the Monte Carlo model

SAMPLES = 10_000_000
CHUNK = 1_000_000
SEED = 20260101

# Failures seen in none of n draws bound the probability at 3/n with 95%
# confidence
NONE_SEEN = 3.0


class TableError(ValueError):
    """A simulation table that is missing, empty or garbled."""


def read_column(path, name, count=None):
    """One column of a table that the simulations wrote, in microamperes."""
    try:
        values = column(read_table(path), name)
    except WaveError as error:
        raise TableError(str(error)) from None
    if count is not None and len(values) < count:
        raise TableError(f"{path}: {len(values)} rows, at least {count} expected")
    return np.asarray(values, dtype=float)


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise TableError("too few rows for a spread")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def logic_codes(offsets, steps, noise):
    """logic_code over arrays: offsets and steps (one row of five steps a
    draw) in, codes out; noise() returns one array of decision noise each
    call."""

    def shift(sign, magnitude):
        bits = (magnitude[:, None] >> np.arange(4)) & 1
        total = np.sum(steps[:, :4] * bits, axis=1)
        return np.where(sign == 0, total, -total)

    sign = (offsets + noise() > 0).astype(int)
    magnitude = np.full(len(offsets), 0b1000)
    for bit in MAGNITUDE_BITS:
        decision = (offsets + shift(sign, magnitude) + noise() > 0).astype(int)
        magnitude = np.where(decision != sign, magnitude & ~(1 << bit), magnitude)
        if bit:
            magnitude = magnitude | (1 << (bit - 1))
    return (sign << SIGN_BIT) | magnitude


def residuals(offsets, steps, codes):
    """residual over arrays."""
    sign = codes >> SIGN_BIT
    bits = ((codes & 0xF)[:, None] >> np.arange(4)) & 1
    shift = np.sum(steps[:, :4] * bits, axis=1) + steps[:, 4]
    return offsets + np.where(sign == 0, shift, -shift)


def read_margins(cells, residual_offsets, stored):
    """Signed read margin. A stored 0 draws the cell current from DL, which
    the residual opposes; a stored 1 draws it from DLB, which the residual
    aids."""
    return cells - np.where(stored == 0, residual_offsets, -residual_offsets)


def error_probability(margins, noise):
    """Fraction of reads whose margin with read noise falls below zero, and
    the count of those reads."""
    failures = int(np.count_nonzero(margins + noise < 0))
    return failures / len(margins), failures


@dataclass
class Parameters:
    """Figures of the simulations, in microamperes."""

    cell: tuple
    raw: tuple
    lsb: tuple
    half: tuple
    calibration_noise: float
    read_noise: float


def parameters(directory):
    """The model's parameters from the tables in directory."""
    cells = read_column(os.path.join(directory, CELL_TABLE), "cell_ua", 2)
    amplifiers = os.path.join(directory, AMPLIFIER_TABLE)
    raw = read_column(amplifiers, "raw_ua", 2)
    full = read_column(amplifiers, "full_ua", 2)
    half = read_column(amplifiers, "half_ua", 2)
    if not len(raw) == len(full) == len(half):
        raise TableError(f"{amplifiers}: columns of unequal length")
    noise_table = os.path.join(directory, NOISE_TABLE)
    calibration = read_column(noise_table, "calibration_ua", 1)[0]
    read = read_column(noise_table, "read_ua", 1)[0]
    lsb = (full - raw) / FULL_SCALE
    if np.any(lsb <= 0) or np.any(half - raw <= 0):
        raise TableError(f"{amplifiers}: a trim step is not positive")
    if calibration < 0 or read < 0:
        raise TableError(f"{noise_table}: negative noise")
    return Parameters(spread(cells), spread(raw), spread(lsb), spread(half - raw), calibration, read)


def monte_carlo(figures, samples=SAMPLES, seed=SEED, chunk=CHUNK):
    """Read margins and errors over seeded draws: the error probability,
    the failures, the margin's mean and sigma without read noise, and the
    residual's sigma."""
    rng = np.random.default_rng(seed)
    failures = 0
    total = 0.0
    squares = 0.0
    residual_squares = 0.0
    residual_total = 0.0
    done = 0
    while done < samples:
        count = min(chunk, samples - done)
        cells = rng.normal(*figures.cell, count)
        offsets = rng.normal(*figures.raw, count)
        lsb = rng.normal(*figures.lsb, count)
        steps = np.column_stack([lsb, 2 * lsb, 4 * lsb, 8 * lsb, rng.normal(*figures.half, count)])
        codes = logic_codes(offsets, steps, lambda: rng.normal(0.0, figures.calibration_noise, count))
        left = residuals(offsets, steps, codes)
        stored = rng.integers(0, 2, count)
        margins = read_margins(cells, left, stored)
        _, failed = error_probability(margins, rng.normal(0.0, figures.read_noise, count))
        failures += failed
        # The sense bench reads a stored 1, so the spread is taken that way
        sensed = read_margins(cells, left, np.ones(count, dtype=int))
        total += float(np.sum(sensed))
        squares += float(np.sum(sensed ** 2))
        residual_total += float(np.sum(left))
        residual_squares += float(np.sum(left ** 2))
        done += count
    mean = total / samples
    sigma = math.sqrt(max(squares / samples - mean ** 2, 0.0))
    residual_sigma = math.sqrt(max(residual_squares / samples - (residual_total / samples) ** 2, 0.0))
    return failures / samples, failures, mean, sigma, residual_sigma


def reported_probability(probability, failures, samples):
    """The probability to print: the estimate, or the bound that the
    sample count supports where no draw failed."""
    if failures:
        return probability, False
    return NONE_SEEN / samples, True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", help="model tables already written in this folder; no simulation")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        if args.tables:
            directory = args.tables
        else:
            directory = os.environ["SIGNOFF_DIR"]
            simulate(os.getcwd(), directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_VDD"]))
        figures = parameters(directory)
    except KeyError as missing:
        return fail(f"the environment lacks {missing}")
    except (WaveError, SimulationError, TableError, ValueError, OSError) as error:
        return fail(str(error))
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"CPU time of the simulations: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)

    probability, failures, mean, sigma, residual_sigma = monte_carlo(figures, args.samples)
    ber, bound = reported_probability(probability, failures, args.samples)
    print("model: read noise and decision noise are estimates from .noise", file=sys.stderr)
    if bound:
        print(f"model: no read failed in {args.samples} draws; ber is the 95% bound 3/N", file=sys.stderr)
    else:
        print(f"model: {failures} reads failed in {args.samples} draws", file=sys.stderr)
    print(f"ber = {ber:.4g}")
    print(f"samples = {args.samples}")
    print(f"margin_sigma_ua = {sigma:.4f}")
    print(f"margin_mean_ua = {mean:.4f}")
    print(f"cell_mean_ua = {figures.cell[0]:.4f}")
    print(f"cell_sigma_ua = {figures.cell[1]:.4f}")
    print(f"offset_raw_sigma_ua = {figures.raw[1]:.4f}")
    print(f"lsb_ua = {figures.lsb[0]:.4f}")
    print(f"half_unit_ua = {figures.half[0]:.4f}")
    print(f"residual_sigma_ua = {residual_sigma:.4f}")
    print(f"noise_estimate_calibration_ua = {figures.calibration_noise:.4f}")
    print(f"noise_estimate_read_ua = {figures.read_noise:.4f}")
    return 0


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
