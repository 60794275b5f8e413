import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

FREQUENCY = 3.2e9


def ramp(start_rad, stop=40e-9, points=40001):
    time = np.linspace(0.0, stop, points)
    return {"time": time, "v(xtop.xvco.phase)": start_rad + 2 * math.pi * FREQUENCY * time}


def held_samples(data, times, lag_deg, amplitude=0.2):
    phase = np.interp(times, data["time"], data["v(xtop.xvco.phase)"])
    return [{"time": t, "held": amplitude * math.sin(p - math.radians(lag_deg))} for t, p in zip(times, phase)]


def test_phase_at_each_hold():
    data = ramp(math.radians(10.0))
    # a quarter oscillator period after t = 0 adds 90 degrees
    found = [{"time": 0.25 / FREQUENCY}, {"time": 10e-9 + 0.5 / FREQUENCY}]
    assert settle.oscillator_phases(data, found) == pytest.approx([100.0, 190.0], abs=1e-3)


def test_phase_outside_the_run_fails():
    with pytest.raises(settle.BenchError):
        settle.oscillator_phases(ramp(0.0), [{"time": 50e-9}])
    with pytest.raises(settle.BenchError):
        settle.oscillator_phases(ramp(0.0), [])


def test_zero_from_probes():
    first = ramp(math.radians(20.0))
    second = ramp(math.radians(130.0))
    times = [10.1e-9, 20.13e-9, 30.17e-9]
    probes = [(first, held_samples(first, times, 40.0)), (second, held_samples(second, times[:1], 40.0))]
    assert settle.oscillator_zero(probes) == pytest.approx(40.0, abs=0.01)


def test_zero_follows_the_held_sign():
    first = ramp(math.radians(20.0))
    second = ramp(math.radians(130.0))
    times = [10.1e-9, 20.13e-9]
    probes = [(first, held_samples(first, times, 40.0, amplitude=-0.2)),
              (second, held_samples(second, times, 40.0, amplitude=-0.2))]
    assert settle.oscillator_zero(probes) == pytest.approx(-140.0, abs=0.01)


def test_zero_without_spread_fails():
    data = ramp(0.0)
    with pytest.raises(ValueError):
        settle.oscillator_zero([(data, held_samples(data, [10e-9, 20e-9], 40.0))])


def gear_wave(levels, step=1e-9):
    time = np.arange(len(levels)) * step
    return {"time": time, "v(xtop.gear_a)": np.array(levels, dtype=float)}


def test_gear_drop_is_the_last_fall():
    data = gear_wave([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 0, 0])
    assert settle.gear_dropped(data, 1.8) == pytest.approx(8e-9)


def test_gear_drop_needs_a_fall():
    assert settle.gear_dropped(gear_wave([0, 0, 0, 0]), 1.8) is None
    assert settle.gear_dropped(gear_wave([0, 1.8, 0, 1.8]), 1.8) is None


def test_bypass_goes_on_the_options_line():
    text = "title\n.options method=trap klu\n.end\n"
    assert settle.with_bypass(text) == "title\n.options method=trap klu bypass=1\n.end\n"
    with pytest.raises(settle.BenchError):
        settle.with_bypass("title\n.end\n")


def test_start_holds_act_at_time_zero_only():
    lines = settle.start_holds({"xtop.xdll.vctl": 0.89187, "xtop.tap0": 3.1479e-05})
    assert lines == ["bstart0 xtop.xdll.vctl 0 i = (time > 0) ? 0 : 1000 * (v(xtop.xdll.vctl) - 0.89187)",
                     "bstart1 xtop.tap0 0 i = (time > 0) ? 0 : 1000 * (v(xtop.tap0) - 3.1479e-05)"]


def test_settle_deck_holds_the_dll_and_sets_the_truncation_tolerance():
    text = settle.settle_deck("title", Path("."), "h.spice", "n.spice", [], 1.8, ["vreg reg 0 0"],
                              {"xtop.vctrl": 0.9}, {"xtop.xdll.vctl": 0.89}, 2, None)
    assert "set num_threads=1\nset xtrtol=7\n" in text
    assert ".ic v(xtop.vctrl)=0.9\n" in text
    assert "bstart0 xtop.xdll.vctl 0 i = (time > 0) ? 0 : 1000 * (v(xtop.xdll.vctl) - 0.89)" in text
    assert "tran 2e-11 2e-08 0 2e-11" in text
