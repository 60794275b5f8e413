import numpy as np
import pytest

from meas.crossings import crossings
from meas.wander import grid_phases, lock_window, lock_wander, settling_time

REFERENCE_PERIOD = 10e-9
GRID_PERIOD = REFERENCE_PERIOD / 32
CYCLES = 40
EDGES = 2e-9 + REFERENCE_PERIOD * np.arange(CYCLES + 1)


def oscillator(frequency, phase_deg=45.0):
    count = int(EDGES[-1] * frequency) + 1
    return EDGES[0] + phase_deg / 360 * GRID_PERIOD + np.arange(-32, count) / frequency


def test_perfect_lock_reads_zero():
    window = lock_window(oscillator(3.2e9), EDGES)
    assert window["wander_deg"] < 1e-6
    assert window["phase_deg"] == pytest.approx(45.0, abs=1e-6)
    assert window["crossings"] == 320


@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_frequency_offset_drifts_through_the_window(offset):
    # The phase moves by 360 (f - f_grid) degrees a second, about 36 degrees
    # over ten reference cycles at 1 MHz. Start at 350 so the window wraps.
    times = oscillator(3.2e9 + offset, phase_deg=350.0)
    inside = times[(times >= EDGES[-11]) & (times < EDGES[-1])]
    expected = 360 * abs(offset) * (inside[-1] - inside[0])
    assert expected == pytest.approx(36.0, rel=0.01)
    assert lock_wander(times, EDGES) == pytest.approx(expected, abs=1e-3)

    # A fast oscillator leads more with every crossing
    t, phases = grid_phases(times[:40], EDGES)
    slope = np.polyfit(t, np.unwrap(np.radians(phases)), 1)[0]
    assert np.sign(slope) == -np.sign(offset)


@pytest.mark.parametrize("before, after", [(350.0, 10.0), (10.0, 350.0)])
def test_phase_step_in_window(before, after):
    times = oscillator(3.2e9, phase_deg=before)
    late = times > EDGES[-5]
    times[late] += (after - before) / 360 * GRID_PERIOD
    assert lock_wander(times, EDGES) == pytest.approx(20.0, abs=1e-6)


def test_step_before_window_is_not_counted():
    times = oscillator(3.2e9, phase_deg=100.0)
    times[times > EDGES[-20]] += 30 / 360 * GRID_PERIOD
    times[times > EDGES[-5]] += 5 / 360 * GRID_PERIOD
    window = lock_window(times, EDGES)
    assert window["wander_deg"] == pytest.approx(5.0, abs=1e-6)
    assert lock_wander(times, EDGES, cycles=3) < 1e-6


def test_wrong_harmonic_reads_large():
    window = lock_window(oscillator(3.1e9), EDGES)
    assert window["wander_deg"] > 300
    assert window["crossings"] == 310


def test_ratio_sets_the_grid():
    times = oscillator(1.6e9, phase_deg=0.0) + 100e-12
    assert lock_window(times, EDGES, ratio=16)["phase_deg"] == pytest.approx(360 * 100 / 625, abs=1e-6)
    assert lock_window(times, EDGES, ratio=32)["phase_deg"] == pytest.approx(360 * 100 / 312.5, abs=1e-6)


def test_reference_edge_direction():
    # A 30 % duty reference, so its falling edges sit 3 ns, or 9.6 grid
    # periods, after the rising ones.
    time = np.arange(0, 200e-9, 2e-12)
    cycle = np.mod(time - 2e-9, REFERENCE_PERIOD)
    reference = 1.8 * np.clip(np.minimum(cycle / 50e-12, (3e-9 - cycle) / 50e-12 + 1), 0, 1)
    delay = 2e-9 + 25e-12 + 45 / 360 * GRID_PERIOD
    vp = np.sin(2 * np.pi * 3.2e9 * (time - delay))

    rising = crossings(time, reference, 0.9, "rising")
    falling = crossings(time, reference, 0.9, "falling")
    osc = crossings(time, vp)
    assert lock_window(osc, rising)["phase_deg"] == pytest.approx(45.0, abs=0.1)
    assert lock_window(osc, falling)["phase_deg"] == pytest.approx(45.0 - 0.6 * 360 + 360, abs=0.1)
    assert lock_window(crossings(time, -vp), rising)["phase_deg"] == pytest.approx(225.0, abs=0.1)

    with pytest.raises(ValueError, match="evenly spaced"):
        lock_window(osc, crossings(time, reference, 0.9, "both"))


@pytest.mark.parametrize("amplitude", [90.0, -90.0])
def test_settling_time_of_a_decaying_error(amplitude):
    tau = 60e-9
    k = np.arange(int(EDGES[-1] / GRID_PERIOD) + 1)
    error = amplitude * np.exp(-k * GRID_PERIOD / tau)
    times = k * GRID_PERIOD + (30 + error) / 360 * GRID_PERIOD

    inside = (times >= EDGES[0]) & (times < EDGES[-1])
    remaining = np.abs(error[inside] - error[inside][-1])
    expected = times[inside][np.flatnonzero(remaining <= 10)[0]]
    assert expected == pytest.approx(tau * np.log(9), abs=2 * GRID_PERIOD)
    assert settling_time(times, EDGES, 10) == pytest.approx(expected, abs=1e-15)


def test_no_settling_when_the_window_moves():
    times = oscillator(3.2e9)
    times[times > EDGES[-5]] += 20 / 360 * GRID_PERIOD
    assert settling_time(times, EDGES, 10) is None
    assert settling_time(times, EDGES, 25) == pytest.approx(times[times >= EDGES[0]][0])


def test_missing_reference_edge():
    with pytest.raises(ValueError, match="evenly spaced"):
        lock_wander(oscillator(3.2e9), np.delete(EDGES, 20))


def test_too_few_reference_edges():
    with pytest.raises(ValueError, match="11 edges"):
        lock_wander(oscillator(3.2e9), EDGES[:5])


def test_no_crossings_in_window():
    times = oscillator(3.2e9)
    with pytest.raises(ValueError, match="no crossings"):
        lock_wander(times[times < EDGES[-12]], EDGES)


@pytest.mark.parametrize("times", [[], [1e-9, np.nan], [2e-9, 1e-9]])
def test_garbled_crossings(times):
    with pytest.raises(ValueError):
        lock_wander(np.array(times), EDGES)
