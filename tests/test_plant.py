import math

import numpy as np
import pytest

from model import afc_table
from model.params import Band, LoopParams, ParameterError
from model.plant import REF_S, Controls, Filter, Plant, interpolate


def params(**changes):
    vctrl = np.array([0.35, 1.45])
    bands = [Band(code, vctrl, 2.99e9 + 25e6 * code + 130e6 * (vctrl - 0.35)) for code in range(16)]
    values = dict(corner="tt", bands=bands, amplitude_v=0.3, track_gain=0.78, aux_amplitude_v=0.3,
                  window_hi_v=0.15, window_lo_v=-0.15, gm_s=-25e-6, gear_ratio=4.0, pulse_s=1.25e-9,
                  r_ohm=12e3, c1_f=33e-12, c2_f=2.2e-12, sweep_a=15e-6, vpreset_v=0.35)
    values.update(changes)
    return LoopParams(**values)


def test_pump_charge_lands_on_both_capacitors():
    loop = params()
    for gear in (0, 1):
        vctrl, vc1, _ = Filter(loop).step(0.8, 0.8, 10e-6, 0.0, gear)
        charge = loop.c2_f * (vctrl - 0.8) + loop.c1_f * (vc1 - 0.8)
        assert charge == pytest.approx(10e-6 * 1.25e-9, rel=1e-6, abs=0)


def test_sweep_charges_c1_for_a_whole_period():
    loop = params()
    vctrl, vc1, _ = Filter(loop).step(0.8, 0.8, 0.0, 15e-6, 0)
    charge = loop.c2_f * (vctrl - 0.8) + loop.c1_f * (vc1 - 0.8)
    assert charge == pytest.approx(15e-6 * REF_S, rel=1e-6, abs=0)
    assert vc1 > vctrl


def test_gear_halves_the_resistor():
    loop = params()
    # After the pulse, charge on C2 leaks to C1 faster through half the resistor.
    normal = Filter(loop).step(0.8, 0.8, 10e-6, 0.0, 0)[0]
    geared = Filter(loop).step(0.8, 0.8, 10e-6, 0.0, 1)[0]
    settled = 0.8 + 10e-6 * 1.25e-9 / (loop.c1_f + loop.c2_f)
    assert geared - settled < normal - settled


def test_pulse_longer_than_the_period_fails():
    with pytest.raises(ValueError):
        Filter(params(loop_delay_s=9.9e-9))


def test_held_voltage_and_window():
    loop = params()
    for pol, sign in ((0, 1), (1, -1)):
        plant = Plant(loop, phase=0.25)
        hi, lo = plant.step(Controls(band=8, pol=pol))
        assert plant.held_v == pytest.approx(sign * 0.78 * 0.3)
        assert (hi, lo) == ((1, 0) if sign > 0 else (0, 1))
    plant = Plant(loop, phase=0.02)
    assert plant.step(Controls(band=8)) == (0, 0)


def test_pump_charge_of_one_sample():
    loop = params()
    for gear, ratio in ((0, 1.0), (1, 4.0)):
        plant = Plant(loop, phase=0.25, vctrl=0.8)
        plant.step(Controls(band=8, gear=gear))
        charge = loop.c2_f * (plant.vctrl - 0.8) + loop.c1_f * (plant.vc1 - 0.8)
        assert charge == pytest.approx(-25e-6 * ratio * 0.78 * 0.3 * 1.25e-9, rel=1e-6, abs=0)


def clipped_curve(gm, limit):
    """Gm times held voltage, clipped at the limit: the pump curve of one gear."""
    knee = limit / abs(gm)
    volts = np.array([-0.5, -knee, 0.0, knee, 0.5])
    return np.vstack([volts, np.clip(gm * volts, -limit, limit)])


def test_pump_charge_saturates_at_the_measured_limit():
    loop = params(pump_curve={0: clipped_curve(-25e-6, 3e-6), 1: clipped_curve(-100e-6, 12e-6)})
    held_small = 0.78 * 0.3 * math.sin(2 * math.pi * 0.01)
    for gear, gm, limit in ((0, -25e-6, 3e-6), (1, -100e-6, 12e-6)):
        for phase, expected_a in ((0.01, gm * held_small), (0.25, -limit), (0.75, limit)):
            plant = Plant(loop, phase=phase, vctrl=0.8)
            plant.step(Controls(band=8, gear=gear))
            charge = loop.c2_f * (plant.vctrl - 0.8) + loop.c1_f * (plant.vc1 - 0.8)
            assert charge == pytest.approx(expected_a * 1.25e-9, rel=1e-6, abs=0)


def test_pump_charge_without_a_curve_is_gm_times_held():
    plant = Plant(params(), phase=0.25, vctrl=0.8)
    assert plant.pump_current(0.4, 1) == pytest.approx(-25e-6 * 4.0 * 0.4)


def test_garbled_or_missing_pump_curve_fails():
    good = clipped_curve(-25e-6, 3e-6)
    gear = clipped_curve(-100e-6, 12e-6)
    assert params(pump_curve={0: good, 1: gear}).pump_curve[1] is gear
    garbled = [
        {0: good},
        {0: good, 1: gear[:, :3]},
        {0: good, 1: gear[::-1]},
        {0: good, 1: np.vstack([gear[0], -gear[1]])},
        {0: gear, 1: good},
        {0: good, 1: np.vstack([gear[0], gear[1] * 2])},
        {0: good, 1: np.vstack([gear[0] * 0.3, gear[1]])},
        {0: good, 1: np.vstack([gear[0], np.where(gear[0] > 0, np.nan, gear[1])])},
        {0: good, 1: "none"},
    ]
    for curve in garbled:
        with pytest.raises(ParameterError):
            params(pump_curve=curve)


