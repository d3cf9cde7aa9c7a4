"""Waveform tables written by ngspice's wrdata."""

import math
import os

import numpy as np


class WaveError(ValueError):
    """A table that is missing, empty or garbled."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale first.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveError(f"{path}: the first line holds no vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    """One vector of a table, failing where it is absent."""
    if name not in table:
        raise WaveError(f"no vector {name}; the table holds {', '.join(table)}")
    return table[name]


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False
