import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

OSC_HZ = 3.2e9
STEP = 1 / OSC_HZ / 200


def oscillator_prerun(end=60e-9):
    """A settled oscillator after a start transient on its slow nodes, as a pre-run's raw file holds it."""
    time = np.arange(0.0, end, STEP)
    phase = 2 * math.pi * OSC_HZ * time
    settling = np.exp(-time / 8e-9)
    return {
        "time": time,
        "v(coil_p)": 1.15 + 0.5 * np.sin(phase),
        "v(coil_n)": 1.15 - 0.5 * np.sin(phase),
        "v(xcoil.mid)": 1.15 - 0.5 * np.sin(phase) + 0.05 * np.cos(phase),
        "v(xvco.tank_p)": 1.15 + 0.5 * np.sin(phase),
        "v(xvco.tank_n)": 1.15 - 0.5 * np.sin(phase),
        "v(xvco.scm)": 1.207 - 0.02 * settling + 0.01 * np.sin(2 * phase),
        "v(xvco.dcm)": 1.635 - 0.01 * settling,
        "v(xvco.tail)": 0.498 + 0.05 * np.sin(2 * phase),
        "v(xvco.ota_out)": np.full_like(time, 0.632),
        "v(xvco.xrdiv1.rb)": np.zeros_like(time),
        "v(ib)": 0.8245 + 0.01 * settling,
    }


