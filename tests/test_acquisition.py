import math

import pytest

from model import acquisition
from model.acquisition import AcquisitionError, calibrate_all, unpack
from tests.test_plant import params


def test_unpack_reads_every_field():
    status = unpack(0b1011_1_0_1_0_1_0_1_1_0_1_1_0)
    controls = status.controls
    assert controls.band == 11
    assert (controls.step, controls.arm, controls.mode, controls.ring_rst) == (1, 0, 1, 0)
    assert (controls.sweep, controls.preset, controls.gear, controls.pol) == (1, 0, 1, 1)
    assert controls.dll_start == 0
    assert (status.locked, status.cal_done, status.cal_fail) == (1, 1, 0)


def test_start_runs_cover_every_code_with_fixed_phases():
    runs = acquisition.start_runs(3, seed=1)
    assert [code for code, _ in runs] == [code for code in range(16) for _ in range(3)]
    assert runs == acquisition.start_runs(3, seed=1)
    assert runs != acquisition.start_runs(3, seed=2)


def test_no_phases_fails(tmp_path):
    with pytest.raises(ValueError):
        calibrate_all(params(), tmp_path, phases=0)


def test_garbled_parameters_fail(tmp_path):
    loop = params()
    loop.window_lo_v = 0.1
    with pytest.raises(ValueError):
        calibrate_all(loop, tmp_path, phases=1)


def test_missing_results_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(acquisition, "simulate", lambda *args: [])
    with pytest.raises(AcquisitionError):
        calibrate_all(params(), tmp_path, phases=1)


def test_one_phase_from_every_code(tmp_path):
    result = calibrate_all(params(), tmp_path, phases=1, seed=3)
    runs = result["runs"]
    assert sorted(run["start_code"] for run in runs) == list(range(16))
    locked = [run["time_us"] for run in runs if run["outcome"] == "true_lock"]
    assert result["worst_us"] == max(locked)
    assert result["uncorrected"] == sorted({run["start_code"] for run in runs if run["outcome"] != "true_lock"})

    # code 8 covers 3.19 to 3.33 GHz, so the first sweep from the preset finds true lock
    first = next(run for run in runs if run["start_code"] == 8)
    assert first["outcome"] == "true_lock" and first["bands"] == [8]
    assert 1.0 < first["time_us"] < 10.0
    assert math.isfinite(result["cpu_s"]) and result["cpu_s"] > 0
