"""Noise of a sampled record: rms, noise in a band from an averaged spectrum, dynamic range."""

import math

import numpy as np

from .waveform import MeasurementError


def check_record(values, rate):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise MeasurementError("a record needs 16 or more samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds NaN or infinity")
    if not (math.isfinite(rate) and rate > 0):
        raise MeasurementError("sample rate must be positive")
    return values


def rms(values):
    """rms about the mean."""
    values = check_record(values, 1.0)
    return float(np.std(values))


def band_rms(values, rate, band_hz, segment):
    """rms in 0 < f <= band_hz from Hann-windowed spectra of half-overlapping segments.

    The mean is removed first, so an offset does not enter."""
    values = check_record(values, rate)
    if segment < 16 or segment > values.size:
        raise MeasurementError(f"segment of {segment} does not fit a record of {values.size}")
    if not 0 < band_hz < rate / 2:
        raise MeasurementError("band must lie between 0 and half the sample rate")
    values = values - values.mean()
    window = np.hanning(segment)
    power_gain = np.sum(window ** 2)
    starts = range(0, values.size - segment + 1, segment // 2)
    spectra = [np.abs(np.fft.rfft(values[start:start + segment] * window)) ** 2 for start in starts]
    # one-sided density in V^2/Hz
    density = 2 * np.mean(spectra, axis=0) / (rate * power_gain)
    # Each bin stands for df about its centre; the first also stands for the removed mean's
    # half bin, and the last counts only as far as the band reaches.
    step = rate / segment
    centres = np.arange(density.size) * step
    lower = np.where(centres <= step, 0.0, centres - step / 2)
    upper = np.minimum(centres + step / 2, band_hz)
    weight = np.where(centres > 0, np.clip(upper - lower, 0.0, None), 0.0)
    if np.count_nonzero(weight) < 2:
        raise MeasurementError("the band holds fewer than two bins: use a longer segment")
    return float(math.sqrt(np.sum(density * weight)))


def dynamic_range_db(full_scale_peak, noise_rms):
    """Full-scale sine against the noise, both in the same unit."""
    if not (full_scale_peak > 0 and noise_rms > 0):
        raise MeasurementError("dynamic range needs a positive full scale and noise")
    return 20 * math.log10(full_scale_peak / math.sqrt(2) / noise_rms)
