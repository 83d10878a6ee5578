import numpy as np
import pytest

from kowlane import detector
from kowlane.measure import MeasurementError

PERIOD = 2e-9


def ripple_chain(hops, stop=400e-9):
    """Rising edges of a clock, four toggling stages and a buffer, each hop late by its delay."""
    chain = [np.arange(1, int(stop / PERIOD)) * PERIOD]
    for hop in hops[:4]:
        edges = chain[-1] + hop
        chain.append(edges[1::2])
    chain.append(chain[-1] + hops[4])
    return chain


def test_delay_of_a_known_chain():
    delay, spread = detector.ripple_delay(ripple_chain([60e-12, 70e-12, 80e-12, 90e-12, 50e-12]))
    assert delay == pytest.approx(350e-12, rel=1e-9)
    assert spread == pytest.approx(0, abs=1e-15)


def test_delay_longer_than_a_clock_period_counts_in_full():
    delay, _ = detector.ripple_delay(ripple_chain([700e-12, 700e-12, 700e-12, 700e-12, 200e-12]))
    assert delay == pytest.approx(3e-9, rel=1e-9)


def test_output_edge_without_a_cause_fails():
    chain = ripple_chain([60e-12] * 5)
    chain[2] = chain[2][chain[2] > 100e-9]
    with pytest.raises(MeasurementError):
        detector.ripple_delay(chain)


def test_garbled_chain_fails():
    chain = ripple_chain([60e-12] * 5)
    chain[3] = chain[3][::-1]
    with pytest.raises(MeasurementError):
        detector.ripple_delay(chain)


GRID = (650, 800, 1000, 1250, 1600, 2000, 2500, 3200)


@pytest.mark.parametrize("limit", [600, 650, 900, 1250, 1300, 3200, 4000])
def test_highest_passing_matches_a_scan(limit):
    scan = 500
    for value in GRID:
        if value > limit:
            break
        scan = value
    tried = []

    def passes(value):
        tried.append(value)
        return value <= limit

    assert detector.highest_passing(GRID, passes, 500) == scan
    assert len(tried) <= 4
