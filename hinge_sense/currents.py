"""Supply and pin figures: window means, peaks, charges, input levels and capacitance."""

import numpy as np

from .waveform import MeasurementError, check_trace

RESAMPLE = 200      # points per averaging window


def _window(time, current, start, stop):
    time, current = check_trace(time, current)
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the trace")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, current)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], current[inside], [edges[1]])))


def charge(time, current, start, stop):
    """Integral of the current over the window (trapezoids)."""
    time, current = _window(time, current, start, stop)
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


def mean(time, current, start, stop):
    return charge(time, current, start, stop) / (stop - start)


def peak(time, current, start, stop):
    """Largest value at the simulator's own points in the window."""
    _, current = _window(time, current, start, stop)
    return float(current.max())


def peak_average(time, current, start, stop, width):
    """Largest mean over any span of the given width inside the window.

    The trace is resampled at width/RESAMPLE, so the answer is exact for a trace that is linear
    between its points, to within that step's share of an edge."""
    if not 0 < width <= stop - start:
        raise MeasurementError(f"averaging width {width:g} s does not fit the window")
    time, current = _window(time, current, start, stop)
    step = width / RESAMPLE
    grid = np.linspace(start, stop, int(round((stop - start) / step)) + 1)
    level = np.interp(grid, time, current)
    accumulated = np.concatenate(([0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))))
    span = int(round(width / (grid[1] - grid[0])))
    averages = (accumulated[span:] - accumulated[:-span]) / (grid[span:] - grid[:-span])
    return float(averages.max())


def input_levels(vin, vout, share=0.1):
    """VIL and VIH of a cell from a DC sweep of its input, rising.

    VIL is the first input at which the output has moved share of its swing away from its
    level at the lowest input, and VIH the last at which it is still share short of its level
    at the highest input. An inverting and a non-inverting cell are read alike."""
    vin, vout = check_trace(vin, vout)
    swing = vout[-1] - vout[0]
    if abs(swing) < 0.5 * (vin[-1] - vin[0]):
        raise MeasurementError(f"output swings {swing:.3g} V over a {vin[-1] - vin[0]:.3g} V sweep")
    moved = (vout - vout[0]) / swing
    left = np.nonzero(moved >= share)[0]
    short = np.nonzero(moved <= 1 - share)[0]
    if left.size == 0 or short.size == 0:
        raise MeasurementError("the output never crosses its 10% and 90% levels")
    first, last = left[0], short[-1]
    vil = np.interp(share, moved[first - 1:first + 1], vin[first - 1:first + 1])
    vih = np.interp(1 - share, moved[last:last + 2], vin[last:last + 2])
    return float(vil), float(vih)


def capacitance(frequency, source_current):
    """Capacitance of a pin from an AC run with 1 V on its source, at every frequency.

    source_current is the current through the source from its positive node, which is the
    pin's current with the sign turned."""
    frequency = np.asarray(frequency, dtype=float)
    source_current = np.asarray(source_current)
    if frequency.shape != source_current.shape or frequency.size == 0:
        raise MeasurementError("frequency and current must be equal one-dimensional arrays")
    if not np.iscomplexobj(source_current) or not np.all(frequency > 0):
        raise MeasurementError("an AC run's complex current at positive frequencies is needed")
    value = -source_current.imag / (2 * np.pi * frequency)
    if np.any(value <= 0):
        raise MeasurementError("pin current does not lead its voltage: not a capacitance")
    return value
