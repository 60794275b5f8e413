"""Phase noise of the locked loop by source, and the jitter they integrate to."""

import math

import numpy as np

from model.params import REF_HZ, ParameterError

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 50e6)


def sampled_white(variance, ref_hz=REF_HZ):
    """One-sided density of a white sequence taken once a reference cycle."""
    return 2 * variance / ref_hz


def integrate(freq_hz, density, low_hz=BAND_HZ[0], high_hz=BAND_HZ[1]):
    """Integral of a one-sided density between two frequencies, log-log interpolated."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    density = np.broadcast_to(np.asarray(density, dtype=float), freq_hz.shape)
    if freq_hz[0] > low_hz * (1 + 1e-9) or freq_hz[-1] < high_hz * (1 - 1e-9):
        raise ParameterError(f"density given from {freq_hz[0]:g} to {freq_hz[-1]:g} Hz does not cover "
                             f"{low_hz:g} to {high_hz:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ParameterError("a noise density is negative or not a number")
    grid = np.clip(np.logspace(math.log10(low_hz), math.log10(high_hz), 2000), freq_hz[0], freq_hz[-1])
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(freq_hz), np.log(floor)))
    return float(np.trapezoid(values, grid))


def jitter_s(phase_variance_rad2, carrier_hz):
    return math.sqrt(phase_variance_rad2) / (2 * math.pi * carrier_hz)


def timing_density(freq_hz, input_density, output_density, slew_v_per_s, ref_hz=REF_HZ):
    """Timing noise of an edge, one-sided s^2/Hz, from a stage's .noise at its switching point.

    Slow noise moves the threshold, so the edge moves by the input-referred noise over the input
    slew. Noise above half the reference, cut by the stage's own response, lands on each edge
    once and folds into the band as a white sequence.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if not slew_v_per_s > 0:
        raise ParameterError(f"edge slew {slew_v_per_s!r} V/s must be positive")
    gain_sq = output_density[0] / input_density[0]
    above = freq_hz >= ref_hz / 2
    if above.sum() < 2:
        raise ParameterError("the stage's noise run stops below half the reference")
    folded = np.trapezoid(output_density[above], freq_hz[above]) / gain_sq / slew_v_per_s ** 2
    return input_density / slew_v_per_s ** 2 + sampled_white(folded, ref_hz)


def isf_from_kicks(kick_s, crossings_s, charge_c, before=8, settle=3, after=8):
    """Impulse sensitivity h(theta) in rad/C from small charge kicks into the tank.

    Each kick's phase step is the jump at the kick between straight-line fits of the rising
    crossings before it and after the tank amplitude has settled. theta is the kick's phase
    after the rising zero crossing of the tank's differential voltage.
    """
    crossings_s = np.asarray(crossings_s, dtype=float)
    thetas, steps = [], []
    for kick in kick_s:
        earlier = crossings_s[crossings_s < kick][-before:]
        later = crossings_s[crossings_s > kick][settle:settle + after]
        if len(earlier) < before or len(later) < after:
            raise ParameterError(f"too few oscillator crossings around the kick at {kick:g} s")
        index_early = np.arange(before)
        first_late = np.searchsorted(crossings_s, later[0])
        first_early = np.searchsorted(crossings_s, earlier[0])
        index_late = np.arange(after) + (first_late - first_early)
        slope_b, start_b = np.polyfit(index_early, earlier, 1)
        slope_a, start_a = np.polyfit(index_late, later, 1)
        cycles_before = (kick - start_b) / slope_b
        cycles_after = (kick - start_a) / slope_a
        thetas.append(2 * math.pi * (cycles_before % 1.0))
        steps.append(2 * math.pi * (cycles_after - cycles_before))
    order = np.argsort(thetas)
    return np.asarray(thetas)[order], np.asarray(steps)[order] / charge_c


def isf_at(thetas, sensitivity, at):
    """Periodic interpolation of h(theta)."""
    return np.interp(np.mod(at, 2 * math.pi), thetas, sensitivity, period=2 * math.pi)


