"""Measurements on simulated waveforms."""

import numpy as np

from vicsa.waves import WaveError


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1),
    interpolated linearly between samples."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = (value - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = value[index], value[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, value, level, direction, after, before):
    """The first crossing within (after, before), or a WaveError."""
    found = [moment for moment in crossings(time, value, level, direction) if after < moment < before]
    if not found:
        edge = "rising" if direction > 0 else "falling"
        raise WaveError(f"no {edge} crossing of {level:.3g} between {after:.4g} and {before:.4g} s")
    return found[0]


def value_at(time, value, moment):
    """The value interpolated at one moment inside the simulated span."""
    if not time[0] <= moment <= time[-1]:
        raise WaveError(f"{moment:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(moment, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop."""
    if stop <= start:
        raise ValueError("the window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the simulated span")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def sample_mean(time, value, start, stop):
    """Trapezoidal mean of value between the first and last time points
    inside the window. A source's current can alternate from point to point
    where trapezoidal integration takes long steps, and only whole steps
    average it out, so the window is not cut inside a step."""
    if stop <= start:
        raise ValueError("the window must end after it starts")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 3:
        raise WaveError(f"fewer than 3 time points between {start:.4g} and {stop:.4g} s")
    points, samples = time[inside], value[inside]
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (points[-1] - points[0]))


def logic_level(volts, supply):
    """1 above 60% of the supply, 0 below 40%, None between."""
    if volts > 0.6 * supply:
        return 1
    if volts < 0.4 * supply:
        return 0
    return None
