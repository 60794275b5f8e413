import math

import numpy as np
import pytest

from meas.window import WindowError, accepted_codes, runs, sampler_fit, single_sine, threshold


def held(phases, amplitude, lag, offset=0.0):
    return amplitude * np.sin(np.asarray(phases) - lag) + offset


def test_sampler_fit_recovers_gain_and_lag():
    phases = np.radians([10.0, 100.0, 190.0, 280.0])
    amplitude, lag, offset, residual = sampler_fit(phases, held(phases, 0.21, 0.6, 0.004))
    assert amplitude == pytest.approx(0.21, rel=1e-9)
    assert lag == pytest.approx(0.6, abs=1e-9)
    assert offset == pytest.approx(0.004, abs=1e-9)
    assert residual < 1e-12


def test_sampler_fit_sign_of_the_lag():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    _, late, _, _ = sampler_fit(phases, held(phases, 0.3, 0.4))
    _, early, _, _ = sampler_fit(phases, held(phases, 0.3, -0.4))
    assert late == pytest.approx(0.4) and early == pytest.approx(-0.4)


def test_sampler_fit_rejects_short_or_degenerate_input():
    with pytest.raises(WindowError):
        sampler_fit([0.0, 1.0, 2.0], [0.0, 0.1, 0.2])
    with pytest.raises(WindowError):
        sampler_fit([0.5] * 5, [0.1] * 5)
    with pytest.raises(WindowError):
        sampler_fit([0.0, 1.0, 2.0, float("nan")], [0.0, 0.1, 0.2, 0.3])


def test_threshold_between_the_levels_that_switch():
    levels = [0.140, 0.146, 0.152, 0.158]
    assert threshold(levels, [0, 0, 1, 1]) == pytest.approx(0.149)
    # the order of the staircase does not matter
    assert threshold(levels[::-1], [1, 1, 0, 0]) == pytest.approx(0.149)


def test_threshold_of_a_latch_that_decides_below():
    levels = [-0.160, -0.154, -0.148, -0.142]
    assert threshold(levels, [1, 1, 0, 0], above=False) == pytest.approx(-0.151)
    with pytest.raises(WindowError):
        threshold(levels, [1, 1, 0, 0], above=True)


def test_threshold_fails_without_a_switch_or_out_of_order():
    levels = [0.14, 0.15, 0.16]
    for decisions in ([0, 0, 0], [1, 1, 1], [0, 1, 0], [0, 2, 1]):
        with pytest.raises(WindowError):
            threshold(levels, decisions)


def test_accepted_codes_with_guard():
    high, low, guard = 0.15, -0.14, 0.01
    assert accepted_codes(0.17, high, low, guard) == {1}
    assert accepted_codes(0.155, high, low, guard) == {0, 1}
    assert accepted_codes(0.0, high, low, guard) == {0}
    assert accepted_codes(-0.135, high, low, guard) == {-1, 0}
    assert accepted_codes(-0.2, high, low, guard) == {-1}
    with pytest.raises(WindowError):
        accepted_codes(0.0, 0.01, -0.005, guard)


def test_single_sine_counts_circular_runs():
    sine = [0, 1, 1, 1, 0, 0, 0, 0, 0, -1, -1, -1, 0, 0, 0, 0]
    assert single_sine(sine)
    # a run that wraps round the end is still one run
    assert single_sine(sine[2:] + sine[:2])
    assert runs([1, 0, 1, 0], 1) == 2
    assert not single_sine([1, 0, 1, 0, -1, -1, 0, 0])
    assert not single_sine([0] * 16)
    assert not single_sine([1] * 8 + [0] * 8)