def cyclostationary(thetas, sensitivity, point_thetas, white_a2, flicker_a2):
    """Effective noise of the tank over the cycle's bias points, in rad^2/s.

    white_a2 holds each point's white current density and flicker_a2 (points by frequency)
    its excess at low frequency. White noise counts as the mean of h^2 S over the points.
    Slow noise is taken as stationary at its mean over the points and sees only the mean of h:
    the .noise runs give each point's total, not each device's own share with its sign, so a
    per-device noise modulation cannot be formed from them.
    """
    h = isf_at(thetas, sensitivity, np.asarray(point_thetas, dtype=float))
    white = float(np.mean(h ** 2 * np.asarray(white_a2, dtype=float)))
    flicker = float(np.mean(sensitivity)) ** 2 * np.mean(np.maximum(np.asarray(flicker_a2, dtype=float), 0), axis=0)
    return white, flicker


def oscillator_density(freq_hz, white_rad2_per_s, flicker_rad2_per_s):
    """Free-running phase density, one-sided rad^2/Hz."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    return (white_rad2_per_s + np.asarray(flicker_rad2_per_s)) / (2 * math.pi * freq_hz) ** 2


def plot_sources(freq_hz, sources, path, title):
    """Single-sideband phase noise of each source and their sum, in dBc/Hz."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    total = sum(sources.values())
    for name, density in sources.items():
        axes.semilogx(freq_hz, 10 * np.log10(np.maximum(density, 1e-30) / 2), label=name)
    axes.semilogx(freq_hz, 10 * np.log10(total / 2), "k", linewidth=2, label="sum")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.set_ylim(max(-180, 10 * np.log10(total.min() / 2) - 40), 10 * np.log10(total.max() / 2) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def isf_fit(thetas, sensitivity, harmonics=3, spread=4.0, points=64):
    """Fourier fit of h(theta) up to `harmonics`, dropping kicks far off the fit.

    A kick that lands where the circuit switches can give a step several times any other;
    points more than `spread` median deviations off the first fit are left out of the second.
    Returns h from the fit on an even grid of `points` thetas, that grid, and a mask of the kicks kept.
    """
    thetas = np.asarray(thetas, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    columns = [np.ones_like(thetas)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * thetas), np.sin(n * thetas)]
    basis = np.column_stack(columns)
    if len(thetas) < 2 * len(columns):
        raise ParameterError(f"{len(thetas)} kicks are too few for a fit of {harmonics} harmonics")
    kept = np.ones(len(thetas), dtype=bool)
    for _ in range(2):
        coefficients, *_ = np.linalg.lstsq(basis[kept], sensitivity[kept], rcond=None)
        residual = sensitivity - basis @ coefficients
        deviation = np.median(np.abs(residual[kept])) or np.finfo(float).tiny
        kept = np.abs(residual) <= spread * deviation * 1.4826
    if kept.sum() < 2 * len(columns):
        raise ParameterError("too many kicks lie off the sensitivity fit")
    coefficients, *_ = np.linalg.lstsq(basis[kept], sensitivity[kept], rcond=None)
    grid = 2 * math.pi * np.arange(points) / points
    grid_columns = [np.ones_like(grid)]
    for n in range(1, harmonics + 1):
        grid_columns += [np.cos(n * grid), np.sin(n * grid)]
    return np.column_stack(grid_columns) @ coefficients, grid, kept


def gated_density(freq_hz, noise_freq_hz, current_density, pulse_s, ref_hz=REF_HZ):
    """Mean current density, one-sided A^2/Hz, of a noise current that reaches the filter only
    during a pulse of pulse_s once a reference cycle.

    Slow noise passes scaled by the duty cycle. Noise above half the reference, weighted by the
    pulse's spectrum, lands once a cycle as a white charge error.
    """
    noise_freq_hz = np.asarray(noise_freq_hz, dtype=float)
    current_density = np.asarray(current_density, dtype=float)
    duty = pulse_s * ref_hz
    above = noise_freq_hz >= ref_hz / 2
    if above.sum() < 2 or noise_freq_hz[-1] < 10 / pulse_s:
        raise ParameterError("the pump noise run stops too low to fold its wideband noise")
    weight = (pulse_s * np.sinc(noise_freq_hz[above] * pulse_s)) ** 2
    charge_variance = np.trapezoid(current_density[above] * weight, noise_freq_hz[above])
    slow = duty ** 2 * np.interp(freq_hz, noise_freq_hz, current_density)
    return slow + ref_hz ** 2 * sampled_white(charge_variance, ref_hz)
