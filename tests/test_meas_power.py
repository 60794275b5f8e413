import numpy as np
import pytest

from meas import raw
from meas.power import average_power

# Uneven steps, dense at the start, as a simulator takes them after a kick
TIME = 3e-6 * np.linspace(0, 1, 20001) ** 2


def test_constant_supply():
    current = np.full_like(TIME, -10e-3)
    assert average_power(TIME, 1.8, current) == pytest.approx(18e-3, rel=1e-12)
    assert average_power(TIME, 1.8, -current) == pytest.approx(-18e-3, rel=1e-12)


def test_sinusoidal_current_and_voltage():
    # Three whole periods: the mean of v i is V I + v1 i1 / 2
    angle = 2 * np.pi * 1e6 * TIME
    voltage = 1.8 + 0.1 * np.sin(angle)
    current = -(10e-3 + 4e-3 * np.sin(angle))
    expected = 1.8 * 10e-3 + 0.1 * 4e-3 / 2
    assert average_power(TIME, voltage, current) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("first, second", [(10e-3, 20e-3), (20e-3, 10e-3)])
def test_window_picks_its_part(first, second):
    time = np.concatenate([np.linspace(0, 1e-6, 11), np.linspace(1.001e-6, 2e-6, 7)])
    current = -np.where(time < 1e-6 + 1e-12, first, second)
    assert average_power(time, 1.8, current, stop=1e-6) == pytest.approx(1.8 * first, rel=1e-12)
    assert average_power(time, 1.8, current, start=1.001e-6) == pytest.approx(1.8 * second, rel=1e-12)
    assert average_power(time, 1.8, current, 0.25e-6, 0.75e-6) == pytest.approx(1.8 * first, rel=1e-12)

    # Half a microsecond either side of the step, which takes 1 ns
    middle = average_power(time, 1.8, current, 0.5e-6, 1.5e-6)
    assert middle == pytest.approx(1.8 * (first + second) / 2, rel=1e-3)


def test_rc_step_from_ngspice(rc_step):
    # The 1 V source delivers C dv(out) of charge after its step
    vectors = raw.read(rc_step["binary"])
    time = vectors["time"]
    start, stop = 1.001e-9, 4e-9
    charge = 1e-12 * (np.interp(stop, time, vectors["v(out)"]) - np.interp(start, time, vectors["v(out)"]))
    power = average_power(time, vectors["v(in)"], vectors["i(v1)"], start, stop)
    assert power == pytest.approx(1.0 * charge / (stop - start), rel=0.01)
    assert power == pytest.approx(0.95e-12 / 3e-9, rel=0.02)


@pytest.mark.parametrize("voltage, current, start, stop, message", [
    (1.8, np.zeros(5), None, None, "one length"),
    (np.ones(5), np.zeros(TIME.size), None, None, "voltage must be"),
    (1.8, np.full(TIME.size, np.nan), None, None, "not finite"),
    (1.8, np.zeros(TIME.size), -1e-6, 1e-6, "outside the run"),
    (1.8, np.zeros(TIME.size), 1e-6, 4e-6, "outside the run"),
    (1.8, np.zeros(TIME.size), 2e-6, 1e-6, "empty"),
])
def test_bad_input(voltage, current, start, stop, message):
    with pytest.raises(ValueError, match=message):
        average_power(TIME, voltage, current, start, stop)
