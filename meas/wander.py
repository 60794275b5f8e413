"""Phase of crossings against the reference's frequency grid, lock wander and settling."""

import numpy as np


def grid_phases(crossing_times, reference_edges, ratio=32):
    """Crossings inside whole reference cycles, and their phase in degrees (0 to 360).

    The grid has ratio points a reference cycle, one on each reference edge,
    and the phase is how far a crossing lags the grid point before it.
    """
    times = _vector(crossing_times, "crossing times")
    edges = _vector(reference_edges, "reference edges")
    if not (isinstance(ratio, (int, np.integer)) and ratio >= 1):
        raise ValueError(f"ratio must be a positive integer, not {ratio!r}")
    if len(edges) < 2:
        raise ValueError("at least two reference edges are needed")

    # Mixed rising and falling edges, or a lost edge, show up as uneven periods.
    reference_period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if reference_period <= 0 or np.any(np.abs(np.diff(edges) - reference_period) > 0.01 * reference_period):
        raise ValueError("reference edges are not evenly spaced in time")
    grid_period = reference_period / ratio

    times = times[(times >= edges[0]) & (times < edges[-1])]
    preceding = edges[np.searchsorted(edges, times, side="right") - 1]
    phases = 360.0 * np.mod((times - preceding) / grid_period, 1.0)
    return times, phases


def about_mean(phases):
    """Phases moved by whole turns to within half a turn of their circular mean, and that mean."""
    radians = np.radians(phases)
    mean = np.degrees(np.arctan2(np.mean(np.sin(radians)), np.mean(np.cos(radians)))) % 360.0
    return mean + np.mod(phases - mean + 180.0, 360.0) - 180.0, mean


def lock_window(crossing_times, reference_edges, ratio=32, cycles=10):
    """Peak-to-peak and mean phase, and the crossing count, over the last cycles reference cycles.

    A signal at a sub-multiple of the grid frequency also reads as locked,
    so the bench must check the count as well.
    """
    edges = _vector(reference_edges, "reference edges")
    if len(edges) < cycles + 1:
        raise ValueError(f"{cycles} reference cycles need {cycles + 1} edges, got {len(edges)}")

    times, phases = grid_phases(crossing_times, edges, ratio)
    phases = phases[times >= edges[-1 - cycles]]
    if len(phases) == 0:
        raise ValueError(f"no crossings in the last {cycles} reference cycles")

    unwrapped, mean = about_mean(phases)
    return {
        "wander_deg": unwrapped.max() - unwrapped.min(),
        "phase_deg": mean,
        "crossings": len(phases),
    }


def lock_wander(crossing_times, reference_edges, ratio=32, cycles=10):
    return lock_window(crossing_times, reference_edges, ratio, cycles)["wander_deg"]


def settling_time(crossing_times, reference_edges, bound_deg, ratio=32, cycles=10):
    """First crossing from which the peak-to-peak phase up to the end stays within bound_deg.

    None when the last `cycles` reference cycles alone exceed the bound.
    """
    edges = _vector(reference_edges, "reference edges")
    final = lock_window(crossing_times, edges, ratio, cycles)["phase_deg"]
    times, phases = grid_phases(crossing_times, edges, ratio)
    unwrapped = final + np.mod(phases - final + 180.0, 360.0) - 180.0

    highest = np.maximum.accumulate(unwrapped[::-1])[::-1]
    lowest = np.minimum.accumulate(unwrapped[::-1])[::-1]
    first = np.flatnonzero(highest - lowest <= bound_deg)[0]
    window_start = np.flatnonzero(times >= edges[-1 - cycles])[0]
    if first > window_start:
        return None
    return times[first]


def _vector(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be a vector")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} hold a value that is not finite")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return values
