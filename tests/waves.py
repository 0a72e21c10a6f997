"""Synthetic clocked waveforms of the readout with known answers."""

import numpy as np

VDD = 1.8
VREF = 0.9


def square(time, starts, stops):
    """1.8 V where starts[i] <= t < stops[i], with 1 ns edges."""
    level = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        level += np.clip((time - start) / 1e-9, 0, 1) - np.clip((time - stop) / 1e-9, 0, 1)
    return VDD * np.clip(level, 0, 1)


def conversion(phase2, step, tau, final_error=0.0):
    """vout, held, strobe and phase_req over phases 2 of given (start, stop) times.

    step is one value or one for each phase 2.
    Each phase 2 settles exponentially with tau towards VREF + step; vout resets to
    VREF in phase 1. final_error is added to the target of the last phase 2 only."""
    end = phase2[-1][1] + 100e-9
    time = np.arange(0.0, end, 0.5e-9)
    vout = np.full_like(time, VREF)
    held = np.full_like(time, VREF)
    steps = np.broadcast_to(np.asarray(step, dtype=float), (len(phase2),))
    for index, (start, stop) in enumerate(phase2):
        target = steps[index] + (final_error if index == len(phase2) - 1 else 0.0)
        inside = (time >= start) & (time < stop)
        vout[inside] = VREF + target * (1 - np.exp(-(time[inside] - start) / tau))
        sample = VREF + target * (1 - np.exp(-(stop - start) / tau))
        held[time >= stop] = sample
        track = inside
        held[track] = vout[track]
    strobe = square(time, [s for s, _ in phase2], [e for _, e in phase2])
    phase_req = VDD - square(time, [s - 5e-9 for s, _ in phase2], [e - 3e-9 for _, e in phase2])
    return time, vout, held, strobe, phase_req
