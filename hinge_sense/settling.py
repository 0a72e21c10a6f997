"""Settling error of a phase-2 step against a long phase 2."""

import numpy as np

from .waveform import MeasurementError, crossings, samples, value_at


def step_error_pct(time, vout, held, strobe, phase_req, threshold):
    """Error of the last normal sample against the final (long) one, in % of the step.

    The final strobe edge ends the long phase 2; the edge before it ends the last
    normal one. The step runs from vout at the start of that normal phase 2."""
    edges, values = samples(time, held, strobe, threshold)
    if edges.size < 2:
        raise MeasurementError(f"need two strobe edges, found {edges.size}")
    phase2_starts = crossings(time, phase_req, threshold, -1)
    starts = phase2_starts[phase2_starts < edges[-2]]
    if starts.size == 0:
        raise MeasurementError("no phase 2 start before the last normal sample")
    final_start = phase2_starts[phase2_starts < edges[-1]][-1]
    if edges[-1] - final_start < 2 * (edges[-2] - starts[-1]):
        raise MeasurementError("the final phase 2 is not longer than the normal one")
    baseline = value_at(time, vout, starts[-1])[0]
    reference = values[-1]
    step = reference - baseline
    if abs(step) < 1e-3:
        raise MeasurementError(f"step of {step:.3g} V is too small to refer an error to")
    return 100.0 * abs(values[-2] - reference) / abs(step), step


def memory_v(reference, trial, threshold, vref, history=8, timing=1e-9):
    """Last sample of trial less the last normal sample of reference, in volts.

    Each run is (time, held, strobe). reference ends with a long phase 2 after its last normal
    sample and holds that sample's sign throughout. trial stops after the same normal sample,
    which no row reads the long phase of, and has the opposite sign in at least history samples
    before it."""
    sampled = [samples(time, held, strobe, threshold) for time, held, strobe in (reference, trial)]
    (edges, values), (trial_edges, trial_values) = sampled
    if edges.size < history + 2 or trial_edges.size != edges.size - 1:
        raise MeasurementError(f"the runs give {edges.size} and {trial_edges.size} samples, where the"
                               f" reference needs {history + 2} or more and the trial one fewer")
    if np.max(np.abs(edges[:-1] - trial_edges)) > timing:
        raise MeasurementError("the two runs are not sampled at the same instants")
    measured = np.sign(values[-2] - vref)
    if measured == 0 or np.any(np.sign(values[:-1] - vref) != measured):
        raise MeasurementError("the reference run changes sign before its last normal sample")
    if np.sign(trial_values[-1] - vref) != measured:
        raise MeasurementError("the trial's last sample has the wrong sign")
    if np.any(np.sign(trial_values[-1 - history:-1] - vref) != -measured):
        raise MeasurementError(f"the trial lacks {history} samples of the opposite sign before its last one")
    return float(trial_values[-1] - values[-2])


def worst(errors):
    """Largest error of several runs; fails on an empty list or a NaN."""
    values = np.asarray(list(errors), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no valid error to take the worst of")
    return float(values.max())
