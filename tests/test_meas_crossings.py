import numpy as np
import pytest

from meas.crossings import crossings, frequency

PERIOD = 1 / 3.2e9


def sine(delay, cycles=20, points=50):
    time = np.arange(cycles * points + 1) * PERIOD / points
    return time, np.sin(2 * np.pi * (time - delay) / PERIOD)


def test_rising_and_falling_edges_of_a_sine():
    delay = 0.13 * PERIOD
    time, signal = sine(delay)

    rising = crossings(time, signal, edge="rising")
    falling = crossings(time, signal, edge="falling")
    assert rising[:3] == pytest.approx(delay + PERIOD * np.arange(3), abs=1e-4 * PERIOD)
    assert falling[:3] == pytest.approx(delay + PERIOD * (np.arange(3) + 0.5), abs=1e-4 * PERIOD)
    assert np.array_equal(crossings(time, signal, edge="both"), np.sort(np.concatenate([rising, falling])))


def test_level_on_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, signal, level=0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, level=0.25, edge="falling") == pytest.approx([1.75, 3.75])
    assert crossings(time, signal, level=0.75) == pytest.approx([0.75, 2.75])


def test_sample_on_the_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert crossings(time, [-1.0, 0.0, 1.0, 0.0, -1.0], edge="both") == pytest.approx([1.0, 3.0])
    assert len(crossings(time, [-1.0, 0.0, -1.0, 0.0, -1.0], edge="both")) == 0


def test_frequency_of_a_sine():
    time, signal = sine(0.3 * PERIOD)
    assert frequency(time, signal) == pytest.approx(3.2e9, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1e9, 2e9), (2e9, 1e9)])
def test_frequency_over_a_span(first, second):
    time = np.linspace(0, 20e-9, 200001)
    phase = np.where(time < 10e-9, first * time, first * 10e-9 + second * (time - 10e-9))
    signal = np.sin(2 * np.pi * phase + 0.1)
    assert frequency(time, signal, stop=10e-9) == pytest.approx(first, rel=1e-5)
    assert frequency(time, signal, start=10e-9) == pytest.approx(second, rel=1e-5)


@pytest.mark.parametrize("time, signal, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "one length"),
    ([0.0], [0.0], "two samples"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "not finite"),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0], "decrease"),
])
def test_bad_waveform(time, signal, message):
    with pytest.raises(ValueError, match=message):
        crossings(time, signal)


def test_bad_edge_name():
    with pytest.raises(ValueError, match="edge must be"):
        crossings([0.0, 1.0], [-1.0, 1.0], edge="up")


def test_frequency_needs_two_crossings():
    with pytest.raises(ValueError, match="fewer than two"):
        frequency([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0])
