import math

import numpy as np
import pytest

from meas.skew import grid_offsets, sampling_delay, skew, tap_errors, worst, wrap

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY


def held(amplitude, edge, delay, phase, pedestal=0.0):
    return amplitude * math.sin(OMEGA * (edge + delay) + phase) + pedestal


def test_wrap():
    assert wrap(0.7, 1.0) == pytest.approx(-0.3)
    assert wrap(-0.7, 1.0) == pytest.approx(0.3)
    assert wrap(0.2, 1.0) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        wrap(0.2, 0.0)


@pytest.mark.parametrize("delay", [-40e-12, 23e-12, 120e-12])
def test_known_delay_and_amplitude_in_quadrature(delay):
    edges = [2.41e-9, 2.43e-9]
    phases = [0.0, math.pi / 2]
    values = [held(0.23, edge, delay, phase) for edge, phase in zip(edges, phases)]
    found, amplitude = sampling_delay(values, edges, phases, FREQUENCY)
    assert found == pytest.approx(delay, abs=1e-15)
    assert amplitude == pytest.approx(0.23, rel=1e-9)


def test_delay_sign_and_quadrature_order():
    # a later sample of a rising sine holds more; swapping the runs keeps the answer
    edges = [1.0e-9, 1.0e-9]
    phases = [0.0, math.pi / 2]
    values = [held(0.3, edge, 15e-12, phase) for edge, phase in zip(edges, phases)]
    assert sampling_delay(values, edges, phases, FREQUENCY)[0] == pytest.approx(15e-12, abs=1e-15)
    assert sampling_delay(values[::-1], edges[::-1], phases[::-1], FREQUENCY)[0] == pytest.approx(15e-12, abs=1e-15)
    negated = [held(0.3, edge, -15e-12, phase) for edge, phase in zip(edges, phases)]
    assert sampling_delay(negated, edges, phases, FREQUENCY)[0] == pytest.approx(-15e-12, abs=1e-15)


def test_pedestal_is_fitted_with_four_runs():
    edges = [3.0e-9] * 4
    phases = [0.0, math.pi / 2, math.pi, 3 * math.pi / 2]
    values = [held(0.25, edge, 30e-12, phase, pedestal=0.01) for edge, phase in zip(edges, phases)]
    assert sampling_delay(values, edges, phases, FREQUENCY)[0] == pytest.approx(30e-12, abs=1e-15)


def test_bad_runs_fail():
    with pytest.raises(ValueError):
        sampling_delay([0.1], [1e-9], [0.0], FREQUENCY)
    with pytest.raises(ValueError):
        sampling_delay([0.1, 0.2], [1e-9, 1e-9], [0.0, math.pi], FREQUENCY)
    with pytest.raises(ValueError):
        sampling_delay([0.1, float("nan")], [1e-9, 1e-9], [0.0, math.pi / 2], FREQUENCY)
    with pytest.raises(ValueError):
        sampling_delay([0.1, 0.2], [1e-9], [0.0, math.pi / 2], FREQUENCY)
    with pytest.raises(ValueError):
        sampling_delay([0.0, 0.0], [1e-9, 1e-9], [0.0, math.pi / 2], FREQUENCY)


def test_skew_modulo_the_reference_period():
    assert skew(2.43e-9, 2.41e-9, 10e-9) == pytest.approx(20e-12)
    assert skew(2.41e-9, 2.43e-9, 10e-9) == pytest.approx(-20e-12)
    assert skew(12.43e-9, 2.41e-9, 10e-9) == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        skew(math.nan, 2.41e-9, 10e-9)


def test_grid_offsets_of_a_shifted_sine():
    phase = 0.4
    shift = 7e-12
    crossings = (2 * math.pi * np.arange(40) - phase) / OMEGA + shift
    offsets = grid_offsets(crossings, [1.0e-9, 5.03e-9], FREQUENCY, phase)
    assert offsets == pytest.approx([shift, shift], abs=1e-16)
    with pytest.raises(ValueError):
        grid_offsets([], [1e-9], FREQUENCY, phase)
    with pytest.raises(ValueError):
        grid_offsets(crossings, [1e-6], FREQUENCY, phase)
    with pytest.raises(ValueError):
        grid_offsets(crossings, [crossings[0] - 1e-12], FREQUENCY, phase)


