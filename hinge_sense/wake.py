"""Wake-up time: power-down release to the first settled sample."""

import numpy as np

from .waveform import MeasurementError


def first_settled(sample_times, sample_values, settled, reference, tolerance_pct):
    """Time of the first sample from which every later sample stays within tolerance.

    The tolerance is a share of the settled output's distance from reference."""
    times = np.asarray(sample_times, dtype=float)
    values = np.asarray(sample_values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise MeasurementError("wake-up needs two or more samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("sample values hold NaN")
    span = abs(settled - reference)
    if span < 1e-3:
        raise MeasurementError("settled output too close to the reference")
    inside = np.abs(values - settled) <= tolerance_pct / 100.0 * span
    if not inside[-1]:
        raise MeasurementError("the last sample is not settled")
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first])


def error_pct(value, settled, reference):
    """Error of one sample in % of the settled output's distance from reference."""
    span = abs(settled - reference)
    if span < 1e-3:
        raise MeasurementError("settled output too close to the reference")
    return float(100.0 * abs(value - settled) / span)


def flagged_sample(sample_times, sample_values, ready_rise):
    """The first sample that ends after READY rises."""
    times = np.asarray(sample_times, dtype=float)
    later = np.nonzero(times > ready_rise)[0]
    if later.size == 0:
        raise MeasurementError("no sample after READY rises")
    return float(times[later[0]]), float(np.asarray(sample_values)[later[0]])
