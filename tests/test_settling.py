import math

import numpy as np
import pytest

from hinge_sense import settling
from hinge_sense.waveform import MeasurementError, crossings, samples
from waves import VDD, VREF, conversion

NORMAL = [(0.6e-6, 1.0e-6), (1.6e-6, 2.0e-6), (2.6e-6, 3.0e-6)]
LONG = NORMAL + [(3.6e-6, 7.6e-6)]


def error_of(step, tau, phases=LONG):
    wave = conversion(phases, step, tau)
    return settling.step_error_pct(*wave, VDD / 2)


def test_known_exponential():
    error, step = error_of(0.45, 80e-9)
    assert error == pytest.approx(100 * math.exp(-400 / 80), rel=0.02)
    assert step == pytest.approx(0.45, rel=1e-3)


def test_reversed_step_same_error():
    error, step = error_of(-0.45, 80e-9)
    assert error == pytest.approx(100 * math.exp(-5), rel=0.02)
    assert step < 0


def test_slower_settling_is_worse():
    fast, _ = error_of(0.45, 40e-9)
    slow, _ = error_of(0.45, 80e-9)
    assert slow > 50 * fast


def test_final_error_shows():
    wave = conversion(LONG, 0.45, 20e-9, final_error=0.45e-3)
    error, _ = settling.step_error_pct(*wave, VDD / 2)
    assert error == pytest.approx(0.1, rel=0.02)


def test_needs_long_final_phase():
    with pytest.raises(MeasurementError, match="longer"):
        error_of(0.45, 80e-9, NORMAL)


def test_one_edge_fails():
    with pytest.raises(MeasurementError, match="two strobe"):
        error_of(0.45, 80e-9, NORMAL[:1])


def test_worst_both_orders():
    assert settling.worst([0.02, 0.07]) == 0.07
    assert settling.worst([0.07, 0.02]) == 0.07


def test_worst_rejects_nan_and_empty():
    with pytest.raises(MeasurementError):
        settling.worst([0.01, float("nan")])
    with pytest.raises(MeasurementError):
        settling.worst([])


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert crossings(time, wave, 0.5, 1) == pytest.approx([1.005], abs=0.01)
    assert crossings(time, wave, 0.5, -1) == pytest.approx([3.005], abs=0.01)


def test_sample_after_falling_edge():
    wave = conversion(NORMAL, 0.3, 10e-9)
    edges, values = samples(wave[0], wave[2], wave[3], VDD / 2)
    assert edges == pytest.approx([1.0005e-6, 2.0005e-6, 3.0005e-6], abs=2e-9)
    assert values == pytest.approx([1.2] * 3, abs=1e-4)


def test_garbled_waveform_fails():
    wave = list(conversion(LONG, 0.45, 80e-9))
    wave[2] = wave[2].copy()
    wave[2][100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        settling.step_error_pct(*wave, VDD / 2)
    with pytest.raises(MeasurementError):
        settling.step_error_pct(wave[0][:-5], *wave[1:], VDD / 2)


# MEMORY
HISTORY = [(0.6e-6 + k * 1e-6, 1.0e-6 + k * 1e-6) for k in range(9)] + [(9.6e-6, 13.6e-6)]


def run_of(steps, phases=HISTORY):
    time, _, held, strobe, _ = conversion(phases, steps, 20e-9)
    return time, held, strobe


def trial_of(steps):
    """A memory run that stops after its ninth sample."""
    return run_of(steps, HISTORY[:9])


def memory_of(trial_steps, reference_steps=[0.45] * 10):
    return settling.memory_v(run_of(reference_steps), trial_of(trial_steps), VDD / 2, VREF)


@pytest.mark.parametrize("memory", [0.2e-3, -0.07e-3])
def test_memory_known(memory):
    trial = [-0.45] * 8 + [0.45 + memory]
    assert memory_of(trial) == pytest.approx(memory, rel=0.01, abs=1e-6)


def test_memory_negative_run():
    reference = [-0.45] * 10
    trial = [0.45] * 8 + [-0.45 - 0.1e-3]
    assert settling.memory_v(run_of(reference), trial_of(trial), VDD / 2, VREF) == pytest.approx(-0.1e-3, rel=0.01)


def test_memory_runs_swapped_fails():
    with pytest.raises(MeasurementError, match="changes sign"):
        settling.memory_v(run_of([-0.45] * 8 + [0.45, 0.45]), trial_of([0.45] * 9), VDD / 2, VREF)


def test_memory_short_history_fails():
    trial = [0.45] * 3 + [-0.45] * 5 + [0.45]
    with pytest.raises(MeasurementError, match="lacks 8 samples"):
        memory_of(trial)


def test_memory_trial_with_long_phase_fails():
    with pytest.raises(MeasurementError, match="one fewer"):
        settling.memory_v(run_of([0.45] * 10), run_of([-0.45] * 8 + [0.45, 0.45]), VDD / 2, VREF)


def test_memory_other_timing_fails():
    shifted = [(start + 5e-9, stop + 5e-9) for start, stop in HISTORY[:9]]
    time, _, held, strobe, _ = conversion(shifted, [-0.45] * 8 + [0.45], 20e-9)
    with pytest.raises(MeasurementError, match="same instants"):
        settling.memory_v(run_of([0.45] * 10), (time, held, strobe), VDD / 2, VREF)


def test_memory_too_few_samples_fails():
    with pytest.raises(MeasurementError, match="needs"):
        settling.memory_v(run_of([0.45] * 10)[:3], (np.array([0.0, 1e-6]), np.zeros(2), np.zeros(2)), VDD / 2, VREF)