def test_grid_offsets_take_the_crossing_before():
    # a crossing moved just after the instant must not count
    phase = 0.0
    crossings = list(np.arange(10) * PERIOD)
    crossings[5] += 20e-12
    instant = 4.9 * PERIOD
    assert grid_offsets(crossings, [instant], FREQUENCY, phase) == pytest.approx([0.0], abs=1e-16)
    assert grid_offsets(crossings, [5.2 * PERIOD], FREQUENCY, phase) == pytest.approx([20e-12], abs=1e-16)


def test_grid_offsets_of_a_stretched_cycle():
    # the cycle before the instant lasts 1.04 periods, so its crossing lies more than a period back
    phase = 0.0
    crossings = list(np.arange(10) * PERIOD)
    crossings[5] += 0.04 * PERIOD
    instant = crossings[5] - 1e-12
    assert grid_offsets(crossings, [instant], FREQUENCY, phase) == pytest.approx([0.0], abs=1e-16)
    late = crossings[:5] + [crossings[5] + 12e-12] + crossings[6:]
    assert grid_offsets(late, [late[5] + 1e-12], FREQUENCY, phase) == pytest.approx([0.04 * PERIOD + 12e-12],
                                                                                     abs=1e-16)
    # a missing crossing is no stretch
    missing = crossings[:4] + crossings[5:]
    with pytest.raises(ValueError):
        grid_offsets(missing, [crossings[5] - 1e-12], FREQUENCY, phase)


def test_grid_offsets_with_falling_crossings():
    # the falling crossings run 6 ps late (a duty error), and one rising crossing is kicked 15 ps early
    phase = 0.0
    shift = 4e-12
    rising = list(np.arange(20) * PERIOD + shift)
    falling = list((np.arange(20) + 0.5) * PERIOD + shift + 6e-12)
    rising[10] -= 15e-12
    after_falling = falling[10] + 20e-12
    after_kick = rising[10] + 20e-12
    offsets = grid_offsets(rising, [after_falling, after_kick, falling[3] + 1e-12], FREQUENCY, phase, falling)
    assert offsets == pytest.approx([shift, shift - 15e-12, shift], abs=1e-16)
    # rising crossings alone read the kick a half period on
    assert grid_offsets(rising, [after_falling], FREQUENCY, phase) == pytest.approx([shift - 15e-12], abs=1e-16)
    with pytest.raises(ValueError):
        grid_offsets(rising, [after_falling], FREQUENCY, phase, [])
    # a missing crossing of both kinds leaves a whole period
    with pytest.raises(ValueError):
        grid_offsets(rising[:10] + rising[11:], [falling[10] - 1e-12], FREQUENCY, phase,
                     falling[:9] + falling[10:])


def test_tap_errors_against_the_grid():
    spacing = 625e-12
    instants = {0: 1.0e-9, 1: 1.0e-9 + spacing + 3e-12, 2: 1.0e-9 + 2 * spacing - 5e-12}
    errors = tap_errors(instants, spacing)
    assert errors[1] == pytest.approx(3e-12, abs=1e-16)
    assert errors[2] == pytest.approx(-5e-12, abs=1e-16)
    with pytest.raises(ValueError):
        tap_errors({1: 1e-9}, spacing)
    with pytest.raises(ValueError):
        tap_errors({0: 1e-9}, spacing)
    with pytest.raises(ValueError):
        tap_errors({0: 1e-9, 1: math.nan}, spacing)


def test_worst_in_both_orders():
    assert worst({1: 3e-12, 2: -5e-12}) == (2, -5e-12)
    assert worst({2: -5e-12, 1: 3e-12}) == (2, -5e-12)
    assert worst({1: 6e-12, 2: -5e-12}) == (1, 6e-12)
    assert worst({2: -5e-12, 1: 6e-12}) == (1, 6e-12)
    with pytest.raises(ValueError):
        worst({})
