"""Effective sampling instants from held voltages of a known sine, and tap instants against their grid."""

import math

import numpy as np


def wrap(value, period):
    """value moved by whole periods into [-period/2, period/2)."""
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    return (value + 0.5 * period) % period - 0.5 * period


def sampling_delay(held, edges, phases, frequency):
    """Delay from the hold edge to the effective sampling instant, and the held amplitude.

    Run i holds held[i] of a sine A sin(2 pi f t + phases[i]) whose hold edge lies at edges[i];
    the delay d is the same in every run, so held[i] = A sin(2 pi f (edges[i] + d) + phases[i]).
    The track path's own phase and the switch's turn-off delay both end up in d. Two runs give
    d and A; three or more also fit a pedestal. d is returned within half a sine period.
    """
    held, edges, phases = (np.asarray(x, dtype=float) for x in (held, edges, phases))
    if not held.shape == edges.shape == phases.shape or held.ndim != 1:
        raise ValueError("held voltages, edges and phases must be vectors of one length")
    if len(held) < 2:
        raise ValueError("an effective sampling instant needs at least two runs")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(edges)) and np.all(np.isfinite(phases))):
        raise ValueError("a held voltage, edge or phase is not finite")
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, not {frequency}")

    omega = 2 * math.pi * frequency
    angle = omega * edges + phases
    columns = [np.cos(angle), np.sin(angle)]
    if len(held) >= 3:
        columns.append(np.ones_like(angle))
    matrix = np.column_stack(columns)
    # runs whose phases differ by nearly 0 or 180 degrees cannot separate sine from cosine
    singular = np.linalg.svd(matrix, compute_uv=False)
    if singular[-1] < 0.3 * singular[0]:
        raise ValueError("the runs' phases are too close to tell the sampling instant")
    solution = np.linalg.lstsq(matrix, held, rcond=None)[0]
    sine, cosine = solution[0], solution[1]
    amplitude = math.hypot(sine, cosine)
    if amplitude == 0:
        raise ValueError("the held voltages carry no sine")
    delay = wrap(math.atan2(sine, cosine) / omega, 1 / frequency)
    return delay, amplitude


def skew(main_instant, aux_instant, period):
    """Main minus aux sampling instant, modulo period (the reference period)."""
    if not (math.isfinite(main_instant) and math.isfinite(aux_instant)):
        raise ValueError("a sampling instant is not finite")
    return wrap(main_instant - aux_instant, period)


def grid_offsets(crossing_times, instants, frequency, phase, falling_times=None):
    """For each instant, how far the last crossing before it lies from the sine's ideal grid.

    The ideal rising crossings of sin(2 pi f t + phase) lie at (2 pi n - phase) / (2 pi f), and
    the falling ones half a period later. The crossing before the instant is taken, because
    switching at the instant itself moves the next. With falling crossings given, the later of
    the two kinds counts, which halves the distance to it, so a buffer kick a cycle earlier is
    not read as the phase at the instant; the falling crossings' median offset from the rising
    ones (a duty error) is removed. A stretched cycle can put the crossing a little more than
    its spacing back, so up to 1.5 spacings are accepted; a missing crossing leaves two.
    """
    period = 1 / frequency
    rising = np.sort(np.asarray(crossing_times, dtype=float))
    kinds = [(rising, wrap_all(rising + phase / (2 * math.pi * frequency), period))]
    spacing = period
    if falling_times is not None:
        falling = np.sort(np.asarray(falling_times, dtype=float))
        if len(rising) == 0 or len(falling) == 0:
            raise ValueError("no rising or no falling crossings")
        shifted = wrap_all(falling + phase / (2 * math.pi * frequency) - 0.5 * period, period)
        duty = wrap(float(np.median(shifted)) - float(np.median(kinds[0][1])), period)
        kinds.append((falling, wrap_all(shifted - duty, period)))
        spacing = 0.5 * period
    offsets = []
    for instant in instants:
        best = None
        for times, kind_offsets in kinds:
            earlier = np.flatnonzero(times <= instant)
            if len(earlier) and (best is None or times[earlier[-1]] > best[0]):
                best = (times[earlier[-1]], kind_offsets[earlier[-1]])
        if best is None or instant - best[0] > 1.5 * spacing:
            raise ValueError(f"no crossing within 1.5 spacings before {instant:.4g} s")
        offsets.append(float(best[1]))
    return offsets


def wrap_all(values, period):
    return (np.asarray(values, dtype=float) + 0.5 * period) % period - 0.5 * period


def tap_errors(instants, spacing):
    """Error of every tap's sampling instant against tap 0 plus k times spacing.

    instants maps the tap number to its effective sampling instant and must hold tap 0.
    """
    if 0 not in instants:
        raise ValueError("tap 0 is missing")
    if not spacing > 0:
        raise ValueError(f"spacing must be positive, not {spacing}")
    errors = {}
    for tap, instant in instants.items():
        if not math.isfinite(instant):
            raise ValueError(f"tap {tap} has no finite sampling instant")
        if tap != 0:
            errors[tap] = instant - instants[0] - tap * spacing
    if not errors:
        raise ValueError("no tap besides tap 0")
    return errors


def worst(errors):
    """The tap with the largest error in size, and that error with its sign."""
    if not errors:
        raise ValueError("no errors to choose from")
    tap = max(errors, key=lambda key: abs(errors[key]))
    return tap, errors[tap]
