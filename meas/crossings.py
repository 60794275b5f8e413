"""Level crossings and frequency of sampled waveforms."""

import numpy as np

EDGES = ("rising", "falling", "both")


def crossings(time, signal, level=0.0, edge="rising"):
    """Times at which signal crosses level, linearly interpolated between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    time, signal = _checked(time, signal)

    # A sample exactly on the level counts as low, so a waveform that passes
    # through it gives one crossing, not two.
    above = signal - level > 0
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rising":
        selected = rising
    elif edge == "falling":
        selected = falling
    else:
        selected = rising | falling

    k = np.flatnonzero(selected)
    before = signal[k] - level
    after = signal[k + 1] - level
    return time[k] + (time[k + 1] - time[k]) * before / (before - after)


def frequency(time, signal, start=None, stop=None, level=0.0):
    """Periods over the time between the first and last rising crossing in [start, stop]."""
    times = crossings(time, signal, level, "rising")
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    if len(times) < 2:
        raise ValueError(f"fewer than two rising crossings of {level} in the span")
    return (len(times) - 1) / (times[-1] - times[0])


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time and signal must be vectors of one length, "
                         f"not {time.shape} and {signal.shape}")
    if len(time) < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, signal
