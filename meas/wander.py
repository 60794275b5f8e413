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


def _fit_tracked(time, tracked, hold_time, frequency, periods, guard):
    """Sinusoid and offset fitted to the tracked voltage before hold_time: a, b, offset, amplitude."""
    stop = hold_time - guard
    inside = (time >= stop - periods / frequency) & (time <= stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise ValueError(f"too few points to fit the tracked voltage before {hold_time:g} s")
    t = time[inside] - hold_time
    v = tracked[inside]
    if not np.all(np.isfinite(v)):
        raise ValueError("tracked voltage holds a value that is not finite")

    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.sin(omega * t), np.cos(omega * t), np.ones_like(t)))
    (a, b, offset), *_ = np.linalg.lstsq(basis, v, rcond=None)
    amplitude = float(np.hypot(a, b))
    if amplitude <= 1e-6:
        raise ValueError("the tracked voltage does not swing")
    return a, b, offset, amplitude


def tracked_phase(time, tracked, hold_time, frequency, periods=2, guard=20e-12):
    """Phase in degrees at hold_time of the sinusoid a track-and-hold tracked, from its rising zero crossing.

    The tracked voltage is fitted with a sinusoid of the given frequency and an offset over
    `periods` periods ending `guard` before hold_time. Returns the phase and the amplitude.
    """
    time = np.asarray(time, dtype=float)
    tracked = np.asarray(tracked, dtype=float)
    if time.ndim != 1 or tracked.shape != time.shape:
        raise ValueError("time and tracked voltage must be vectors of one length")
    if not (frequency > 0 and np.isfinite(hold_time)):
        raise ValueError("the hold time must be finite and the frequency positive")

    a, b, offset, amplitude = _fit_tracked(time, tracked, hold_time, frequency, periods, guard)
    zero = np.arcsin(np.clip(-offset / amplitude, -1.0, 1.0))
    phase = (np.degrees(np.arctan2(b, a) - zero) + 180.0) % 360.0 - 180.0
    return float(phase), amplitude


def hold_response(phases, held, least_spread=8.0):
    """Gain and lag of held = gain sin(phase - lag), fitted over samples at different tracked phases.

    The lag, in degrees, is the tracked phase at which the sampler holds zero.
    """
    phases = np.radians(np.asarray(phases, dtype=float))
    held = np.asarray(held, dtype=float)
    if phases.ndim != 1 or held.shape != phases.shape or len(phases) < 2:
        raise ValueError("at least two samples, each with a phase and a held voltage, are needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(held))):
        raise ValueError("a phase or held voltage is not finite")
    centred = np.angle(np.exp(1j * (phases - np.angle(np.mean(np.exp(1j * phases))))))
    if np.degrees(np.ptp(centred)) < least_spread:
        raise ValueError(f"the samples span less than {least_spread} degrees of phase")

    basis = np.column_stack((np.sin(phases), np.cos(phases)))
    (p, q), *_ = np.linalg.lstsq(basis, held, rcond=None)
    return float(np.hypot(p, q)), float(np.degrees(np.arctan2(-q, p)))


def sample_phase(time, tracked, hold_time, held, frequency, lag=60e-12, periods=2, guard=20e-12):
    """Phase in degrees of a track-and-hold's sample against the point where it would hold zero.

    The tracked voltage is fitted with a sinusoid of the given frequency over `periods` periods
    ending `guard` before the hold command at hold_time. The sampling instant is where that fit
    equals the held voltage, on the side nearest hold_time + lag. Zero phase is the fit's rising
    crossing of zero, so a sample taken after that crossing reads positive. Returns the phase,
    the fitted amplitude and the sample's delay after hold_time.
    """
    time = np.asarray(time, dtype=float)
    tracked = np.asarray(tracked, dtype=float)
    if time.ndim != 1 or tracked.shape != time.shape:
        raise ValueError("time and tracked voltage must be vectors of one length")
    if not (frequency > 0 and np.isfinite(held) and np.isfinite(hold_time)):
        raise ValueError("frequency, hold time and held voltage must be finite, the frequency positive")

    a, b, offset, amplitude = _fit_tracked(time, tracked, hold_time, frequency, periods, guard)
    omega = 2 * np.pi * frequency
    start = np.arctan2(b, a)

    # Fit phase where the fit equals the held voltage: one rising and one falling candidate.
    rising = np.arcsin(np.clip((held - offset) / amplitude, -1.0, 1.0))
    expected = start + omega * lag
    candidates = []
    for base in (rising, np.pi - rising):
        turns = np.round((expected - base) / (2 * np.pi))
        candidates.append(base + 2 * np.pi * turns)
    sample = min(candidates, key=lambda psi: abs(psi - expected))

    zero = np.arcsin(np.clip(-offset / amplitude, -1.0, 1.0))
    phase = np.degrees(sample - zero)
    phase = (phase + 180.0) % 360.0 - 180.0
    return float(phase), amplitude, float((sample - start) / omega)
