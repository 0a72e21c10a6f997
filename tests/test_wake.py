import numpy as np
import pytest

from hinge_sense import wake
from hinge_sense.waveform import MeasurementError

TIMES = np.arange(1, 11) * 1e-6
SETTLED = 1.35


def approach(errors):
    return SETTLED - np.asarray(errors) * 0.45


def test_first_inside_and_staying():
    values = approach([0.5, 0.1, 0.01, 0.002, 0.0005, 0.0002, 0, 0, 0, 0])
    assert wake.first_settled(TIMES, values, SETTLED, 0.9, 0.1) == pytest.approx(5e-6)


def test_excursion_after_entry_counts():
    values = approach([0.5, 0.0005, 0.003, 0.0005, 0, 0, 0, 0, 0, 0])
    assert wake.first_settled(TIMES, values, SETTLED, 0.9, 0.1) == pytest.approx(4e-6)


def test_negative_output_settles_the_same():
    values = 0.9 - (approach([0.5, 0.1, 0.01, 0.002, 0.0005, 0, 0, 0, 0, 0]) - 0.9)
    assert wake.first_settled(TIMES, values, 0.45, 0.9, 0.1) == pytest.approx(5e-6)


def test_unsettled_end_fails():
    values = approach([0.5, 0.1, 0.01, 0.002, 0.0005, 0, 0, 0, 0, 0.01])
    with pytest.raises(MeasurementError, match="last sample"):
        wake.first_settled(TIMES, values, SETTLED, 0.9, 0.1)


def test_error_pct_of_span():
    assert wake.error_pct(SETTLED - 0.45e-3, SETTLED, 0.9) == pytest.approx(0.1)
    assert wake.error_pct(0.45 + 0.9e-3, 0.45, 0.9) == pytest.approx(0.2)


def test_flagged_is_first_after_ready():
    time, value = wake.flagged_sample(TIMES, approach(np.linspace(1, 0, 10)), 3.5e-6)
    assert time == pytest.approx(4e-6)
    assert value == pytest.approx(SETTLED - 0.45 * 6 / 9)
    with pytest.raises(MeasurementError):
        wake.flagged_sample(TIMES, TIMES, 20e-6)


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        wake.first_settled(TIMES[:1], TIMES[:1], SETTLED, 0.9, 0.1)
    with pytest.raises(MeasurementError):
        wake.first_settled(TIMES, np.full(10, np.nan), SETTLED, 0.9, 0.1)
    with pytest.raises(MeasurementError):
        wake.error_pct(0.9, 0.9, 0.9)
