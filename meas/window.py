"""Window comparator reads: sampler fit, thresholds from a staircase, expected codes."""

import numpy as np


class WindowError(ValueError):
    pass


def sampler_fit(phases, held):
    """Gain, lag and offset of a sampler from held values at known source phases.

    Fits held = amplitude * sin(phase - lag) + offset and returns amplitude, lag in radians,
    offset and the rms residual.
    """
    phases, held = _vectors(phases, held)
    if len(phases) < 4:
        raise WindowError(f"a sampler fit needs at least four held values, not {len(phases)}")
    basis = np.column_stack([np.sin(phases), np.cos(phases), np.ones_like(phases)])
    if np.linalg.matrix_rank(basis) < 3:
        raise WindowError("the source phases do not span the sine")
    (s, c, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
    residual = float(np.sqrt(np.mean((held - basis @ (s, c, offset)) ** 2)))
    # amplitude * sin(p - lag) = amplitude cos(lag) sin(p) - amplitude sin(lag) cos(p)
    return float(np.hypot(s, c)), float(np.arctan2(-c, s)), float(offset), residual


def threshold(levels, decisions, above=True):
    """Switching level of one latch from held levels and its 0/1 decisions.

    With above set the latch decides 1 above its threshold, otherwise below. The result is the
    midpoint between the two neighbouring levels that decided differently; decisions that are
    not ordered by level, or a staircase that never switches, fail.
    """
    levels, decisions = _vectors(levels, decisions)
    if np.any((decisions != 0) & (decisions != 1)):
        raise WindowError("decisions must be 0 or 1")
    order = np.argsort(levels)
    levels, decisions = levels[order], decisions[order]
    if not above:
        decisions = 1 - decisions
    switched = np.flatnonzero(decisions)
    if len(switched) == 0 or switched[0] == 0:
        raise WindowError("the staircase does not straddle the threshold")
    first = switched[0]
    if not np.all(decisions[first:] == 1):
        raise WindowError("decisions are not ordered by level")
    return float((levels[first - 1] + levels[first]) / 2)


def accepted_codes(value, high, low, guard):
    """Codes a window comparator may give for a held value, with a guard band at each threshold."""
    if not high - low > 2 * guard:
        raise WindowError(f"window {low} to {high} is too narrow for a guard of {guard}")
    if value > high + guard:
        return {1}
    if value >= high - guard:
        return {0, 1}
    if value > low + guard:
        return {0}
    if value >= low - guard:
        return {-1, 0}
    return {-1}


def runs(codes, sign):
    """Number of circular runs of one code value in a sequence."""
    codes = list(codes)
    if not codes:
        return 0
    inside = [code == sign for code in codes]
    if all(inside):
        return 1
    return sum(1 for k in range(len(codes)) if inside[k] and not inside[k - 1])


def single_sine(codes):
    """A circular sequence of window codes that holds exactly one high and one low run."""
    return runs(codes, 1) == 1 and runs(codes, -1) == 1


def _vectors(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise WindowError(f"inputs must be vectors of one length, not {first.shape} and {second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise WindowError("an input holds a value that is not finite")
    return first, second
