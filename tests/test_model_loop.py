import math

import numpy as np
import pytest

from model import loop
from model.params import Band, LoopParams, ParameterError


def second_order(zeta_target=0.8, fn_hz=0.7e6, kvco=130e6, r=12e3, c1=33e-12):
    """A sampled loop so fast against its bandwidth that it is the textbook type-II loop."""
    wn = 2 * math.pi * fn_hz
    zeta = r * c1 * wn / 2
    average = wn ** 2 * c1 / (2 * math.pi * kvco)
    ref = 1e11
    return loop.Loop(average / ref, kvco, r, c1, 1e-17, 1e-13, 0.0, ref_hz=ref), zeta, wn


def test_textbook_second_order_bandwidth_and_margin():
    model, zeta, wn = second_order()
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(4 * zeta ** 4 + 1) - 2 * zeta ** 2)))
    bandwidth = wn / (2 * math.pi) * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert model.stable()
    assert model.phase_margin_deg() == pytest.approx(margin, abs=0.2)
    assert model.bandwidth_hz() == pytest.approx(bandwidth, rel=0.005)


def test_gain_doubles_bandwidth_roughly_not_exactly():
    slow, _, _ = second_order()
    fast = loop.Loop(slow.charge_c * 2, slow.kvco_hz, slow.r_ohm, slow.c1_f, slow.c2_f,
                     slow.pulse_s, slow.delay_s, ref_hz=slow.ref_hz)
    ratio = fast.bandwidth_hz() / slow.bandwidth_hz()
    assert 1.5 < ratio < 2.2


def test_nominal_plan_loop():
    # the plan's nominal loop: 0.3 V at 0.78 track gain, 25 uS for 1.25 ns, 130 MHz/V
    charge = loop.charge_per_radian(25e-6, loop.detector_gain(0.78, 0.3), 1.25e-9)
    model = loop.Loop(charge, 130e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 1.25e-9)
    assert 1.5e6 < model.bandwidth_hz() < 2.0e6
    assert 55 < model.phase_margin_deg() < 64


def test_loop_delay_costs_margin():
    charge = loop.charge_per_radian(25e-6, 0.234, 1.25e-9)
    early = loop.Loop(charge, 200e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 0.0)
    late = loop.Loop(charge, 200e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 8.0e-9)
    assert late.phase_margin_deg() < early.phase_margin_deg() - 1


def test_charge_ignores_pump_sign_and_negative_gain_fails():
    assert loop.charge_per_radian(-25e-6, 0.2, 1e-9) == pytest.approx(5e-15)
    with pytest.raises(ParameterError):
        loop.Loop(5e-15, -130e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 1e-9)
    with pytest.raises(ParameterError):
        loop.Loop(float("nan"), 130e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 1e-9)


def test_unstable_loop_is_found():
    charge = loop.charge_per_radian(25e-6, 0.234, 1.25e-9)
    model = loop.Loop(charge * 400, 270e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 1e-9)
    assert not model.stable()


def test_filter_impedance_limits():
    low = loop.filter_impedance(2j * math.pi * 1e3, 12e3, 33e-12, 2.2e-12)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 1e3 * 35.2e-12), rel=0.01)
    high = loop.filter_impedance(2j * math.pi * 1e10, 12e3, 33e-12, 2.2e-12)
    assert abs(high) == pytest.approx(1 / (2 * math.pi * 1e10 * 2.2e-12), rel=0.01)


def rows_of(bandwidths):
    return [{"code": k, "bandwidth_hz": b, "phase_margin_deg": 60.0, "stable": True}
            for k, b in enumerate(bandwidths)]


@pytest.mark.parametrize("bandwidths, expected", [
    ([1.5e6, 3.9e6], 3.9e6), ([3.9e6, 1.5e6], 3.9e6),
    ([0.8e6, 2.0e6], 0.8e6), ([2.0e6, 0.8e6], 0.8e6),
    ([1.1e6, 4.5e6], 4.5e6), ([4.5e6, 1.1e6], 4.5e6),
])
def test_worst_bandwidth_both_orders(bandwidths, expected):
    assert loop.worst_bandwidth(rows_of(bandwidths))["bandwidth_hz"] == expected


def test_worst_phase_margin_both_orders_and_unstable_first():
    rows = [{"code": 0, "phase_margin_deg": 55.0, "stable": True},
            {"code": 1, "phase_margin_deg": 48.0, "stable": True}]
    assert loop.worst_phase_margin(rows)["code"] == 1
    assert loop.worst_phase_margin(rows[::-1])["code"] == 1
    rows.append({"code": 2, "phase_margin_deg": 70.0, "stable": False})
    assert loop.worst_phase_margin(rows)["code"] == 2
    assert loop.worst_phase_margin(rows[::-1])["code"] == 2


def params(**changes):
    vctrl = np.array([0.35, 0.9, 1.45])
    bands = [Band(code, vctrl, 3.0e9 + 25e6 * code + np.array([0.0, 110e6, 150e6])) for code in range(16)]
    values = dict(corner="tt", bands=bands, amplitude_v=0.3, track_gain=0.78, aux_amplitude_v=0.2,
                  window_hi_v=0.15, window_lo_v=-0.15, gm_s=-25e-6, gear_ratio=4.0, pulse_s=1.25e-9,
                  r_ohm=12e3, c1_f=33e-12, c2_f=2.2e-12, sweep_a=15e-6, vpreset_v=0.35,
                  loop_delay_s=1.9e-9)
    values.update(changes)
    return LoopParams(**values)


def test_band_figures_take_only_bands_reaching_target():
    rows = loop.band_figures(params())
    codes = [row["code"] for row in rows]
    # band k spans 3.0 + 0.025 k to 3.15 + 0.025 k GHz
    assert codes == [k for k in range(16) if 3.0e9 + 25e6 * k <= 3.2e9 <= 3.15e9 + 25e6 * k]
    steep = next(row for row in rows if row["vctrl_v"] < 0.9)
    flat = next(row for row in rows if row["vctrl_v"] > 0.9)
    assert steep["kvco_hz_per_v"] == pytest.approx(200e6, rel=0.01)
    assert flat["kvco_hz_per_v"] == pytest.approx(40e6 / 0.55, rel=0.01)
    assert steep["bandwidth_hz"] > flat["bandwidth_hz"]


def test_band_amplitude_sets_detector_gain():
    base = params()
    band = base.bands[8]
    small = params(band_amplitude_v={8: 0.15})
    full = loop.band_loop(base, band)
    half = loop.band_loop(small, small.bands[8])
    assert half.charge_c == pytest.approx(full.charge_c / 2)


def test_no_band_at_target_fails():
    vctrl = np.array([0.35, 1.45])
    bands = [Band(code, vctrl, np.array([2.5e9, 2.6e9]) + 1e6 * code) for code in range(16)]
    with pytest.raises(ParameterError):
        loop.band_figures(params(bands=bands))


@pytest.mark.parametrize("change", [{"amplitude_v": float("nan")}, {"track_gain": 3.0}, {"r_ohm": None},
                                    {"c1_f": 33.0}, {"band_amplitude_v": {3: float("nan")}}])
def test_missing_or_garbled_figure_fails(change):
    with pytest.raises(ParameterError):
        params(**change)


def test_pump_pulse_outside_the_period_fails():
    with pytest.raises(ParameterError):
        loop.Loop(5e-15, 130e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, 9.5e-9)
    with pytest.raises(ParameterError):
        loop.Loop(5e-15, 130e6, 12e3, 33e-12, 2.2e-12, 1.25e-9, -0.1e-9)
