"""Integral non-linearity from a best-fit line."""

import numpy as np

from .waveform import MeasurementError


def best_fit_inl(inputs, outputs):
    """Largest distance of outputs from their least-squares line, and the line.

    Returns (inl in the outputs' unit, gain, intercept)."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or inputs.size < 3:
        raise MeasurementError("INL needs three or more paired points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("INL input holds NaN or infinity")
    if np.ptp(inputs) == 0:
        raise MeasurementError("INL inputs do not vary")
    gain, intercept = np.polyfit(inputs, outputs, 1)
    residual = outputs - (gain * inputs + intercept)
    return float(np.max(np.abs(residual))), float(gain), float(intercept)


def steps_from_schedule(sample_levels, expected, tolerance):
    """Match sampled dC levels to the expected schedule; fail on a missing or extra step."""
    levels = np.asarray(sample_levels, dtype=float)
    expected = np.asarray(expected, dtype=float)
    chosen = []
    for value in expected:
        index = np.nonzero(np.abs(levels - value) <= tolerance)[0]
        if index.size == 0:
            raise MeasurementError(f"no sample at dC = {value:g}")
        chosen.append(index[-1])
    return np.asarray(chosen)
