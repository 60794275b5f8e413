"""Readers and fits for the block runs of the model bench."""

import math

import numpy as np
from scipy import optimize

from model.params import CODES, Band, ParameterError


def read_rows(path, columns):
    """Rows of numbers with exactly `columns` fields each; anything else stops the fit."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ParameterError(f"{path} line {number}: {len(fields)} fields, {columns} expected: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ParameterError(f"{path} line {number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path} line {number}: not a finite number in {line!r}")
        rows.append(values)
    if not rows:
        raise ParameterError(f"{path} holds no data")
    return np.array(rows)


def read_spectrum(path):
    """ngspice wrdata output of one or more vectors against frequency: frequency, then each vector."""
    rows = read_rows_any(path)
    freq = rows[:, 0]
    values = rows[:, 1::2]
    if np.any(np.diff(freq) <= 0):
        raise ParameterError(f"{path}: frequency does not rise")
    return freq, values


def read_rows_any(path):
    try:
        first = next(line for line in open(path) if line.split())
    except (OSError, StopIteration):
        raise ParameterError(f"{path} is missing or empty") from None
    return read_rows(path, len(first.split()))


def bands_from_rows(rows):
    """Tuning curves from rows of code, vctrl (V), frequency (Hz)."""
    bands = []
    for code in range(CODES):
        mine = rows[rows[:, 0] == code]
        if len(mine) < 2:
            raise ParameterError(f"band {code} has {len(mine)} tuning points")
        order = np.argsort(mine[:, 1])
        vctrl, freq = mine[order, 1], mine[order, 2]
        if np.any(np.diff(vctrl) <= 0):
            raise ParameterError(f"band {code} has two runs at one control voltage")
        bands.append(Band(code, vctrl, freq))
    extra = set(rows[:, 0].astype(int)) - set(range(CODES))
    if extra:
        raise ParameterError(f"tuning points for unknown codes {sorted(extra)}")
    return bands


def held_slope(values, phases_rad, harmonics=3):
    """Slope in V/rad, at its rising zero crossing, of a held voltage sampled at known phases.

    The held curve is fitted with its first harmonics, since track bandwidth and switch
    nonlinearity bend it away from a sine at the fast corner; the loop sees the slope at the
    crossing it holds.
    """
    values = np.asarray(values, dtype=float)
    phases_rad = np.asarray(phases_rad, dtype=float)
    columns = 1 + 2 * harmonics
    if len(values) < columns + 3 or len(values) != len(phases_rad):
        raise ParameterError(f"a fit of {harmonics} harmonics needs at least {columns + 3} samples, "
                             "each with its phase")
    orders = np.arange(1, harmonics + 1)

    def basis(phase):
        phase = np.atleast_1d(phase)[:, None]
        return np.hstack([np.ones((len(phase), 1)), np.cos(orders * phase), np.sin(orders * phase)])

    coefficients, *_ = np.linalg.lstsq(basis(phases_rad), values, rcond=None)
    misfit = float(np.sqrt(np.mean((basis(phases_rad) @ coefficients - values) ** 2)))
    grid = np.linspace(0, 2 * math.pi, 3601)
    curve = basis(grid) @ coefficients
    peak = float(np.max(np.abs(curve)))
    if misfit > 0.05 * peak:
        raise ParameterError(f"the held samples do not follow a periodic curve (rms misfit {misfit:.3g} V "
                             f"against {peak:.3g} V)")
    rising = np.flatnonzero((curve[:-1] < 0) & (curve[1:] >= 0))
    if len(rising) != 1:
        raise ParameterError(f"the held curve crosses zero upwards {len(rising)} times a period")
    k = rising[0]
    return float((curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k]))


def phase_at(crossings_s, times_s):
    """Phase in radians of an oscillation at each time, from its rising crossings on either side."""
    crossings_s = np.asarray(crossings_s, dtype=float)
    index = np.searchsorted(crossings_s, times_s) - 1
    if np.any(index < 0) or np.any(index + 1 >= len(crossings_s)):
        raise ParameterError("a sampling instant lies outside the oscillator's crossings")
    start, stop = crossings_s[index], crossings_s[index + 1]
    return 2 * math.pi * (np.asarray(times_s) - start) / (stop - start)


def slope(x, y):
    """Least-squares slope dy/dx."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise ParameterError("a slope needs two distinct points")
    return float(np.polyfit(x, y, 1)[0])


def fit_filter(freq_hz, impedance):
    """R, C1 and C2 from the filter's impedance at vctrl, fitted on log magnitude and phase."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    s = 2j * np.pi * freq_hz

    def model(x):
        r, c1, c2 = np.exp(x)
        total = c1 + c2
        return (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))

    def residual(x):
        ratio = np.log(model(x) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    # start: total C from the lowest frequency, C2 from the highest, R from the plateau
    total = 1 / abs(s[0] * impedance[0])
    c2 = 1 / abs(s[-1] * impedance[-1])
    r = float(np.min(np.abs(impedance)))
    start = np.log([r, max(total - c2, 0.5 * total), min(c2, 0.5 * total)])
    fit = optimize.least_squares(residual, start)
    if np.max(np.abs(residual(fit.x))) > 0.05:
        raise ParameterError("the filter impedance does not fit R with C1 across C2")
    r, c1, c2 = np.exp(fit.x)
    return float(r), float(c1), float(c2)


def crossings(time, signal, rising=True):
    """Interpolated zero crossings of a sampled signal."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if rising:
        index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    else:
        index = np.flatnonzero((signal[:-1] > 0) & (signal[1:] <= 0))
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_times(time, signal, level, rising=True):
    return crossings(time, np.asarray(signal, dtype=float) - level, rising)
