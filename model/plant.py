"""Analog side of leanlock seen by the control logic, stepped once per reference cycle."""

import math
import random
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from model.params import REF_HZ, TAPS

REF_S = 1 / REF_HZ
TAP_S = REF_S / TAPS
SUPPLY_V = 1.8


def interpolate(x, xs, ys):
    """np.interp of one value on plain lists, with the same arithmetic but without the call overhead."""
    if x < xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    j = bisect_right(xs, x) - 1
    if xs[j] == x:
        return ys[j]
    return (ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j]) * (x - xs[j]) + ys[j]


@dataclass(frozen=True)
class Controls:
    """Logic outputs as registered at the start of a reference cycle."""

    band: int = 8
    sweep: int = 0
    preset: int = 0
    gear: int = 0
    pol: int = 0
    mode: int = 0
    step: int = 0
    arm: int = 0
    ring_rst: int = 0
    dll_start: int = 1


class Filter:
    """Pump and sweep currents on the two filter nodes over one reference cycle, solved exactly."""

    def __init__(self, params):
        self.params = params
        pulse_start = max(0.0, params.loop_delay_s - params.pulse_s / 2)
        if pulse_start + params.pulse_s > REF_S:
            raise ValueError("the pump pulse does not fit in a reference period")
        self.maps = {gear: self._cycle_map(params.r_ohm / (2 if gear else 1), pulse_start)
                     for gear in (0, 1)}

    def _cycle_map(self, r_ohm, pulse_start):
        # state: vctrl, vc1, integral of vctrl, pump current, sweep current
        c1, c2 = self.params.c1_f, self.params.c2_f
        a = np.zeros((5, 5))
        a[0, 0], a[0, 1], a[0, 3] = -1 / (r_ohm * c2), 1 / (r_ohm * c2), 1 / c2
        a[1, 0], a[1, 1], a[1, 4] = 1 / (r_ohm * c1), -1 / (r_ohm * c1), 1 / c1
        a[2, 0] = 1.0
        before = expm(a * pulse_start)
        during = expm(a * self.params.pulse_s)
        after = expm(a * (REF_S - pulse_start - self.params.pulse_s))

        # columns: vctrl, vc1, pump current, sweep current at the start of the cycle
        columns = []
        for unit in np.eye(4):
            x = np.array([unit[0], unit[1], 0.0, 0.0, unit[3]])
            x = before @ x
            x[3] = unit[2]
            x = during @ x
            x[3] = 0.0
            x = after @ x
            columns.append(x[:3])
        return np.array(columns).T.tolist()

    def step(self, vctrl, vc1, pump_a, sweep_a, gear):
        """vctrl and vc1 at the end of the cycle, and the mean of vctrl over it."""
        end = [a * vctrl + b * vc1 + c * pump_a + d * sweep_a for a, b, c, d in self.maps[gear]]
        return end[0], end[1], end[2] / REF_S


