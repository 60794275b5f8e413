"""Effective sampling instants from held voltages of a known sine, and tap instants against their grid."""

import math

import numpy as np

from meas.crossings import crossings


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


# two runs of the skew deck

def wave(data, name):
    if name not in data:
        raise ValueError(f"the run holds no {name}")
    return np.asarray(data[name], dtype=float)


def edge_near(time, signal, level, edge, start, stop):
    """The one crossing of level between start and stop."""
    found = crossings(time, signal, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if len(found) != 1:
        raise ValueError(f"expected one {edge} crossing between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                         f"found {len(found)}")
    return float(found[0])


def value_at(time, signal, t):
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"{t * 1e9:.3f} ns lies outside the run")
    return float(np.interp(t, time, signal))


def read_run(data, vdd, taps, tap_spacing, held_read):
    """Hold edges and held voltages of both samplers, tap edges and the buffer's crossings of one run.

    The aux ring must hold tap 0 alone at the tap-0 edge. Every tap whose edge falls 0.3 ns or
    more before the end of the run is read."""
    time = wave(data, "time")
    half = 0.5 * vdd
    first_ref = edge_near(time, wave(data, "v(ref)"), half, "rising", 0, 4e-9)
    tap0 = edge_near(time, wave(data, "v(tap0)"), half, "rising", first_ref, first_ref + 2e-9)
    tap16 = crossings(time, wave(data, "v(xdll.tap16)"), half, "rising")
    if len(tap16) == 0:
        raise ValueError("tap16 never rises")
    main_edge = edge_near(time, wave(data, "v(trk_n)"), half, "rising", first_ref, tap0 + 1.0e-9)
    aux_edge = edge_near(time, wave(data, "v(xaux.sampler_on)"), half, "falling", tap0 - 0.1e-9, tap0 + 1.0e-9)
    control = wave(data, "v(xdll.vctl)")
    run = {
        "ref": first_ref,
        "tap0": tap0,
        "start_mismatch": float(tap16[0] - tap0),
        "line": float(tap16[-1] - tap0) if tap16[-1] > tap0 + 0.5 * taps * tap_spacing else math.nan,
        "main_edge": main_edge,
        "aux_edge": aux_edge,
        "main_held": value_at(time, wave(data, "v(hold_p)") - wave(data, "v(hold_n)"), main_edge + held_read),
        "aux_held": value_at(time, wave(data, "v(xaux.comp_p)") - wave(data, "v(xaux.comp_n)"),
                             aux_edge + held_read),
        "vctl_start": float(control[0]),
        "vctl_end": float(control[-1]),
        "stop": float(time[-1]),
    }
    selected = [value_at(time, wave(data, f"v(xaux.sel{k})"), tap0) > half for k in (0, 1, taps - 1)]
    if selected != [True, False, False]:
        raise ValueError(f"the aux ring does not hold tap 0 alone (sel0, sel1, sel{taps - 1} = {selected})")

    buffer = wave(data, "v(vbuf_p)") - wave(data, "v(vbuf_n)")
    run["buffer"] = crossings(time, buffer, 0.0, "rising")
    run["buffer_falling"] = crossings(time, buffer, 0.0, "falling")
    run["buffer_peak"] = float(np.max(np.abs(buffer[time > tap0])))
    run["taps"] = {0: tap0}
    for tap in range(1, taps):
        expected = tap0 + tap * tap_spacing
        if expected + 0.3e-9 <= time[-1]:
            run["taps"][tap] = edge_near(time, wave(data, f"v(tap{tap})"), half, "rising",
                                         expected - 0.3e-9, expected + 0.3e-9)
    return run


def run_figures(in_phase, quadrature, frequency, ref_period, taps):
    """Sampling skew and every tap's sampling instant error from the in-phase and quadrature runs.

    Each run carries its drive phase in radians under "phase". The skew is the main sampling
    instant minus the aux tap-0 instant, modulo ref_period. A tap's instant is its pin edge plus
    the aux path measured at tap 0, moved by the buffer's own phase error at that instant.
    """
    ordered = [in_phase, quadrature]
    phases = [run["phase"] for run in ordered]
    samplers = {}
    for sampler in ("main", "aux"):
        delay, amplitude = sampling_delay([run[f"{sampler}_held"] for run in ordered],
                                          [run[f"{sampler}_edge"] for run in ordered], phases, frequency)
        edge = in_phase[f"{sampler}_edge"]
        samplers[sampler] = {"edge": edge, "delay": delay, "amplitude": amplitude, "instant": edge + delay}
    sampling_skew = skew(samplers["main"]["instant"], samplers["aux"]["instant"], ref_period)

    if len(in_phase["taps"]) != taps:
        raise ValueError(f"the in-phase run shows {len(in_phase['taps'])} of {taps} tap edges")
    path = samplers["aux"]["instant"] - in_phase["tap0"]
    nominal = [in_phase["taps"][tap] + path for tap in range(taps)]
    offsets = grid_offsets(in_phase["buffer"], nominal, frequency, in_phase["phase"], in_phase["buffer_falling"])
    buffer = [wrap(offset - offsets[0], 1 / frequency) for offset in offsets]
    instants = {tap: nominal[tap] + buffer[tap] for tap in range(taps)}
    spacing = ref_period / taps
    errors = tap_errors(instants, spacing)
    worst_tap, worst_error = worst(errors)
    return {
        "samplers": samplers,
        "sampling_skew_s": sampling_skew,
        "pins": {tap: in_phase["taps"][tap] - in_phase["tap0"] - tap * spacing for tap in range(taps)},
        "buffer": dict(enumerate(buffer)),
        "tap_errors": errors,
        "worst_tap": worst_tap,
        "worst_tap_error_s": worst_error,
    }
