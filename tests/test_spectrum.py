import math

import numpy as np
import pytest

from hinge_sense import spectrum
from hinge_sense.waveform import MeasurementError

RATE = 1e6
SEGMENT = 65536


def white(sigma, count=1 << 20, seed=1):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def test_rms_of_white_noise():
    assert spectrum.rms(white(1e-3) + 0.9) == pytest.approx(1e-3, rel=0.01)


def test_band_rms_of_white_noise():
    expected = 1e-3 * math.sqrt(100 / (RATE / 2))
    measured = spectrum.band_rms(white(1e-3), RATE, 100, SEGMENT)
    assert measured == pytest.approx(expected, rel=0.1)
    wide = spectrum.band_rms(white(1e-3), RATE, 10000, SEGMENT)
    assert wide == pytest.approx(1e-3 * math.sqrt(10000 / (RATE / 2)), rel=0.02)


def test_band_rms_tells_a_factor_of_two():
    small = spectrum.band_rms(white(1e-3), RATE, 100, SEGMENT)
    large = spectrum.band_rms(white(2e-3), RATE, 100, SEGMENT)
    assert large / small == pytest.approx(2.0, rel=0.05)


def test_band_rms_of_a_sine_inside_and_outside():
    time = np.arange(1 << 18) / RATE
    tone = 1e-3 * np.sin(2 * math.pi * 3 * RATE / SEGMENT * time)
    assert spectrum.band_rms(tone, RATE, 100, SEGMENT) == pytest.approx(1e-3 / math.sqrt(2), rel=0.02)
    tone = 1e-3 * np.sin(2 * math.pi * 3000 * time)
    assert spectrum.band_rms(tone, RATE, 100, SEGMENT) < 1e-6


def test_band_rms_ignores_the_offset():
    base = spectrum.band_rms(white(1e-3), RATE, 100, SEGMENT)
    moved = spectrum.band_rms(white(1e-3) + 0.9, RATE, 100, SEGMENT)
    assert moved == pytest.approx(base, rel=1e-6)


def test_dynamic_range_of_known_ratio():
    assert spectrum.dynamic_range_db(0.45, 0.45 / math.sqrt(2) / 1e5) == pytest.approx(100.0)


@pytest.mark.parametrize("record", [np.array([0.9] * 8), np.array([0.9, math.nan] * 64)])
def test_short_or_garbled_record_fails(record):
    with pytest.raises(MeasurementError):
        spectrum.band_rms(record, RATE, 100, 16)


def test_band_too_narrow_for_segment_fails():
    with pytest.raises(MeasurementError):
        spectrum.band_rms(white(1e-3, count=4096), RATE, 100, 4096)


def test_dynamic_range_of_zero_noise_fails():
    with pytest.raises(MeasurementError):
        spectrum.dynamic_range_db(0.45, 0.0)