class Plant:
    """Samplers, window comparator, pump, filter, oscillator, DLL and aux select ring.

    Phases are in oscillator cycles, taken at the main sampling instant. The comparator result is
    what the logic captures at the end of the cycle.
    """

    def __init__(self, params, phase=0.0, vctrl=None, dll_lock_cycles=0, noise_v=0.0, seed=1):
        self.params = params
        self.filter = Filter(params)
        self.curves = [(band.vctrl.tolist(), band.freq.tolist()) for band in params.bands]
        self.pump_curves = {gear: tuple(np.asarray(curve, dtype=float).tolist())
                            for gear, curve in params.pump_curve.items()}
        self.frequency_offset_hz = 0.0
        self.phase = phase % 1.0
        self.vctrl = params.vpreset_v if vctrl is None else vctrl
        self.vc1 = self.vctrl
        self.frequency = self.oscillator_hz(8, self.vctrl)
        self.noise_v = noise_v
        self.random = random.Random(seed)

        # DLL from dll_start, starting at the shortest line
        self.dll_lock_cycles = dll_lock_cycles
        self.dll_cycles = 0

        # aux block
        self.tap = 15
        self.step_sync = 0
        self.step_seen = 0
        self.arm_sync = 0
        self.arm_seen = 0
        self.hi = 0
        self.lo = 0

        self.held_v = 0.0
        self.cycles = 0

    # DLL

    def line_fraction(self):
        """Line delay over its locked value of one reference period."""
        if self.dll_lock_cycles <= 0 or self.dll_cycles >= self.dll_lock_cycles:
            return 1.0
        return 0.4 + 0.6 * self.dll_cycles / self.dll_lock_cycles

    def tap_instant_s(self, tap):
        """Ideal tap edge after the locked tap 0; tap 0 comes early while the line is short."""
        return (tap + 1) * TAP_S * self.line_fraction() - TAP_S

    # Oscillator and aux sampler

    def oscillator_hz(self, band, vctrl):
        return interpolate(vctrl, *self.curves[band]) + self.frequency_offset_hz

    def aux_volts(self, tap):
        """Aux sample of the selected tap, with the phase the oscillator has at that instant."""
        params = self.params
        delay = (self.tap_instant_s(tap) + params.tap_error_s[tap]
                 - self.tap_instant_s(0) - params.skew_s)
        return params.aux_amplitude_v * math.sin(2 * math.pi * (self.phase + self.frequency * delay))

    # Comparator

    def window(self, volts):
        if self.noise_v:
            volts += self.random.gauss(0.0, self.noise_v)
        return int(volts > self.params.window_hi_v), int(volts < self.params.window_lo_v)

    # Pump

    def pump_current(self, held_v, gear):
        """Pump current during the pulse: the measured curve of the gear, or Gm times held where none is."""
        curve = self.pump_curves.get(gear)
        if curve is None:
            gm = self.params.gm_s * (self.params.gear_ratio if gear else 1.0)
            return gm * held_v
        return interpolate(held_v, *curve)

    # One reference cycle

    def step(self, controls):
        params = self.params
        sign = -1.0 if controls.pol else 1.0
        main_instant = self.tap_instant_s(0)

        # main sample, with the oscillator phase at the main instant
        amplitude = params.band_amplitude_v.get(controls.band, params.amplitude_v)
        self.held_v = sign * params.track_gain * amplitude * math.sin(2 * math.pi * self.phase)

        # evaluation on the rising edge of tap 8 in main mode, or of the selected tap once armed
        if not controls.mode:
            self.hi, self.lo = self.window(self.held_v)
        elif self.arm_sync and not self.arm_seen and not controls.ring_rst:
            self.hi, self.lo = self.window(self.aux_volts(self.tap))
        if controls.ring_rst:
            self.arm_sync = self.arm_seen = 0
        else:
            self.arm_sync, self.arm_seen = controls.arm, self.arm_sync

        # select ring, shifted on the falling edge of the selected tap once a step change is seen
        if controls.ring_rst:
            self.tap = 15
            self.step_sync = self.step_seen = 0
        else:
            if self.step_sync != self.step_seen:
                self.tap = (self.tap - 1) % TAPS
            self.step_sync, self.step_seen = controls.step, self.step_sync

        # pump, sweep and preset
        # Outside its compliance the pump stops pushing further, and the sweep stops at the top.
        low, high = params.vctrl_min_v, params.vctrl_max_v
        pump_a = self.pump_current(self.held_v, controls.gear)
        if (self.vctrl <= low and pump_a < 0) or (self.vctrl >= high and pump_a > 0):
            pump_a = 0.0
        sweep_a = params.sweep_a if controls.sweep and self.vc1 < high else 0.0
        if controls.preset:
            self.vctrl = self.vc1 = params.vpreset_v
            mean_v = params.vpreset_v
        else:
            self.vctrl, self.vc1, mean_v = self.filter.step(self.vctrl, self.vc1, pump_a, sweep_a,
                                                            controls.gear)
            self.vctrl = min(max(self.vctrl, 0.0), SUPPLY_V)
            self.vc1 = min(max(self.vc1, 0.0), SUPPLY_V)

        # oscillator, and the main instant moving while the DLL locks
        self.frequency = self.oscillator_hz(controls.band, mean_v)
        if controls.dll_start:
            self.dll_cycles += 1
        moved_s = self.tap_instant_s(0) - main_instant
        self.phase = (self.phase + self.frequency * (REF_S + moved_s)) % 1.0
        self.cycles += 1
        return self.hi, self.lo
