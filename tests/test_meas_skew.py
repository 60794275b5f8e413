import math

import numpy as np
import pytest

from meas.skew import grid_offsets, read_run, run_figures, sampling_delay, skew, tap_errors, worst, wrap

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


# two synthetic runs of the skew deck

VDD = 1.8
REF_PERIOD = 10e-9
TAPS = 16
SPACING = REF_PERIOD / TAPS
TAP0 = 3.15e-9


def step(time, at, width=40e-12):
    return VDD * np.clip((time - at) / width + 0.5, 0, 1)


def tracked(time, edge, amplitude, delay, phase):
    """A track-and-hold of amplitude sin(omega (t + delay) + phase) that holds at edge."""
    return amplitude * np.sin(OMEGA * (np.minimum(time, edge) + delay) + phase)


def skew_run(phase, stop=13.4e-9, main_delay=10e-12, aux_delay=-10e-12, pins=None):
    time = np.arange(0, stop, 1e-12)
    pins = pins or {}
    data = {"time": time, "v(ref)": step(time, TAP0 - 0.7e-9, 0.3e-9), "v(xdll.vctl)": np.full_like(time, 0.9),
            "v(xdll.tap16)": step(time, TAP0 + 4e-12) - step(time, TAP0 + 5e-9) + step(time, TAP0 + 10e-9),
            "v(xaux.sel0)": np.full_like(time, VDD), "v(xaux.sel1)": np.zeros_like(time),
            "v(xaux.sel15)": np.zeros_like(time)}
    for tap in range(TAPS):
        edge = TAP0 + tap * SPACING + pins.get(tap, 0.0)
        data[f"v(tap{tap})"] = step(time, edge) - step(time, edge + 5e-9)
    main_edge, aux_edge = TAP0 + 0.40e-9, TAP0 + 0.44e-9
    data["v(trk_n)"] = step(time, main_edge)
    data["v(xaux.sampler_on)"] = VDD - step(time, aux_edge)
    main = tracked(time, main_edge, 0.29, main_delay, phase)
    aux = tracked(time, aux_edge, 0.23, aux_delay, phase)
    data.update({"v(hold_p)": 0.9 + main / 2, "v(hold_n)": 0.9 - main / 2,
                 "v(xaux.comp_p)": 0.9 + aux / 2, "v(xaux.comp_n)": 0.9 - aux / 2})
    # the buffer lags the drive by 20 ps everywhere, which moves no tap against tap 0
    buffer = 0.33 * np.sin(OMEGA * (time - 20e-12) + phase)
    data.update({"v(vbuf_p)": 0.9 + buffer / 2, "v(vbuf_n)": 0.9 - buffer / 2})
    return data


def skew_figures(in_phase_data, quadrature_data, in_phase_phase=-0.3):
    runs = []
    for data, phase in ((in_phase_data, in_phase_phase), (quadrature_data, math.pi / 2)):
        run = read_run(data, VDD, TAPS, SPACING, 0.4e-9)
        run["phase"] = phase
        runs.append(run)
    return run_figures(runs[0], runs[1], FREQUENCY, REF_PERIOD, TAPS)


def test_two_runs_give_the_skew_and_tap_errors():
    pins = {3: 3e-12, 9: -8e-12, 15: 5e-12}
    figures = skew_figures(skew_run(-0.3, pins=pins), skew_run(math.pi / 2, stop=4.7e-9))
    # main at tap0 + 410 ps, aux at tap0 + 430 ps
    assert figures["sampling_skew_s"] == pytest.approx(-20e-12, abs=0.2e-12)
    assert figures["samplers"]["aux"]["amplitude"] == pytest.approx(0.23, rel=1e-3)
    errors = figures["tap_errors"]
    assert sorted(errors) == list(range(1, TAPS))
    for tap in range(1, TAPS):
        assert errors[tap] == pytest.approx(pins.get(tap, 0.0), abs=0.3e-12)
    assert figures["worst_tap"] == 9
    assert figures["worst_tap_error_s"] == pytest.approx(-8e-12, abs=0.3e-12)


def test_skew_sign_follows_the_later_sampler():
    figures = skew_figures(skew_run(-0.3, main_delay=70e-12), skew_run(math.pi / 2, stop=4.7e-9, main_delay=70e-12))
    assert figures["sampling_skew_s"] == pytest.approx(+40e-12, abs=0.2e-12)


def test_read_run_reports_the_start_and_line():
    run = read_run(skew_run(-0.3), VDD, TAPS, SPACING, 0.4e-9)
    assert run["tap0"] == pytest.approx(TAP0, abs=0.1e-12)
    assert run["start_mismatch"] == pytest.approx(4e-12, abs=0.1e-12)
    assert run["line"] == pytest.approx(10e-9, abs=0.1e-12)
    assert len(run["taps"]) == TAPS
    assert len(read_run(skew_run(math.pi / 2, stop=4.7e-9), VDD, TAPS, SPACING, 0.4e-9)["taps"]) == 2


def test_garbled_runs_give_no_figure():
    quadrature = skew_run(math.pi / 2, stop=4.7e-9)
    missing = skew_run(-0.3)
    del missing["v(tap7)"]
    with pytest.raises(ValueError, match="v\\(tap7\\)"):
        skew_figures(missing, quadrature)

    # a run cut short shows too few tap edges
    with pytest.raises(ValueError, match="of 16 tap edges"):
        skew_figures(skew_run(-0.3, stop=11e-9), quadrature)

    # no held sample: the run stops before the held voltage is read
    with pytest.raises(ValueError, match="outside the run"):
        read_run(skew_run(-0.3, stop=TAP0 + 0.6e-9), VDD, TAPS, SPACING, 0.4e-9)

    no_edge = skew_run(-0.3)
    no_edge["v(trk_n)"] = np.zeros_like(no_edge["time"])
    with pytest.raises(ValueError, match="rising crossing"):
        read_run(no_edge, VDD, TAPS, SPACING, 0.4e-9)

    ring = skew_run(-0.3)
    ring["v(xaux.sel1)"] = ring["v(xaux.sel0)"]
    with pytest.raises(ValueError, match="tap 0 alone"):
        read_run(ring, VDD, TAPS, SPACING, 0.4e-9)

    flat = skew_run(-0.3)
    flat["v(vbuf_p)"] = flat["v(vbuf_n)"] = np.full_like(flat["time"], 0.9)
    with pytest.raises(ValueError, match="crossing"):
        skew_figures(flat, quadrature)
