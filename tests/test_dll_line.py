import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD = 1.8
PERIOD = loop.REF_PERIOD
EDGE = loop.LINE_REF_EDGE


def pulse(time, rises, width=2e-9, rise=50e-12):
    """A train of pulses with linear edges that cross mid-rail at each rise time."""
    wave = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / rise + 0.5, 0.0, 1.0)
        down = np.clip((time - start - width) / rise + 0.5, 0.0, 1.0)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def line_run(tap0_delay, line, stop=loop.LINE_RUN_TIME):
    time = np.arange(0.0, stop, loop.DLL_STEP)
    tap0 = EDGE + tap0_delay
    # the pulse in flight leaves tap16 near the first tap0 edge
    return {"time": time, "v(tap0)": pulse(time, [tap0]), "v(xdll.tap16)": pulse(time, [tap0 - 30e-12, tap0 + line])}


def test_line_edges_known_answer():
    line, tap0 = loop.line_edges(line_run(0.68e-9, 10.2e-9), VDD)
    assert line == pytest.approx(10.2e-9, abs=1e-13)
    assert tap0 == pytest.approx(0.68e-9, abs=1e-13)


def test_line_longer_than_the_run_reads_infinite():
    line, _ = loop.line_edges(line_run(0.68e-9, 20e-9), VDD)
    assert math.isinf(line)


def test_line_run_that_stopped_short_fails():
    with pytest.raises(loop.BenchError, match="stopped"):
        loop.line_edges(line_run(0.68e-9, 10e-9, stop=8e-9), VDD)


def test_line_run_without_tap0_fails():
    data = line_run(0.68e-9, 10e-9)
    data["v(tap0)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError, match="tap0"):
        loop.line_edges(data, VDD)


def linear_line(control):
    """10 ns at 0.9 V, 9.8 ps/mV, and tap0 0.49 ps/mV."""
    return PERIOD + 9.8e-9 * (control - 0.9), 0.68e-9 + 0.49e-9 * (control - 0.9)


def test_control_step_lands_on_one_period():
    control = 0.92
    pair = [linear_line(control), linear_line(control + loop.TAP0_STEP)]
    found, line_slope, tap0_slope, inside = loop.control_step(control, pair)
    assert found == pytest.approx(0.9, abs=1e-9)
    assert line_slope == pytest.approx(9.8e-9, rel=1e-6)
    assert tap0_slope == pytest.approx(0.49e-9, rel=1e-6)
    assert inside


def test_control_step_far_away_asks_for_another_round():
    control = 1.1
    found, _, _, inside = loop.control_step(control, [linear_line(control), linear_line(control + loop.TAP0_STEP)])
    assert found == pytest.approx(0.9, abs=1e-9)
    assert not inside


def test_control_step_retreats_from_a_line_past_the_run():
    found, _, _, inside = loop.control_step(1.5, [(math.inf, 0.7e-9), (math.inf, 0.71e-9)])
    assert found == pytest.approx(1.5 - loop.LINE_RETREAT)
    assert not inside


def test_control_step_rejects_a_line_that_shortens():
    with pytest.raises(loop.BenchError, match="lengthen"):
        loop.control_step(0.9, [(10e-9, 0.7e-9), (9.9e-9, 0.71e-9)])


def test_start_state_as_ic_and_held():
    initial = {"xtop.vc1": 0.9057, "coil_p": 1.2}
    assert loop.start_state(initial) == [".ic v(xtop.vc1)=0.9057 v(coil_p)=1.2"]
    held = loop.start_state(initial, hold=True)
    assert "shold0 xtop.vc1 hold0 start_hold 0 start_switch" in held
    assert "vhold1 hold1 0 1.2" in held
    assert not any(line.startswith(".ic") for line in held)
