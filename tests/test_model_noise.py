import math

import numpy as np
import pytest

from model import noise
from model.params import ParameterError


def test_integrate_flat_and_slope():
    freq = np.logspace(3, 9, 50)
    assert noise.integrate(freq, np.full_like(freq, 2e-12)) == pytest.approx(2e-12 * (50e6 - 10e3), rel=1e-3)
    # 1/f^2 from 10 kHz to 50 MHz integrates to a (1/f1 - 1/f2)
    assert noise.integrate(freq, 1e-4 / freq ** 2) == pytest.approx(1e-4 * (1 / 1e4 - 1 / 50e6), rel=1e-3)
    with pytest.raises(ParameterError):
        noise.integrate(np.logspace(5, 9, 10), np.ones(10))
    with pytest.raises(ParameterError):
        noise.integrate(freq, -np.ones_like(freq))


def test_jitter_and_sampled_white():
    assert noise.jitter_s((2 * math.pi * 3.2e9 * 1e-12) ** 2, 3.2e9) == pytest.approx(1e-12)
    # a white sequence keeps its variance over 0 to half the sample rate
    assert noise.sampled_white(4e-6) * 50e6 == pytest.approx(4e-6)


def test_timing_density_slow_and_folded():
    freq = np.logspace(3, 11, 200)
    gain = 10.0
    pole = 1e9
    input_density = np.full_like(freq, 1e-16)
    output_density = input_density * gain ** 2 / (1 + (freq / pole) ** 2)
    slew = 1e10
    density = noise.timing_density(freq, input_density, output_density, slew)
    folded = 1e-16 * pole * (math.pi / 2 - math.atan(0.05)) / slew ** 2
    assert density[0] == pytest.approx(1e-16 / slew ** 2 + 2 * folded / 100e6, rel=0.02)
    with pytest.raises(ParameterError):
        noise.timing_density(freq, input_density, output_density, -slew)


def kicked_crossings(h, charge, period=312.5e-12, kicks=12, spacing=13):
    """Crossings of a tank whose phase jumps by h(theta) * charge at each kick."""
    kick_times, thetas, phase, crossings = [], [], 0.0, []
    time = 0.0
    for k in range(kicks * spacing + 20):
        crossings.append(k * period - phase / (2 * math.pi) * period)
        if k >= 10 and (k - 10) % spacing == 0 and len(kick_times) < kicks:
            theta = 2 * math.pi * len(kick_times) / kicks
            kick_times.append(crossings[-1] + theta / (2 * math.pi) * period)
            thetas.append(theta)
            phase += h(theta) * charge
    return np.array(kick_times), np.array(crossings), np.array(thetas)


def test_isf_from_kicks_recovers_sensitivity_and_sign():
    h = lambda theta: 4e11 * math.cos(theta)  # noqa: E731
    kick_times, crossings, thetas = kicked_crossings(h, 5e-15)
    found_thetas, sensitivity = noise.isf_from_kicks(kick_times, crossings, 5e-15)
    assert found_thetas == pytest.approx(np.sort(thetas), abs=1e-6)
    assert sensitivity == pytest.approx([h(t) for t in np.sort(thetas)], rel=1e-3, abs=1e8)
    with pytest.raises(ParameterError):
        noise.isf_from_kicks([crossings[2]], crossings, 5e-15)


def test_cyclostationary_constant_and_odd():
    thetas = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    points = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    white, flicker = noise.cyclostationary(thetas, np.full(32, 3e11), points, np.full(16, 1e-22),
                                           np.full((16, 3), 4e-22))
    assert white == pytest.approx(9e22 * 1e-22)
    assert flicker == pytest.approx(np.full(3, 9e22 * 4e-22))
    white, flicker = noise.cyclostationary(thetas, 3e11 * np.sin(thetas), points, np.full(16, 1e-22),
                                           np.full((16, 3), 4e-22))
    assert white == pytest.approx(9e22 * 1e-22 / 2, rel=1e-3)
    assert np.all(flicker < 1e-6 * 9e22 * 4e-22)


def test_oscillator_density_slope():
    freq = np.array([1e6, 2e6])
    density = noise.oscillator_density(freq, 1e3, 0.0)
    assert density[0] / density[1] == pytest.approx(4.0)
    assert density[0] == pytest.approx(1e3 / (2 * math.pi * 1e6) ** 2)


def test_isf_fit_drops_outlier_and_keeps_mean():
    thetas = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    h = 8e11 * np.cos(thetas) - 0.5e11
    h_noisy = h + 0.05e11 * np.sin(7 * thetas)
    h_noisy[9] = -60e11
    fitted, grid, kept = noise.isf_fit(thetas, h_noisy)
    assert len(grid) == len(fitted) == 64
    assert not kept[9] and kept.sum() >= 22
    assert np.mean(fitted) == pytest.approx(-0.5e11, abs=0.05e11)
    assert np.sqrt(np.mean(fitted ** 2)) == pytest.approx(math.sqrt(32e22 + 0.25e22), rel=0.02)
    with pytest.raises(ParameterError):
        noise.isf_fit(thetas[:5], h[:5])


def test_gated_density_white_is_duty_times_density():
    freq = np.logspace(3, 12, 4000)
    density = noise.gated_density(np.array([1e5]), freq, np.full_like(freq, 1e-24), 1.25e-9)
    assert density[0] == pytest.approx(0.125 * 1e-24, rel=0.03)
    slow = noise.gated_density(np.array([1e5]), freq, 1e-24 * (1 + 1e10 / freq), 1.25e-9)
    assert slow[0] - density[0] == pytest.approx(0.125 ** 2 * 1e-24 * 1e5, rel=0.03)
    with pytest.raises(ParameterError):
        noise.gated_density(np.array([1e5]), np.logspace(3, 7, 50), np.ones(50), 1.25e-9)