def test_positive_held_voltage_lowers_vctrl():
    plant = Plant(params(), phase=0.1, vctrl=0.8)
    plant.step(Controls(band=8))
    assert plant.vctrl < 0.8


def test_phase_advances_by_the_offset_from_the_harmonic():
    loop = params()
    vctrl = loop.bands[8].vctrl_for(3.201e9)
    plant = Plant(loop, phase=0.5, vctrl=vctrl)
    plant.step(Controls(band=8, preset=0, mode=1))
    # held voltage at phase 0.5 is zero, so the pump leaves vctrl alone
    assert plant.phase == pytest.approx(0.51, abs=1e-6)


def test_preset_pulls_both_nodes():
    plant = Plant(params(), vctrl=1.2)
    plant.step(Controls(band=8, preset=1))
    assert (plant.vctrl, plant.vc1) == (0.35, 0.35)


def read_taps(plant, frequency_hz):
    """Drive the aux protocol as the logic does and return the sixteen codes, tap 0 first."""
    plant.oscillator_hz = lambda band, vctrl: frequency_hz
    plant.frequency = frequency_hz
    plant.step(Controls(mode=1, ring_rst=1))
    codes = {}
    step = 0
    for tap in range(15, -1, -1):
        if tap != 15:
            step ^= 1
            for _ in range(3):
                plant.step(Controls(mode=1, step=step))
        for _ in range(5):
            plant.step(Controls(mode=1, step=step, arm=1))
        hi, lo = plant.step(Controls(mode=1, step=step))
        codes[tap] = "H" if hi else "L" if lo else "0"
        assert plant.tap == tap
    return "".join(codes[tap] for tap in range(16))


@pytest.mark.parametrize("harmonic", [-2, -1, 1, 2])
def test_aux_read_matches_the_table_generator(harmonic):
    errors = [(-1) ** tap * 8e-12 for tap in range(16)]
    for skew in (20e-12, -20e-12):
        # the plant's skew is main minus aux, the generator's aux minus main
        plant = Plant(params(skew_s=-skew, tap_error_s=np.array(errors)), phase=0.0)
        expected = afc_table.pattern_of(32, harmonic, 0, amplitude=0.3, skew=skew, tap_errors=errors)
        assert read_taps(plant, (32 + harmonic) * 100e6) == expected


def test_ring_reset_from_mid_count():
    plant = Plant(params())
    plant.tap, plant.step_sync, plant.step_seen = 6, 1, 0
    plant.step(Controls(mode=1, ring_rst=1))
    assert plant.tap == 15
    plant.step(Controls(mode=1))
    assert plant.tap == 15


def test_dll_moves_the_main_instant_until_locked():
    loop = params(gm_s=-1e-6)
    vctrl = loop.bands[8].vctrl_for(3.2e9)
    locked = Plant(loop, phase=0.5, vctrl=vctrl)
    slow = Plant(loop, phase=0.5, vctrl=vctrl, dll_lock_cycles=100)
    for _ in range(10):
        locked.step(Controls(band=8, mode=1))
        slow.step(Controls(band=8, mode=1))
    # tap 0 moves 0.6 x 625 ps over 100 cycles, so 37.5 ps in ten
    moved = (slow.phase - locked.phase) / 3.2e9
    assert moved == pytest.approx(37.5e-12, rel=0.02, abs=0)


def test_garbled_parameters_fail():
    with pytest.raises(ParameterError):
        params(gm_s=float("nan"))
    with pytest.raises(ParameterError):
        params(bands=params().bands[:15])
    assert math.isfinite(Plant(params()).frequency)


def test_interpolate_matches_numpy_bit_for_bit():
    generator = np.random.default_rng(3)
    xs = np.sort(generator.uniform(-0.5, 0.5, 41))
    ys = -3e-6 * np.tanh(xs / 0.12)
    for x in [*generator.uniform(-0.7, 0.7, 500), xs[0], xs[17], xs[-1], -1.0, 1.0]:
        assert interpolate(float(x), xs.tolist(), ys.tolist()) == float(np.interp(x, xs, ys))
    assert interpolate(0.5, [0.0, 1.0], [2.0, 4.0]) == 3.0
    assert interpolate(0.25, [0.0, 1.0], [4.0, 2.0]) == 3.5


def test_plant_follows_the_band_curve_and_pump_curve():
    volts = np.linspace(-0.5, 0.5, 41)
    loop = params(pump_curve={0: np.vstack([volts, -25e-6 * 0.12 * np.tanh(volts / 0.12)]),
                              1: np.vstack([volts, -100e-6 * 0.12 * np.tanh(volts / 0.12)])})
    plant = Plant(loop, phase=0.25, vctrl=0.8)
    assert plant.oscillator_hz(5, 0.9) == pytest.approx(2.99e9 + 125e6 + 130e6 * 0.55)
    assert plant.oscillator_hz(9, 0.9) - plant.oscillator_hz(8, 0.9) == pytest.approx(25e6)
    assert plant.pump_current(0.3, 1) == pytest.approx(-100e-6 * 0.12 * math.tanh(2.5), rel=1e-3)
    assert plant.pump_current(-0.3, 0) == pytest.approx(25e-6 * 0.12 * math.tanh(2.5), rel=1e-3)
