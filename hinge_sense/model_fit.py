"""Parameters of the readout model from block runs, and its agreement with the transistors."""

import math

import numpy as np

from .waveform import MeasurementError, check_pairs, check_trace, crossings


def time_constant(time, vout, start, end, upper=1e-1, lower=1e-2):
    """First-order time constant of a step that settles between start and end.

    The error against the value at end is taken relative to the step. The time from its
    last crossing of upper to its last crossing of lower is ln(upper/lower) time constants,
    so slewing and the first kick at the start of the step do not enter. The step must then
    stay within lower for as long again, or the value at end is no settled reference."""
    time, vout = check_trace(time, vout)
    if not 0 < lower < upper < 1:
        raise MeasurementError("error levels must satisfy 0 < lower < upper < 1")
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError("step window lies outside the waveform")
    inside = (time >= start) & (time <= end)
    window_time, window = time[inside], vout[inside]
    if window.size < 10:
        raise MeasurementError("step window holds fewer than 10 points")
    initial = float(np.interp(start, time, vout))
    final = float(np.interp(end, time, vout))
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasurementError(f"step of {step:.3g} V is too small for a time constant")
    error = np.abs(window - final) / abs(step)
    instants = []
    for level in (upper, lower):
        above = np.nonzero(error > level)[0]
        if above.size == 0:
            raise MeasurementError(f"the error never exceeds {level:g} of the step")
        last = above[-1]
        if last + 1 >= error.size:
            raise MeasurementError(f"the step has not settled to {level:g} by the end")
        e0, e1 = error[last], error[last + 1]
        t0, t1 = window_time[last], window_time[last + 1]
        instants.append(t0 + (e0 - level) * (t1 - t0) / (e0 - e1))
    if instants[1] <= instants[0]:
        raise MeasurementError("the error does not fall between the two levels")
    if end - instants[1] < instants[1] - start:
        raise MeasurementError("the step is not held settled for long enough to refer to its end")
    return float((instants[1] - instants[0]) / math.log(upper / lower)), step


def edge_delays(time, phase_req, strobe, threshold, before):
    """Delays of the phase generator in the last full period before the instant before.

    Returns (phase_req falling to strobe rising, phase_req rising to strobe falling, time that
    strobe is high)."""
    request_falls = crossings(time, phase_req, threshold, -1)
    request_rises = crossings(time, phase_req, threshold, 1)
    strobe_rises = crossings(time, strobe, threshold, 1)
    strobe_falls = crossings(time, strobe, threshold, -1)
    falls = request_falls[request_falls < before]
    if falls.size == 0:
        raise MeasurementError("phase_req never falls before the chosen instant")
    fall = falls[-1]
    rises = request_rises[request_rises > fall]
    if rises.size == 0 or rises[0] > before:
        raise MeasurementError("phase_req does not rise again before the chosen instant")
    rise = rises[0]
    opened = strobe_rises[(strobe_rises > fall) & (strobe_rises < rise)]
    closed = strobe_falls[strobe_falls > rise]
    if opened.size != 1 or closed.size == 0:
        raise MeasurementError("strobe does not rise once in phase 2 and fall after it")
    return float(opened[0] - fall), float(closed[0] - rise), float(closed[0] - opened[0])


def effective_time_constant(duration, error_pct):
    """Time constant of a first-order step that leaves error_pct after duration."""
    if not (math.isfinite(duration) and math.isfinite(error_pct)) or duration <= 0:
        raise MeasurementError("effective time constant needs a positive duration")
    if not 0 < error_pct < 100:
        raise MeasurementError(f"settling error of {error_pct:g}% gives no time constant")
    return duration / math.log(100.0 / error_pct)


def open_loop_shape(vout, input_v, zero_v, span_v, least_points=20):
    """Open-loop gain and the shape of the OTA's input against its output move, from a DC sweep.

    input_v is the OTA's differential input, rising with vout. With x = vout - zero_v and e the
    input's change from its value at x = 0, e = (x + k2 x^2 + k3 x^3) / a0 is fitted over
    |x| <= span_v. Returns (a0, k2, k3)."""
    vout, input_v = check_pairs(vout, input_v, 2, "the sweep's output and input")
    steps = np.diff(vout)
    if np.all(steps < 0):
        vout, input_v = vout[::-1], input_v[::-1]
    elif not np.all(steps > 0):
        raise MeasurementError("vout is not monotonic over the sweep")
    if not all(math.isfinite(value) for value in (zero_v, span_v)) or span_v <= 0:
        raise MeasurementError("the fit needs a finite level and a positive span")
    if vout[0] > zero_v - span_v or vout[-1] < zero_v + span_v:
        raise MeasurementError(f"the sweep covers {vout[0]:.3f} to {vout[-1]:.3f} V, not "
                               f"{zero_v - span_v:.3f} to {zero_v + span_v:.3f} V")
    move = vout - zero_v
    error = input_v - np.interp(zero_v, vout, input_v)
    inside = np.abs(move) <= span_v
    if np.count_nonzero(inside) < least_points:
        raise MeasurementError(f"{np.count_nonzero(inside)} points inside the span, fewer than {least_points}")
    x = move[inside]
    basis = np.column_stack([x, x ** 2, x ** 3])
    (first, second, third), *_ = np.linalg.lstsq(basis, error[inside], rcond=None)
    if first <= 0:
        raise MeasurementError(f"input slope of {first:.3g} V/V: the OTA does not invert as wired")
    return 1.0 / first, second / first, third / first


def read_transfer(path):
    """Pairs of dC (fF) and output (V) that the model's testbench writes, a line each."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"model output {path}: {error}") from None
    pairs = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            pair = (float(fields[0]), float(fields[1]))
        except ValueError:
            raise MeasurementError(f"model output {path}, line {number}: '{line}'") from None
        if not all(math.isfinite(value) for value in pair):
            raise MeasurementError(f"model output {path}, line {number}: not finite")
        pairs.append(pair)
    if not pairs:
        raise MeasurementError(f"model output {path} is empty")
    return np.asarray(pairs)


def largest_difference(levels, model_v, transistor_v):
    """Largest |model - transistors| over the steps, and the dC where it lies."""
    levels = np.asarray(levels, dtype=float)
    model_v = np.asarray(model_v, dtype=float)
    transistor_v = np.asarray(transistor_v, dtype=float)
    if not levels.shape == model_v.shape == transistor_v.shape or levels.ndim != 1 or levels.size == 0:
        raise MeasurementError("agreement needs equal arrays of levels and outputs")
    if not (np.all(np.isfinite(model_v)) and np.all(np.isfinite(transistor_v))):
        raise MeasurementError("agreement input holds NaN or infinity")
    difference = np.abs(model_v - transistor_v)
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(levels[worst])
