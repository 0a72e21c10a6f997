"""Output beyond full scale, and the samples it takes to come back."""

import dataclasses

import numpy as np

from .waveform import MeasurementError, check_pairs

LEVEL_MATCH_FF = 0.5        # levels closer than this are one level


@dataclasses.dataclass
class Burst:
    first: int              # index of its first sample
    levels: np.ndarray      # dC of its samples, fF
    recovery: int           # in-range samples after it up to the first one back within tolerance
    reference: float        # in-range value it is judged against, V
    errors: np.ndarray      # in-range samples after it less the reference, V


def runs(flags):
    """(first, last) indices of each run of true values."""
    flags = np.asarray(flags, dtype=bool)
    edges = np.diff(np.concatenate(([False], flags, [False])).astype(int))
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1))


def same_level(a, b):
    return abs(a - b) < LEVEL_MATCH_FF


def references(levels, values, before):
    """Last value at each in-range level among the samples ahead of index before."""
    found = {}
    for level, value in zip(levels[:before], values[:before]):
        key = next((known for known in found if same_level(known, level)), level)
        found[key] = value
    return found


def bursts(levels, values, full_scale_ff, vref, tolerance_pct):
    """Each run of samples beyond full scale, with its recovery.

    A run's recovery is counted on the in-range samples that follow it, which must share one
    level. Their reference is the last sample at that level before the first overrange sample,
    and the tolerance is tolerance_pct of full scale, taken from that reference's distance from
    vref. A recovery of 1 means the first in-range sample is already within tolerance, and
    every later one up to the next run stays there."""
    levels, values = check_pairs(levels, values, 3, "levels and values")
    if full_scale_ff <= 0:
        raise MeasurementError(f"full scale of {full_scale_ff:g} fF")
    over = np.abs(levels) > full_scale_ff + LEVEL_MATCH_FF
    found = runs(over)
    if not found:
        raise MeasurementError("no sample lies beyond full scale")
    known = references(levels, values, found[0][0])
    result = []
    for index, (first, last) in enumerate(found):
        end = found[index + 1][0] if index + 1 < len(found) else levels.size
        after = np.arange(last + 1, end)
        if after.size == 0:
            raise MeasurementError(f"no in-range sample follows the overrange at sample {first}")
        level = levels[after[0]]
        if not all(same_level(level, other) for other in levels[after]):
            raise MeasurementError(f"the samples after sample {last} are at more than one level")
        key = next((known_level for known_level in known if same_level(known_level, level)), None)
        if key is None:
            raise MeasurementError(f"no sample at {level:g} fF before the first overrange")
        reference = known[key]
        span = abs(reference - vref) * full_scale_ff / abs(level) if abs(level) >= 1 else 0.0
        if span < 1e-3:
            raise MeasurementError(f"the in-range level of {level:g} fF is too close to zero to scale from")
        errors = values[after] - reference
        inside = np.abs(errors) <= tolerance_pct / 100.0 * span
        if not inside[-1]:
            raise MeasurementError(f"not back within {tolerance_pct:g}% of full scale by sample {after[-1]}")
        outside = np.nonzero(~inside)[0]
        recovery = 1 if outside.size == 0 else int(outside[-1]) + 2
        result.append(Burst(int(first), levels[first:last + 1], recovery, float(reference), errors))
    return result


def worst(recoveries):
    """Most samples to recover; fails on an empty list."""
    counts = list(recoveries)
    if not counts:
        raise MeasurementError("no recovery to take the worst of")
    return max(counts)


def sign_word(level):
    return "pos" if level > 0 else "neg"


def figures(levels, values, tracked, full_scale_ff, vref, tolerance_pct):
    """Held and tracked output at the first sample of each overrange level, and the recoveries.

    Outputs are vout_SIGN_LEVEL_v (at strobe's fall) and held_SIGN_LEVEL_v; recoveries are
    recovery_SIGN_LENGTH_samples for each run and recovery_samples for the worst."""
    found = bursts(levels, values, full_scale_ff, vref, tolerance_pct)
    tracked = np.asarray(tracked, dtype=float)
    if tracked.shape != np.shape(values) or not np.all(np.isfinite(tracked)):
        raise MeasurementError("vout at strobe's fall must match the held samples")
    result = {}
    for burst in found:
        if len({sign_word(level) for level in burst.levels}) != 1:
            raise MeasurementError(f"the overrange at sample {burst.first} changes sign")
        for offset, level in enumerate(burst.levels):
            name = f"{sign_word(level)}_{abs(level):.0f}"
            if f"held_{name}_v" not in result:
                result[f"vout_{name}_v"] = float(tracked[burst.first + offset])
                result[f"held_{name}_v"] = float(values[burst.first + offset])
        name = f"recovery_{sign_word(burst.levels[0])}_{burst.levels.size}_samples"
        if name in result:
            raise MeasurementError(f"two overranges give {name}")
        result[name] = burst.recovery
    result["recovery_samples"] = worst(burst.recovery for burst in found)
    return result
