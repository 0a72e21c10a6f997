import numpy as np
import pytest

from hinge_sense import inl
from hinge_sense.waveform import MeasurementError

DC = np.linspace(-100, 100, 11)


def test_straight_line_has_no_inl():
    error, gain, intercept = inl.best_fit_inl(DC, 0.9 + 4.5e-3 * DC)
    assert error == pytest.approx(0, abs=1e-12)
    assert gain == pytest.approx(4.5e-3)
    assert intercept == pytest.approx(0.9)


def test_known_bow():
    # a parabola a*x^2 over [-1, 1] in 11 points: best-fit INL is a*(x^2 - mean) at the ends
    bow = 2e-3
    x = DC / 100
    error, _, _ = inl.best_fit_inl(DC, 0.9 + 4.5e-3 * DC + bow * x ** 2)
    assert error == pytest.approx(bow * (1 - np.mean(x ** 2)), rel=1e-6)


def test_one_bad_point_in_either_half():
    for index in (2, 8):
        outputs = 0.9 + 4.5e-3 * DC
        outputs[index] += 1e-3
        error, _, _ = inl.best_fit_inl(DC, outputs)
        assert error == pytest.approx(1e-3 * (1 - 1 / 11 - (DC[index] ** 2) / np.sum(DC ** 2)), rel=1e-6)


def test_inverted_gain_is_reported():
    _, gain, _ = inl.best_fit_inl(DC, 0.9 - 4.5e-3 * DC)
    assert gain == pytest.approx(-4.5e-3)


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        inl.best_fit_inl(DC[:2], DC[:2])
    with pytest.raises(MeasurementError):
        inl.best_fit_inl(DC, DC[:-1])
    with pytest.raises(MeasurementError):
        inl.best_fit_inl(DC, np.where(DC > 50, np.nan, DC))
    with pytest.raises(MeasurementError):
        inl.best_fit_inl(np.zeros(11), DC)


def test_schedule_match():
    levels = np.array([-100, -100, -80, -60, -40, -20, 0, 20, 40, 60, 80, 100.2])
    chosen = inl.steps_from_schedule(levels, DC, 0.5)
    assert list(chosen) == [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11]
    with pytest.raises(MeasurementError, match="dC = 60"):
        inl.steps_from_schedule(np.delete(levels, 9), DC, 0.5)
