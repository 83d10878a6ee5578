import pytest

from kowlane import pump


def test_mismatch_of_a_known_pair():
    assert pump.mismatch_percent(20.2e-6, 19.8e-6) == pytest.approx(2.0)


def test_mismatch_keeps_its_sign():
    assert pump.mismatch_percent(19.8e-6, 20.2e-6) == pytest.approx(-2.0)


def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert pump.worst([0.5, -1.2, 0.9]) == -1.2
    assert pump.worst([-0.5, 1.2, -0.9]) == 1.2


def test_worst_in_either_order():
    assert pump.worst([0.3, -0.7]) == pump.worst([-0.7, 0.3]) == -0.7
