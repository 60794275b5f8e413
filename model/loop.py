"""Phase-domain loop of the sub-sampling PLL, stepped once a reference cycle."""

import math

import numpy as np
from scipy import optimize, signal

from model.params import REF_HZ, ParameterError

TARGET_HZ = 3.2e9


def detector_gain(track_gain, amplitude_v):
    """Held volts per radian of oscillator phase at the zero crossing."""
    return track_gain * amplitude_v


def charge_per_radian(gm_s, kpd_v, pulse_s):
    """Pump charge a reference cycle for one radian of phase error."""
    return abs(gm_s) * kpd_v * pulse_s


def filter_impedance(s, r_ohm, c1_f, c2_f):
    """R in series with C1, both across C2."""
    total = c1_f + c2_f
    return (1 + s * r_ohm * c1_f) / (s * total * (1 + s * r_ohm * c1_f * c2_f / total))


class Loop:
    """Sampled loop: a charge pulse after each sample, integrated by the filter and the oscillator.

    The oscillator phase after a pump pulse of width p that starts delay_s after the sample
    is worked out exactly at the following sampling instants, so the loop delay, the pulse
    width and the filter's second pole all enter the open-loop gain L(z).
    """

    def __init__(self, charge_c, kvco_hz, r_ohm, c1_f, c2_f, pulse_s, delay_s, ref_hz=REF_HZ):
        period = 1 / ref_hz
        if not (0 <= delay_s and delay_s + pulse_s < period):
            raise ParameterError(f"pump pulse from {delay_s:g} s for {pulse_s:g} s leaves the reference period")
        for name, value in (("charge", charge_c), ("kvco", kvco_hz), ("r", r_ohm), ("c1", c1_f),
                            ("c2", c2_f), ("pulse", pulse_s)):
            if not (np.isfinite(value) and value > 0):
                raise ParameterError(f"loop {name} = {value!r} must be a positive number")
        self.ref_hz = ref_hz
        self.period = period
        self.kvco_hz = kvco_hz
        self.r_ohm, self.c1_f, self.c2_f = r_ohm, c1_f, c2_f
        self.charge_c = charge_c
        self.pulse_s = pulse_s
        self.delay_s = delay_s

        # phase after a unit charge impulse: gain * (t + (a - b) * (1 - exp(-t / b)))
        total = c1_f + c2_f
        self.a = r_ohm * c1_f
        self.b = r_ohm * c1_f * c2_f / total
        self.gain = charge_c * 2 * math.pi * kvco_hz / total
        centre = delay_s + pulse_s / 2
        self.ratio = math.exp(-period / self.b)
        # the pulse's own spread of the filter pole, taken one period on to keep exp() in range
        spread = (self.b / pulse_s) * (math.exp((delay_s + pulse_s - period) / self.b)
                                       - math.exp((delay_s - period) / self.b))

        # L(z) = gain * (T x / (1 - x)^2 + (a - b - centre) x / (1 - x) - (a - b) spread x / (1 - r x)), x = 1/z
        self.terms = (period, self.a - self.b - centre, (self.a - self.b) * spread)

    def open_loop(self, freq_hz):
        x = np.exp(-2j * np.pi * np.asarray(freq_hz, dtype=float) / self.ref_hz)
        ramp, step, decay = self.terms
        return self.gain * (ramp * x / (1 - x) ** 2 + step * x / (1 - x) - decay * x / (1 - self.ratio * x))

    def closed_loop(self, freq_hz):
        """Output phase over input phase (detector-referred noise, reference)."""
        gain = self.open_loop(freq_hz)
        return gain / (1 + gain)

    def error(self, freq_hz):
        """Output phase over phase added after the detector (oscillator, filter noise)."""
        return 1 / (1 + self.open_loop(freq_hz))

    def characteristic(self):
        """Coefficients in x = 1/z of (1 - x)^2 (1 - r x) (1 + L)."""
        ramp, step, decay = self.terms
        r = self.ratio
        one_minus_x_sq = np.array([1.0, -2.0, 1.0])
        base = np.convolve(one_minus_x_sq, [1.0, -r])
        gain_part = (ramp * np.pad(np.convolve([0.0, 1.0], [1.0, -r]), (0, 1))
                     + step * np.convolve(np.convolve([0.0, 1.0], [1.0, -1.0]), [1.0, -r])
                     - decay * np.convolve([0.0, 1.0], one_minus_x_sq))
        return base + self.gain * gain_part

    def step_response(self, samples):
        """Output phase at each sample after a unit step of reference phase that the first sample sees.

        The closed loop N / (D + N) in x = 1/z, with D = (1 - x)^2 (1 - r x) and N = D L, runs
        on a unit step. The first value is zero, since the first pump pulse acts after it.
        """
        if samples < 1 or int(samples) != samples:
            raise ParameterError(f"a step response needs a whole number of samples, not {samples!r}")
        total = self.characteristic()
        base = np.convolve([1.0, -2.0, 1.0], [1.0, -self.ratio])
        return signal.lfilter(total - base, total, np.ones(int(samples)))

    def stable(self):
        coefficients = self.characteristic()
        # in z: multiply by z^n, so the roots of the reversed polynomial in z
        roots = np.roots(coefficients)
        return bool(np.all(np.abs(roots) < 1 - 1e-9))

    def unity_gain_hz(self):
        nyquist = self.ref_hz / 2
        grid = np.logspace(math.log10(nyquist) - 6, math.log10(nyquist * 0.999), 2000)
        magnitude = np.abs(self.open_loop(grid))
        below = np.flatnonzero(magnitude < 1)
        if not len(below) or below[0] == 0:
            raise ParameterError("the open loop has no unity-gain crossing below half the reference")
        k = below[0]
        return optimize.brentq(lambda f: abs(self.open_loop(f)) - 1, grid[k - 1], grid[k], xtol=1e-6 * grid[k])

    def phase_margin_deg(self):
        crossing = self.unity_gain_hz()
        return 180.0 + math.degrees(np.angle(self.open_loop(crossing)))

    def bandwidth_hz(self):
        """Highest frequency below which the closed loop stays within 3 dB of its low-frequency gain."""
        nyquist = self.ref_hz / 2
        grid = np.logspace(math.log10(nyquist) - 6, math.log10(nyquist * 0.999), 4000)
        level = 1 / math.sqrt(2)
        magnitude = np.abs(self.closed_loop(grid))
        below = np.flatnonzero(magnitude < level)
        if not len(below):
            raise ParameterError("the closed loop stays above -3 dB up to half the reference")
        k = below[0]
        if k == 0:
            raise ParameterError("the closed loop is below -3 dB at the lowest frequency")
        return optimize.brentq(lambda f: abs(self.closed_loop(f)) - level, grid[k - 1], grid[k],
                               xtol=1e-6 * grid[k])


