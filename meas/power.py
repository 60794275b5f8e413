"""Average power of a supply over a time window."""

import numpy as np


def average_power(time, voltage, current, start=None, stop=None):
    """Power delivered by a source over [start, stop] from its ngspice branch current.

    ngspice counts a source's current into its positive terminal, so a supply
    that delivers power reads negative and the power is -mean(v i). The mean is
    weighted by time because the simulator's steps are uneven.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or len(time) < 2 or current.shape != time.shape:
        raise ValueError(f"time and current must be vectors of one length, "
                         f"not {time.shape} and {current.shape}")
    if voltage.ndim != 0 and voltage.shape != time.shape:
        raise ValueError(f"voltage must be a number or a vector as long as time, not {voltage.shape}")
    if not all(np.all(np.isfinite(values)) for values in (time, voltage, current)):
        raise ValueError("a value is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")

    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the run "
                         f"({time[0]:g} to {time[-1]:g} s)")

    power = -voltage * current
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))

    energy = np.sum((p[1:] + p[:-1]) / 2 * np.diff(t))
    return energy / (stop - start)