def test_settled_oscillator_known_answer():
    state, figures = loop.settled_oscillator(oscillator_prerun())
    assert state["xtop.xvco.scm"] == pytest.approx(1.207, abs=2e-4)
    assert state["xtop.xvco.dcm"] == pytest.approx(1.635, abs=2e-4)
    assert state["xtop.xvco.tail"] == pytest.approx(0.498, abs=2e-4)
    assert state["xtop.ib_vco"] == pytest.approx(0.8245, abs=2e-4)
    # the coil's ends carry the peak drop on its series resistor, about the common mode
    assert state["coil_p"] - state["coil_n"] == pytest.approx(0.05, rel=1e-3)
    assert 0.5 * (state["coil_p"] + state["coil_n"]) == pytest.approx(1.15, abs=1e-4)
    assert not {"xtop.xvco.tank_p", "xtop.xvco.tank_n", "xtop.xvco.xrdiv1.rb"} & set(state)
    assert figures["frequency"] == pytest.approx(OSC_HZ, rel=1e-4)
    assert figures["amplitude"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("missing", ["v(xcoil.mid)", "v(ib)", "v(coil_n)"])
def test_settled_oscillator_needs_its_nodes(missing):
    data = oscillator_prerun()
    del data[missing]
    with pytest.raises(loop.BenchError):
        loop.settled_oscillator(data)


def test_settled_oscillator_needs_a_running_oscillator():
    data = oscillator_prerun(end=5e-9)
    with pytest.raises(loop.BenchError):
        loop.settled_oscillator(data)


def probe_run(frequency, vctrl, end=26e-9):
    time = np.arange(0.0, end, STEP)
    phase = 2 * math.pi * frequency * time
    return {"time": time, "v(coil_p)": 0.5 * np.sin(phase), "v(coil_n)": -0.5 * np.sin(phase),
            "v(xtop.vctrl)": np.full_like(time, vctrl)}


@pytest.mark.parametrize("offset_hz", [300e3, -300e3])
def test_lock_voltage_trims_to_the_target_both_ways(offset_hz):
    gain = 100e6
    lock = loop.lock_voltage(probe_run(OSC_HZ + offset_hz, 0.9), gain, 26e-9)
    assert lock["frequency"] == pytest.approx(OSC_HZ + offset_hz, rel=1e-6)
    assert lock["mean_vctrl"] == pytest.approx(0.9, abs=1e-9)
    assert lock["vctrl"] == pytest.approx(0.9 - offset_hz / gain, abs=5e-5)


def test_lock_voltage_needs_the_oscillator():
    data = probe_run(OSC_HZ, 0.9)
    data["v(coil_p)"] = np.zeros_like(data["time"])
    data["v(coil_n)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchError):
        loop.lock_voltage(data, 100e6, 26e-9)


def probe_samples(tracked, held_gain=0.2, lag=-40.0, start=11.7e-9):
    return [{"time": start + 10e-9 * k, "tracked": phase,
             "held": held_gain * math.sin(math.radians(phase - lag))} for k, phase in enumerate(tracked)]


def test_equilibrium_start_known_answer():
    first = probe_samples([-130.0, -125.0])
    second = probe_samples([-30.0, -33.0])
    result = loop.equilibrium_start(first, second, 0.9, 0.9, 100e6, 0.0)
    assert result["gain"] == pytest.approx(0.2, rel=1e-6)
    assert result["lag"] == pytest.approx(-40.0, abs=1e-6)
    assert result["error_deg"] == pytest.approx(10.0, abs=1e-6)
    # a sample 10 degrees late wants the reference 10 degrees of the oscillator earlier
    assert result["shift"] == pytest.approx(-10.0 / 360 / OSC_HZ, rel=1e-6)


def test_equilibrium_start_aims_at_the_pump_zero():
    first = probe_samples([-130.0, -125.0])
    second = probe_samples([-30.0, -33.0])
    zero_v = 0.2 * math.sin(math.radians(10.0))
    result = loop.equilibrium_start(first, second, 0.9, 0.9, 100e6, zero_v)
    assert result["zero_deg"] == pytest.approx(10.0, abs=1e-6)
    assert result["error_deg"] == pytest.approx(0.0, abs=1e-6)
    negative = loop.equilibrium_start(first, second, 0.9, 0.9, 100e6, -zero_v)
    assert negative["error_deg"] == pytest.approx(20.0, abs=1e-6)


def test_equilibrium_start_carries_the_vc1_change():
    first = probe_samples([-130.0, -125.0])
    second = probe_samples([-40.0, -42.0])
    # 2 mV higher at 100 MHz/V runs 200 kHz faster, 0.8424 degrees by 11.7 ns
    higher = loop.equilibrium_start(first, second, 0.9, 0.902, 100e6, 0.0)
    lower = loop.equilibrium_start(first, second, 0.902, 0.9, 100e6, 0.0)
    assert higher["moved"] == pytest.approx(0.8424, rel=1e-6)
    assert higher["error_deg"] == pytest.approx(0.8424, rel=1e-6)
    assert lower["error_deg"] == pytest.approx(-0.8424, rel=1e-6)


def test_equilibrium_start_rejects_a_zero_beyond_the_swing():
    first = probe_samples([-130.0, -125.0])
    second = probe_samples([-30.0, -33.0])
    with pytest.raises(loop.BenchError):
        loop.equilibrium_start(first, second, 0.9, 0.9, 100e6, 0.25)


def test_equilibrium_start_takes_the_held_slope_when_the_samples_bunch():
    first = probe_samples([-41.0, -40.5])
    second = probe_samples([-39.0, -38.0])
    with pytest.raises(ValueError):
        loop.equilibrium_start(first, second, 0.9, 0.9, 100e6, 0.0)
    result = loop.equilibrium_start(first, second, 0.9, 0.9, 100e6, 0.0, held_slope=0.2)
    assert result["gain"] == pytest.approx(0.2, rel=1e-9)
    assert result["lag"] == pytest.approx(-40.0, abs=1e-6)
    assert result["error_deg"] == pytest.approx(1.0, abs=1e-6)
    # half the slope doubles each sample's phase from the zero: 0.5, 0.5, -1 and -2 degrees become
    # about 1, 1, -2 and -4, which moves the mean lag by about 0.375 degrees
    half = loop.equilibrium_start(first, second, 0.9, 0.9, 100e6, 0.0, held_slope=0.1)
    assert half["lag"] == pytest.approx(-40.376, abs=0.01)


def test_equilibrium_start_rejects_a_sample_beyond_the_held_slope():
    first = probe_samples([-41.0, -40.5], held_gain=0.2, lag=-80.0)
    second = probe_samples([-39.0, -38.0], held_gain=0.2, lag=-80.0)
    with pytest.raises(loop.BenchError):
        loop.equilibrium_start(first, second, 0.9, 0.9, 100e6, 0.0, held_slope=0.1)
