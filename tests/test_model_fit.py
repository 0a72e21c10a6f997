import math

import numpy as np
import pytest

from conftest import CASES
from hinge_sense import model_fit
from hinge_sense.waveform import MeasurementError
from waves import VDD, VREF, conversion

LONG = [(0.6e-6, 1.0e-6), (1.6e-6, 2.0e-6), (2.6e-6, 5.6e-6)]


def step_wave(step, tau, slew_ns=0.0):
    """A step from VREF that slews for slew_ns, then settles with tau."""
    time = np.arange(0.0, 3e-6, 0.2e-9)
    start = 0.5e-6
    vout = np.full_like(time, VREF)
    after = time >= start
    elapsed = time[after] - start
    settling = VREF + step * (1 - np.exp(-elapsed / tau))
    if slew_ns:
        ramp = VREF + step * elapsed / (slew_ns * 1e-9)
        settling = np.where(np.abs(ramp - VREF) < np.abs(settling - VREF), ramp, settling)
    vout[after] = settling
    return time, vout, start, time[-1]


# TIME CONSTANT

@pytest.mark.parametrize("step", [0.45, -0.45])
def test_time_constant_of_known_exponential(step):
    tau, measured = model_fit.time_constant(*step_wave(step, 50e-9))
    assert tau == pytest.approx(50e-9, rel=0.01)
    assert measured == pytest.approx(step, rel=1e-3)


def test_time_constant_tells_a_factor_of_two():
    fast, _ = model_fit.time_constant(*step_wave(0.45, 40e-9))
    slow, _ = model_fit.time_constant(*step_wave(0.45, 80e-9))
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_time_constant_ignores_slewing_at_the_start():
    tau, _ = model_fit.time_constant(*step_wave(0.45, 50e-9, slew_ns=60))
    assert tau == pytest.approx(50e-9, rel=0.02)


def test_time_constant_of_unsettled_step_fails():
    time, vout, start, _ = step_wave(0.45, 50e-9)
    with pytest.raises(MeasurementError):
        model_fit.time_constant(time, vout, start, start + 200e-9)


def test_time_constant_of_flat_trace_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasurementError):
        model_fit.time_constant(time, np.full_like(time, VREF), 0.1e-6, 0.9e-6)


def test_time_constant_of_garbled_trace_fails():
    time, vout, start, end = step_wave(0.45, 50e-9)
    vout[4000] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.time_constant(time, vout, start, end)


# PHASE DELAYS

def test_edge_delays_of_known_phases():
    time, _, _, strobe, request = conversion(LONG, 0.45, 50e-9)
    closing, opening, high = model_fit.edge_delays(time, request, strobe, VDD / 2, 2.59e-6)
    assert closing == pytest.approx(5e-9, abs=0.1e-9)
    assert opening == pytest.approx(3e-9, abs=0.1e-9)
    assert high == pytest.approx(400e-9, abs=0.1e-9)


def test_edge_delays_need_a_full_period():
    time, _, _, strobe, request = conversion(LONG, 0.45, 50e-9)
    with pytest.raises(MeasurementError):
        model_fit.edge_delays(time, request, strobe, VDD / 2, 0.7e-6)


def test_edge_delays_fail_with_strobe_outside_phase2():
    time, _, _, strobe, request = conversion(LONG, 0.45, 50e-9)
    with pytest.raises(MeasurementError):
        model_fit.edge_delays(time, request, VDD - strobe, VDD / 2, 2.59e-6)


def test_effective_time_constant_of_known_error():
    tau = model_fit.effective_time_constant(400e-9, 100 * math.exp(-8))
    assert tau == pytest.approx(50e-9)


def test_effective_time_constant_grows_with_the_error():
    small = model_fit.effective_time_constant(400e-9, 0.01)
    large = model_fit.effective_time_constant(400e-9, 0.1)
    assert large > small


@pytest.mark.parametrize("error_pct", [0.0, -0.1, 100.0, math.nan])
def test_effective_time_constant_of_impossible_error_fails(error_pct):
    with pytest.raises(MeasurementError):
        model_fit.effective_time_constant(400e-9, error_pct)


# OPEN-LOOP SHAPE

def open_loop_sweep(a0=5000.0, k2=0.1, k3=-0.3, zero=0.899, offset=1.2e-3, points=201):
    """A DC sweep whose input follows (x + k2 x^2 + k3 x^3) / a0 exactly."""
    move = np.linspace(-0.6, 0.6, points)
    return zero + move, offset + (move + k2 * move ** 2 + k3 * move ** 3) / a0


def test_open_loop_shape_of_known_sweep():
    a0, k2, k3 = model_fit.open_loop_shape(*open_loop_sweep(), 0.899, 0.5)
    assert a0 == pytest.approx(5000.0, rel=1e-6)
    assert k2 == pytest.approx(0.1, abs=1e-6)
    assert k3 == pytest.approx(-0.3, abs=1e-6)


