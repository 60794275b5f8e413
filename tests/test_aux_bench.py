import pytest

from benches.aux import evaluated_rises


def test_arm_between_edges_gives_the_second_tap_edge():
    assert evaluated_rises(3e-9, 0.0, 0.5e-9) == pytest.approx([20e-9])
    assert evaluated_rises(16e-9, 2e-9, 0.5e-9) == pytest.approx([32e-9])


def test_arm_just_before_an_evaluation_edge_adds_the_next_tap_edge():
    assert evaluated_rises(0.3e-9, 0.0, 0.5e-9) == pytest.approx([10e-9, 20e-9])


def test_arm_just_after_an_evaluation_edge_adds_the_earlier_tap_edge():
    assert evaluated_rises(1.0e-9, 0.0, 0.5e-9) == pytest.approx([10e-9, 20e-9])
    assert evaluated_rises(9.8e-9, 0.0, 0.5e-9) == pytest.approx([20e-9, 30e-9])


def test_evaluation_delay_moves_the_edge():
    # evaluation clocks at 4 and 14 ns: the arm at 2.5 ns is taken at 4 and fires at 14
    assert evaluated_rises(2.5e-9, 0.0, 4e-9) == pytest.approx([10e-9])
    assert evaluated_rises(2.5e-9, 0.0, 1e-9) == pytest.approx([20e-9])