def local_gain(band, vctrl, span=0.02):
    """Slope of the tuning curve about vctrl, one-sided at the ends of the control range."""
    low = max(vctrl - span, band.vctrl[0])
    high = min(vctrl + span, band.vctrl[-1])
    if not high > low:
        raise ParameterError(f"band {band.code} has no control range about {vctrl:g} V")
    return float((band.frequency(high) - band.frequency(low)) / (high - low))


def band_loop(params, band, gear=False):
    """Loop of one band at its 3.2 GHz control voltage, or None if the band never reaches 3.2 GHz."""
    vctrl = band.vctrl_for(TARGET_HZ)
    if vctrl is None:
        return None
    kvco = local_gain(band, vctrl)
    if not kvco > 0:
        raise ParameterError(f"{params.corner}: band {band.code} has gain {kvco:g} Hz/V at 3.2 GHz")
    kpd = detector_gain(params.track_gain, params.band_amplitude_v.get(band.code, params.amplitude_v))
    gm = params.gm_s * (params.gear_ratio if gear else 1)
    r = params.r_ohm / 2 if gear else params.r_ohm
    delay = params.loop_delay_s - params.pulse_s / 2
    return Loop(charge_per_radian(gm, kpd, params.pulse_s), kvco, r, params.c1_f, params.c2_f,
                params.pulse_s, delay)


def bandwidth_margin(bandwidth_hz, low_hz=1e6, high_hz=4e6):
    """Distance from the nearer edge of the allowed range, as a ratio in decades; negative outside."""
    return min(math.log10(bandwidth_hz / low_hz), math.log10(high_hz / bandwidth_hz))


def band_figures(params):
    """Bandwidth, phase margin and gain of every band that can end a calibration."""
    rows = []
    for band in params.bands:
        loop = band_loop(params, band)
        if loop is None:
            continue
        rows.append({
            "code": band.code,
            "vctrl_v": band.vctrl_for(TARGET_HZ),
            "kvco_hz_per_v": loop.kvco_hz,
            "stable": loop.stable(),
            "unity_hz": loop.unity_gain_hz(),
            "bandwidth_hz": loop.bandwidth_hz(),
            "phase_margin_deg": loop.phase_margin_deg(),
        })
    if not rows:
        raise ParameterError(f"{params.corner}: no band reaches 3.2 GHz")
    return rows


def worst_bandwidth(rows):
    """The row whose bandwidth lies farthest outside, or nearest an edge of, 1 to 4 MHz."""
    return min(rows, key=lambda row: bandwidth_margin(row["bandwidth_hz"]))


def worst_phase_margin(rows):
    """The row with the least phase margin; an unstable band counts as the worst."""
    return min(rows, key=lambda row: (row["stable"], row["phase_margin_deg"]))
