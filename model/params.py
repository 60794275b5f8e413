"""Loop parameters of one corner, as the block benches measure them."""

from dataclasses import dataclass, field

import numpy as np

REF_HZ = 100e6
RATIO = 32
TAPS = 16
CODES = 16


class ParameterError(ValueError):
    pass


@dataclass
class Band:
    """Tuning curve of one bank code: frequency in Hz at control voltages in V."""

    code: int
    vctrl: np.ndarray
    freq: np.ndarray

    def frequency(self, vctrl):
        return np.interp(vctrl, self.vctrl, self.freq)

    def gain(self, vctrl, span=0.02):
        return (self.frequency(vctrl + span) - self.frequency(vctrl - span)) / (2 * span)

    def vctrl_for(self, freq):
        """Control voltage for a frequency inside the band, or None."""
        if not self.freq.min() <= freq <= self.freq.max():
            return None
        return float(np.interp(freq, self.freq, self.vctrl))


@dataclass
class LoopParams:
    corner: str
    bands: list

    # samplers and window comparator
    amplitude_v: float          # buffer differential peak at both samplers
    track_gain: float           # held swing over buffer swing at 3.2 GHz (main sampler)
    aux_amplitude_v: float      # held peak the aux comparator sees, least over the harmonics in reach
    window_hi_v: float          # comparator thresholds on the held differential voltage
    window_lo_v: float

    # pump and filter
    gm_s: float                 # one Gm cell, signed: negative means a positive held voltage lowers vctrl
    gear_ratio: float           # Gm of the acquisition gear over the normal Gm
    pulse_s: float              # pump pulse width
    r_ohm: float                # filter resistor, normal gear (the gear shorts half of it)
    c1_f: float
    c2_f: float
    sweep_a: float              # sweep current into vc1
    vpreset_v: float
    vctrl_min_v: float = 0.35
    vctrl_max_v: float = 1.45

    # calibration path timing
    skew_s: float = 0.0         # main sampling instant minus aux tap-0 instant, modulo the period
    tap_error_s: np.ndarray = field(default_factory=lambda: np.zeros(TAPS))
    loop_delay_s: float = 0.0   # sample to pump pulse centre

    # noise, one-sided phase noise or current densities by source (set by the noise fit)
    noise: dict = field(default_factory=dict)

    # buffer amplitude at 3.2 GHz by band code, where it differs from amplitude_v
    band_amplitude_v: dict = field(default_factory=dict)

    # pump current against held voltage by gear, rows of held V and signed A (empty: Gm times held)
    pump_curve: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        """Stop on a figure that is missing, garbled or outside its physical range."""
        ranges = {
            "amplitude_v": (0.05, 0.9),
            "track_gain": (0.2, 1.2),
            "aux_amplitude_v": (0.02, 0.9),
            "window_hi_v": (0.02, 0.5),
            "gear_ratio": (1.0, 10.0),
            "pulse_s": (0.1e-9, 5e-9),
            "r_ohm": (1e3, 100e3),
            "c1_f": (1e-12, 200e-12),
            "c2_f": (0.1e-12, 200e-12),
            "sweep_a": (1e-6, 100e-6),
            "vpreset_v": (0.0, 1.0),
        }
        for name, (low, high) in ranges.items():
            value = getattr(self, name)
            if value is None or not np.isfinite(value):
                raise ParameterError(f"{self.corner}: {name} is missing or not a number")
            if not low <= value <= high:
                raise ParameterError(f"{self.corner}: {name} = {value:g} is outside {low:g} to {high:g}")
        if not -0.5 < self.window_lo_v < -0.02:
            raise ParameterError(f"{self.corner}: window_lo_v = {self.window_lo_v:g} is outside -0.5 to -0.02")
        if not 1e-6 <= abs(self.gm_s) <= 1e-3:
            raise ParameterError(f"{self.corner}: gm_s = {self.gm_s:g} is outside 1 uS to 1 mS in magnitude")
        if not abs(self.skew_s) < 1 / REF_HZ / 2:
            raise ParameterError(f"{self.corner}: skew_s = {self.skew_s:g} is over half a reference period")
        if len(self.tap_error_s) != TAPS or not np.all(np.abs(self.tap_error_s) < 100e-12):
            raise ParameterError(f"{self.corner}: tap_error_s needs {TAPS} values within 100 ps")
        for code, value in self.band_amplitude_v.items():
            if value is None or not np.isfinite(value) or not 0.05 <= value <= 0.9:
                raise ParameterError(f"{self.corner}: band {code} amplitude {value!r} is outside 0.05 to 0.9 V")
        self.check_pump_curve()
        if len(self.bands) != CODES:
            raise ParameterError(f"{self.corner}: {len(self.bands)} tuning curves, {CODES} expected")
        for band in self.bands:
            if len(band.vctrl) < 2 or len(band.vctrl) != len(band.freq):
                raise ParameterError(f"{self.corner}: band {band.code} has no usable tuning curve")
            if not np.all(np.diff(band.vctrl) > 0) or not np.all(np.diff(band.freq) > 0):
                raise ParameterError(f"{self.corner}: band {band.code} is not monotonic in vctrl")
            if not (2.0e9 < band.freq.min() and band.freq.max() < 4.5e9):
                raise ParameterError(f"{self.corner}: band {band.code} lies outside 2 to 4.5 GHz")

    def check_pump_curve(self):
        """A measured pump curve covers both gears and the whole held range, and agrees with Gm at zero."""
        if not self.pump_curve:
            return
        if sorted(self.pump_curve) != [0, 1]:
            raise ParameterError(f"{self.corner}: pump curve for gears {sorted(self.pump_curve)}, 0 and 1 expected")
        peak = self.track_gain * max([self.amplitude_v, *self.band_amplitude_v.values()])
        sign = np.sign(self.gm_s)
        for gear, curve in self.pump_curve.items():
            name = f"{self.corner}: pump curve of gear {gear}"
            try:
                volts, amps = np.asarray(curve, dtype=float)
            except (TypeError, ValueError):
                raise ParameterError(f"{name} is not two rows of held voltage and current") from None
            if len(volts) < 5 or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
                raise ParameterError(f"{name} has fewer than five points or one that is not a number")
            if not np.all(np.diff(volts) > 0):
                raise ParameterError(f"{name} does not rise in held voltage")
            if volts[0] > -peak or volts[-1] < peak:
                raise ParameterError(f"{name} spans {volts[0]:g} to {volts[-1]:g} V, short of the held "
                                     f"peak of {peak:g} V")
            if np.max(np.abs(amps)) > 1e-3 or np.any(np.diff(sign * amps) < -1e-9):
                raise ParameterError(f"{name} is over 1 mA or does not follow the sign of gm_s")
            gm = self.gm_s * (self.gear_ratio if gear else 1.0)
            near = np.interp([-0.005, 0.005], volts, amps)
            if not 0.75 < (near[1] - near[0]) / 0.01 / gm < 1.25:
                raise ParameterError(f"{name} has a slope at zero {(near[1] - near[0]) / 0.01:g} S, "
                                     f"against {gm:g} S from Gm")