def test_open_loop_shape_tells_half_the_gain():
    a0, _, _ = model_fit.open_loop_shape(*open_loop_sweep(a0=2500.0), 0.899, 0.5)
    assert a0 == pytest.approx(2500.0, rel=1e-6)


def test_open_loop_shape_keeps_the_signs():
    _, k2, k3 = model_fit.open_loop_shape(*open_loop_sweep(k2=-0.1, k3=0.3), 0.899, 0.5)
    assert k2 == pytest.approx(-0.1, abs=1e-6)
    assert k3 == pytest.approx(0.3, abs=1e-6)


def test_open_loop_shape_of_falling_sweep():
    vout, input_v = open_loop_sweep()
    assert model_fit.open_loop_shape(vout[::-1], input_v[::-1], 0.899, 0.5) == pytest.approx(
        model_fit.open_loop_shape(vout, input_v, 0.899, 0.5))


def test_open_loop_shape_about_the_level_given():
    # The same curve read about another level has another shape: the level is not ignored.
    _, k2, _ = model_fit.open_loop_shape(*open_loop_sweep(zero=0.95), 0.899, 0.5)
    assert k2 != pytest.approx(0.1, abs=1e-3)


def test_open_loop_shape_of_inverted_input_fails():
    vout, input_v = open_loop_sweep()
    with pytest.raises(MeasurementError, match="invert"):
        model_fit.open_loop_shape(vout, -input_v, 0.899, 0.5)


def test_open_loop_shape_of_short_sweep_fails():
    vout, input_v = open_loop_sweep()
    inside = vout < 1.3
    with pytest.raises(MeasurementError, match="covers"):
        model_fit.open_loop_shape(vout[inside], input_v[inside], 0.899, 0.5)


def test_open_loop_shape_of_garbled_sweep_fails():
    vout, input_v = open_loop_sweep()
    input_v[50] = math.nan
    with pytest.raises(MeasurementError):
        model_fit.open_loop_shape(vout, input_v, 0.899, 0.5)
    vout, input_v = open_loop_sweep()
    vout[[10, 11]] = vout[[11, 10]]
    with pytest.raises(MeasurementError, match="monotonic"):
        model_fit.open_loop_shape(vout, input_v, 0.899, 0.5)


# MODEL OUTPUT

def test_transfer_file_is_read():
    pairs = model_fit.read_transfer(CASES / "model/transfer_good.txt")
    assert pairs.shape == (3, 2)
    assert pairs[0, 0] == -100.0
    assert pairs[2, 1] == pytest.approx(1.34788)


@pytest.mark.parametrize("name", ["transfer_garbled.txt", "transfer_empty.txt", "transfer_missing.txt"])
def test_bad_transfer_file_fails(name):
    with pytest.raises(MeasurementError):
        model_fit.read_transfer(CASES / "model" / name)


# AGREEMENT

def test_largest_difference_in_both_orders():
    levels = [-100.0, 0.0, 100.0]
    first = model_fit.largest_difference(levels, [0.450, 0.900, 1.350], [0.451, 0.897, 1.350])
    second = model_fit.largest_difference(levels, [0.451, 0.897, 1.350], [0.450, 0.900, 1.350])
    assert first == pytest.approx((0.003, 0.0))
    assert second == pytest.approx((0.003, 0.0))


def test_largest_difference_picks_the_worst_end():
    levels = [-100.0, 0.0, 100.0]
    low = model_fit.largest_difference(levels, [0.455, 0.9, 1.35], [0.450, 0.9, 1.348])
    high = model_fit.largest_difference(levels, [0.452, 0.9, 1.35], [0.450, 0.9, 1.345])
    assert low == pytest.approx((0.005, -100.0))
    assert high == pytest.approx((0.005, 100.0))


def test_largest_difference_of_short_sweep_fails():
    with pytest.raises(MeasurementError):
        model_fit.largest_difference([-100.0, 100.0], [0.45, 1.35], [0.45])


def test_largest_difference_of_nan_fails():
    with pytest.raises(MeasurementError):
        model_fit.largest_difference([-100.0, 100.0], [0.45, math.nan], [0.45, 1.35])


# DECK PARAMETERS

@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    path = tmp_path / "bench.sp"
    path.write_text("bench: title\n.include ../circuit/x.spice\n.param memory_run=1\n.param dc_ff=100\n.end\n")
    return path


def test_compose_sets_a_parameter(deck):
    from hinge_sense import model_bench
    text = model_bench.compose(deck, deck.parent, {"memory_run": 0})
    assert ".param memory_run=0" in text and ".param memory_run=1" not in text
    assert ".param dc_ff=100" in text and "../circuit/x.spice" not in text


def test_compose_fails_on_a_missing_parameter(deck):
    from hinge_sense import model_bench
    with pytest.raises(MeasurementError, match="memory_runs"):
        model_bench.compose(deck, deck.parent, {"memory_runs": 0})
