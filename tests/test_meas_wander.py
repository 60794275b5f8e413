import numpy as np
import pytest

from meas.crossings import crossings
from meas.wander import (grid_phases, hold_response, lock_window, lock_wander, sample_phase, settling_time,
                         tracked_phase)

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


# track-and-hold sample phase

FREQUENCY = 3.2e9
HOLD = 5e-9


def tracked_wave(amplitude=0.23, offset=0.0, crossing=HOLD):
    time = np.arange(0, 6e-9, 2e-12)
    return time, offset + amplitude * np.sin(2 * np.pi * FREQUENCY * (time - crossing))


@pytest.mark.parametrize("degrees", [-30.0, -5.0, 0.0, 12.0, 40.0])
def test_sample_phase_reads_the_angle(degrees):
    # The sample is taken 60 ps after the hold command, at the given angle past the rising crossing.
    instant = HOLD + 60e-12
    crossing = instant - degrees / 360 / FREQUENCY
    time, tracked = tracked_wave(crossing=crossing)
    held = 0.23 * np.sin(np.radians(degrees))
    phase, amplitude, delay = sample_phase(time, tracked, HOLD, held, FREQUENCY)
    assert phase == pytest.approx(degrees, abs=0.05)
    assert amplitude == pytest.approx(0.23, rel=1e-3)
    assert delay == pytest.approx(60e-12, abs=0.1e-12)


def test_sample_phase_on_the_falling_side():
    instant = HOLD + 60e-12
    crossing = instant - 150 / 360 / FREQUENCY
    time, tracked = tracked_wave(crossing=crossing)
    held = 0.23 * np.sin(np.radians(150))
    phase, _, _ = sample_phase(time, tracked, HOLD, held, FREQUENCY)
    assert phase == pytest.approx(150.0, abs=0.05)

    # the same held voltage read on the rising side is 30 degrees, so the side is not guessed
    crossing = instant - 30 / 360 / FREQUENCY
    time, tracked = tracked_wave(crossing=crossing)
    assert sample_phase(time, tracked, HOLD, held, FREQUENCY)[0] == pytest.approx(30.0, abs=0.05)


def test_sample_phase_sign_follows_the_held_voltage():
    time, tracked = tracked_wave(crossing=HOLD + 60e-12)
    assert sample_phase(time, tracked, HOLD, 0.05, FREQUENCY)[0] > 0
    assert sample_phase(time, tracked, HOLD, -0.05, FREQUENCY)[0] < 0
    # half the amplitude doubles the angle a held voltage stands for, near zero
    small = sample_phase(time, tracked * 0.5, HOLD, 0.02, FREQUENCY)[0]
    large = sample_phase(time, tracked, HOLD, 0.02, FREQUENCY)[0]
    assert small / large == pytest.approx(2.0, rel=0.01)


def test_sample_phase_counts_from_the_held_zero():
    # A 20 mV offset on the tracked voltage moves the zero-holding instant, not the reading.
    time, tracked = tracked_wave(offset=0.02, crossing=HOLD + 60e-12)
    zero = HOLD + 60e-12 + np.arcsin(-0.02 / 0.23) / (2 * np.pi * FREQUENCY)
    held = 0.02 + 0.23 * np.sin(2 * np.pi * FREQUENCY * (zero + 10 / 360 / FREQUENCY - (HOLD + 60e-12)))
    assert sample_phase(time, tracked, HOLD, held, FREQUENCY)[0] == pytest.approx(10.0, abs=0.1)


def test_sample_phase_rejects_bad_input():
    time, tracked = tracked_wave()
    with pytest.raises(ValueError, match="too few"):
        sample_phase(time, tracked, 0.03e-9, 0.0, FREQUENCY)
    with pytest.raises(ValueError, match="does not swing"):
        sample_phase(time, np.zeros_like(time), HOLD, 0.0, FREQUENCY)
    with pytest.raises(ValueError):
        sample_phase(time, tracked, HOLD, np.nan, FREQUENCY)
    bad = tracked.copy()
    bad[2400] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        sample_phase(time, bad, HOLD, 0.0, FREQUENCY)
    with pytest.raises(ValueError, match="one length"):
        sample_phase(time, tracked[:-1], HOLD, 0.0, FREQUENCY)


@pytest.mark.parametrize("degrees", [-120.0, -30.0, 0.0, 45.0, 170.0])
def test_tracked_phase_at_the_hold(degrees):
    crossing = HOLD - degrees / 360 / FREQUENCY
    time, tracked = tracked_wave(crossing=crossing)
    phase, amplitude = tracked_phase(time, tracked, HOLD, FREQUENCY)
    assert phase == pytest.approx(degrees, abs=0.05)
    assert amplitude == pytest.approx(0.23, rel=1e-3)


def test_tracked_phase_counts_from_the_offset_zero():
    time, tracked = tracked_wave(offset=0.05, crossing=HOLD)
    expected = -np.degrees(np.arcsin(-0.05 / 0.23))
    assert tracked_phase(time, tracked, HOLD, FREQUENCY)[0] == pytest.approx(expected, abs=0.05)


def test_tracked_phase_rejects_bad_input():
    time, tracked = tracked_wave()
    with pytest.raises(ValueError, match="too few"):
        tracked_phase(time, tracked, 0.03e-9, FREQUENCY)
    with pytest.raises(ValueError, match="does not swing"):
        tracked_phase(time, np.full_like(time, 0.9), HOLD, FREQUENCY)
    with pytest.raises(ValueError):
        tracked_phase(time, tracked, HOLD, 0.0)


@pytest.mark.parametrize("phases", [[-100.0, -60.0, -20.0], [-20.0, -100.0], [170.0, -170.0, -150.0]])
def test_hold_response_finds_gain_and_lag(phases):
    lag = {3: -54.0, 2: 10.0}[len(phases)] if phases[0] != 170.0 else 175.0
    held = [0.19 * np.sin(np.radians(p - lag)) for p in phases]
    gain, found = hold_response(phases, held)
    assert gain == pytest.approx(0.19, rel=1e-6)
    assert (found - lag + 180) % 360 - 180 == pytest.approx(0.0, abs=1e-6)


def test_hold_response_sign_of_the_lag():
    # held rising through zero at +20 degrees, not at -20 or 200
    held = [0.2 * np.sin(np.radians(p - 20.0)) for p in (0.0, 40.0)]
    assert hold_response([0.0, 40.0], held)[1] == pytest.approx(20.0, abs=1e-6)
    assert hold_response([0.0, 40.0], [-h for h in held])[1] == pytest.approx(-160.0, abs=1e-6)


def test_hold_response_rejects_bad_input():
    with pytest.raises(ValueError, match="span less"):
        hold_response([10.0, 12.0], [0.01, 0.02])
    with pytest.raises(ValueError, match="at least two"):
        hold_response([10.0], [0.01])
    with pytest.raises(ValueError, match="not finite"):
        hold_response([10.0, np.nan], [0.01, 0.02])
