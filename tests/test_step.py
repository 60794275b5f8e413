import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import loop
from model.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("step_bench", ROOT / "benches" / "step.py")
step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step)

PERIOD = 10e-9


def simulated_step(charge, kvco, r, c1, c2, pulse, delay, samples):
    """Output phase at each sample after a unit reference step, by integrating the filter and oscillator."""

    def slope(current):
        def derivative(_, x):
            vctrl, vc1, _phase = x
            flow = (vctrl - vc1) / r
            return [(current - flow) / c2, flow / c1, 2 * math.pi * kvco * vctrl]
        return derivative

    state = [0.0, 0.0, 0.0]
    out = []
    for _ in range(samples):
        out.append(state[2])
        current = charge * (1.0 - state[2]) / pulse
        for start, stop, amps in ((0, delay, 0.0), (delay, delay + pulse, current), (delay + pulse, PERIOD, 0.0)):
            state = solve_ivp(slope(amps), (start, stop), state, rtol=1e-10, atol=1e-14).y[:, -1]
    return np.array(out)


def plan_loop(charge_scale=1.0):
    charge = loop.charge_per_radian(25e-6, loop.detector_gain(0.78, 0.3), 1.25e-9) * charge_scale
    return loop.Loop(charge, 106e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 1.6e-9)


def test_step_response_matches_integrated_loop():
    model = plan_loop()
    expected = simulated_step(model.charge_c, 106e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 1.6e-9, 21)
    response = model.step_response(21)
    assert response[0] == 0.0
    assert response[1] > 0
    assert np.max(np.abs(response - expected)) < 2e-3
    doubled = plan_loop(2.0).step_response(21)
    assert np.max(np.abs(doubled - expected)) > 0.1


def test_step_response_settles_to_the_step():
    response = plan_loop().step_response(400)
    assert response[-1] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("samples", [0, -3, 2.5])
def test_step_response_needs_whole_samples(samples):
    with pytest.raises(ParameterError):
        plan_loop().step_response(samples)


def test_normalised_response_known_answer_and_sign():
    base = np.array([0.3, 0.31, 0.33, 0.34])
    shape = np.array([0.0, 0.2, 0.6, 0.9])
    step_rad = math.radians(4.0)
    plus, minus = base - step_rad * shape, base + step_rad * shape
    assert step.normalised_response(plus, minus, step_rad) == pytest.approx(shape, abs=1e-12)
    assert step.normalised_response(minus, plus, step_rad) == pytest.approx(-shape, abs=1e-12)


@pytest.mark.parametrize("plus, minus, step_rad", [
    ([0.0, 0.1, 0.2], [0.0, 0.1], 0.07),
    ([0.0, float("nan"), 0.2], [0.0, 0.1, 0.2], 0.07),
    ([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], 0.0),
    ([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], -0.07),
    ([], [], 0.07),
])
def test_normalised_response_rejects_garbled_runs(plus, minus, step_rad):
    with pytest.raises(ValueError):
        step.normalised_response(plus, minus, step_rad)


def test_model_error_is_largest_difference_in_percent():
    measured = [0.0, 0.25, 0.62, 0.9]
    modelled = [0.0, 0.2, 0.5, 0.95]
    assert step.model_error_pct(measured, modelled) == pytest.approx(12.0)
    assert step.model_error_pct(modelled, measured) == pytest.approx(12.0)
    assert step.model_error_pct([0.0, -0.5, -1.0], [0.0, 0.5, 1.0]) == pytest.approx(200.0)


@pytest.mark.parametrize("measured, modelled", [
    ([0.0, 0.5, 1.0], [0.0, 0.5]),
    ([0.0, 0.5, float("inf")], [0.0, 0.5, 1.0]),
    ([0.0], [0.0]),
    ([[0.0, 0.5]], [[0.0, 0.5]]),
])
def test_model_error_rejects_garbled_responses(measured, modelled):
    with pytest.raises(ValueError):
        step.model_error_pct(measured, modelled)


def test_clock_edges_move_from_the_step_cycle():
    plain = step.clock_edges(1e-9, PERIOD, 5e-9, 4)
    moved = step.clock_edges(1e-9, PERIOD, 5e-9, 4, step_s=3.5e-12, step_cycle=2)
    assert plain == pytest.approx([1e-9, 6e-9, 11e-9, 16e-9, 21e-9, 26e-9, 31e-9, 36e-9])
    difference = np.array(moved) - np.array(plain)
    assert difference == pytest.approx([0, 0, 0, 0, 3.5e-12, 3.5e-12, 3.5e-12, 3.5e-12], abs=1e-18)


def slow_walk(slope=0.18, lag_deg=-17.0, charge_per_volt=-40e-15, offset=-0.3e-15):
    phases = np.radians(lag_deg - 20.0 + 4.0 * np.arange(10))
    held = slope * np.sin(phases - math.radians(lag_deg))
    # the pump clips outside its linear range, which the fit must leave out
    charges = charge_per_volt * np.clip(held, -0.06, 0.06) + offset
    return held, phases, charges


def test_slow_walk_known_answer():
    held, phases, charges = slow_walk()
    figures = step.slow_walk_figures(held, phases, charges)
    assert figures["held_slope_v"] == pytest.approx(0.18, rel=1e-6)
    assert math.degrees(figures["lag_rad"]) == pytest.approx(-17.0, abs=1e-6)
    assert figures["charge_per_volt"] == pytest.approx(-40e-15, rel=1e-6)


def test_slow_walk_sign_of_the_held_curve():
    held, phases, charges = slow_walk()
    figures = step.slow_walk_figures(-held, phases, charges)
    assert abs(math.degrees(figures["lag_rad"]) + 17.0) == pytest.approx(180.0, abs=1e-6)
    assert figures["charge_per_volt"] == pytest.approx(40e-15, rel=1e-6)


def test_slow_walk_needs_samples_near_zero():
    held, phases, charges = slow_walk()
    with pytest.raises(step.BenchError):
        step.slow_walk_figures(held + 0.2, phases, charges)
    with pytest.raises(ValueError):
        step.slow_walk_figures(held[:1], phases[:1], charges[:1])


def test_slow_walk_pump_zero_charge():
    held, phases, charges = slow_walk(offset=-0.3e-15)
    # -0.3 fC of offset against -40 fC/V puts the zero at -7.5 mV held
    assert step.slow_walk_figures(held, phases, charges)["zero_charge_v"] == pytest.approx(-7.5e-3, rel=1e-6)
    held, phases, charges = slow_walk(offset=0.3e-15)
    assert step.slow_walk_figures(held, phases, charges)["zero_charge_v"] == pytest.approx(7.5e-3, rel=1e-6)
