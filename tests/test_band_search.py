import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

TARGET = loop.TARGET_HZ


class Counted:
    """A frequency table that records every point asked of it."""

    def __init__(self, table):
        self.table = table
        self.asked = []

    def __call__(self, point):
        self.asked.append(point)
        return self.table(point)


def falling_bank(code):
    return 3.6e9 - 55e6 * code


@pytest.mark.parametrize("table", [falling_bank, lambda code: 2.8e9 + 55e6 * code])
def test_nearest_code_matches_a_full_sweep(table):
    measured = Counted(table)
    code, known = loop.nearest_code(measured, range(16), TARGET)
    assert code == min(range(16), key=lambda c: abs(table(c) - TARGET))
    assert len(measured.asked) <= 6
    assert len(set(measured.asked)) == len(measured.asked)
    assert known[code] == table(code)


@pytest.mark.parametrize("target, expected", [(4.0e9, 0), (2.0e9, 15)])
def test_nearest_code_at_the_ends_of_the_bank(target, expected):
    code, _ = loop.nearest_code(falling_bank, range(16), target)
    assert code == expected


def tuning(vctrl):
    """A curve that bends at 0.9 V, 106 MHz/V above it."""
    return 3.19e9 + 106e6 * (vctrl - 0.9) if vctrl > 0.9 else 3.19e9 + 300e6 * (vctrl - 0.9)


def test_bisection_known_answer_without_repeats():
    measured = Counted(tuning)
    vctrl, gain = loop.bisect_control(measured, tuning(0.9))
    assert vctrl == pytest.approx(0.9 + 10e6 / 106e6, abs=1e-6)
    assert gain == pytest.approx(106e6, rel=1e-6)
    assert len(measured.asked) == loop.BISECTIONS - 1
    assert 0.9 not in measured.asked
    assert len(set(measured.asked)) == len(measured.asked)


def test_bisection_measures_an_end_it_never_leaves():
    def steep(vctrl):
        return 3.2005e9 + 1e9 * (vctrl - 0.35)

    measured = Counted(steep)
    with pytest.raises(loop.BenchError, match="misses 3.2 GHz"):
        loop.bisect_control(measured, steep(0.9))
    assert measured.asked[-1] == 0.35


def test_bisection_near_an_end_keeps_its_sign():
    def steep(vctrl):
        return 3.1995e9 + 1e9 * (vctrl - 0.35)

    vctrl, gain = loop.bisect_control(steep, steep(0.9))
    assert vctrl == pytest.approx(0.3505, abs=1e-6)
    assert gain == pytest.approx(1e9, rel=1e-6)
