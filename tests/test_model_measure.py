import math

import numpy as np
import pytest

from model import loop, measure
from model.params import Band, ParameterError


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_rows_and_garbled_or_missing(tmp_path):
    rows = measure.read_rows(write(tmp_path, "a.dat", "1 2.5 3e9\n\n4 5 6\n"), 3)
    assert rows.shape == (2, 3) and rows[0, 2] == 3e9
    with pytest.raises(ParameterError):
        measure.read_rows(write(tmp_path, "b.dat", "1 2 3\n4 5\n"), 3)
    with pytest.raises(ParameterError):
        measure.read_rows(write(tmp_path, "c.dat", "1 2 nan\n"), 3)
    with pytest.raises(ParameterError):
        measure.read_rows(write(tmp_path, "d.dat", "1 2 x3\n"), 3)
    with pytest.raises(ParameterError):
        measure.read_rows(tmp_path / "missing.dat", 3)
    with pytest.raises(ParameterError):
        measure.read_rows(write(tmp_path, "e.dat", "\n"), 3)


def test_read_spectrum_pairs(tmp_path):
    path = write(tmp_path, "s.dat", "1e3 1e-9 1e3 2e-9\n1e4 3e-9 1e4 4e-9\n")
    freq, values = measure.read_spectrum(path)
    assert list(freq) == [1e3, 1e4]
    assert values[:, 1].tolist() == [2e-9, 4e-9]
    with pytest.raises(ParameterError):
        measure.read_spectrum(write(tmp_path, "t.dat", "1e4 1 1e4 1\n1e3 1 1e3 1\n"))


def tuning_rows(codes=range(16)):
    return np.array([[code, v, 3.0e9 + 25e6 * code + 100e6 * v] for code in codes for v in (0.35, 0.9, 1.45)])


def test_bands_from_rows_sorted_and_complete():
    rows = tuning_rows()[::-1]
    bands = measure.bands_from_rows(rows)
    assert [band.code for band in bands] == list(range(16))
    assert bands[3].vctrl.tolist() == [0.35, 0.9, 1.45]
    assert loop.local_gain(bands[3], 0.9) == pytest.approx(100e6)
    with pytest.raises(ParameterError):
        measure.bands_from_rows(tuning_rows(range(15)))
    with pytest.raises(ParameterError):
        measure.bands_from_rows(np.vstack([tuning_rows(), [[16, 0.9, 3.2e9]]]))


def test_local_gain_one_sided_at_the_end():
    band = Band(0, np.array([0.35, 1.0, 1.45]), np.array([3.0e9, 3.13e9, 3.2e9]))
    assert loop.local_gain(band, 1.45) == pytest.approx(70e6 / 0.45)
    assert loop.local_gain(band, 0.35) == pytest.approx(130e6 / 0.65)


def test_held_slope_sine_and_bent_curve():
    n = np.arange(24)
    # a drifting frequency: the phase step grows from cycle to cycle
    phases = 2 * math.pi * (0.2 * n + 0.004 * n ** 2)
    values = 0.1234 * np.sin(phases + 0.4)
    assert measure.held_slope(values, phases) == pytest.approx(0.1234, rel=1e-3)
    bent = 0.1234 * (np.sin(phases + 0.4) + 0.1 * np.sin(3 * (phases + 0.4)))
    assert measure.held_slope(bent, phases) == pytest.approx(0.1234 * 1.3, rel=1e-3)
    assert measure.held_slope(-values, phases) == pytest.approx(0.1234, rel=1e-3)
    rng = np.random.default_rng(1)
    with pytest.raises(ParameterError):
        measure.held_slope(rng.normal(size=24), phases)
    with pytest.raises(ParameterError):
        measure.held_slope(values[:5], phases[:5])


def test_phase_at_from_crossings():
    crossings = np.array([0.0, 1.0, 2.1, 3.0])
    assert measure.phase_at(crossings, [0.5, 2.65]) == pytest.approx([math.pi, 2 * math.pi * 0.55 / 0.9])
    with pytest.raises(ParameterError):
        measure.phase_at(crossings, [3.5])


def test_slope_sign():
    assert measure.slope([-0.02, 0.0, 0.02], [5e-7, 0.0, -5e-7]) == pytest.approx(-25e-6)
    with pytest.raises(ParameterError):
        measure.slope([0.1, 0.1], [1, 2])


def test_fit_filter_recovers_values():
    freq = np.logspace(4, 8.5, 40)
    z = loop.filter_impedance(2j * math.pi * freq, 12e3, 33e-12, 2.2e-12)
    r, c1, c2 = measure.fit_filter(freq, z)
    assert r == pytest.approx(12e3, rel=0.01)
    assert c1 == pytest.approx(33e-12, rel=0.01)
    assert c2 == pytest.approx(2.2e-12, rel=0.01)
    with pytest.raises(ParameterError):
        measure.fit_filter(freq, z * (1 + 0.5 * np.sin(np.log(freq))))


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.sin(2 * math.pi * 3.2e9 * time)
    rising = measure.crossings(time, wave)
    falling = measure.crossings(time, wave, rising=False)
    assert rising[:2] == pytest.approx([1 / 3.2e9, 2 / 3.2e9], abs=1e-15)
    assert falling[0] == pytest.approx(0.5 / 3.2e9, abs=1e-15)
