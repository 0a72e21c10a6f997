"""Edges and samples of transient waveforms."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def check_trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be equal one-dimensional arrays")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, values


def check_pairs(first, second, least, what):
    """Two equal one-dimensional arrays of finite numbers, with at least least entries."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < least:
        raise MeasurementError(f"{what} must be equal lists of {least} or more entries")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"{what} hold NaN or infinity")
    return first, second


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise MeasurementError("direction must be +1 or -1")
    time, values = check_trace(time, values)
    above = values > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, instants):
    """Values interpolated at the given instants, all inside the trace."""
    time, values = check_trace(time, values)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sample instant outside the waveform")
    return np.interp(instants, time, values)


def samples(time, held, strobe, threshold, delay=20e-9):
    """Next-stage samples: held node, a fixed delay after each falling strobe edge.

    Returns (instants of the strobe edges, sample values)."""
    edges = crossings(time, strobe, threshold, -1)
    edges = edges[edges + delay <= time[-1]]
    return edges, value_at(time, held, edges + delay)
