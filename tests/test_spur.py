import math

import numpy as np
import pytest

from kowlane import measure, spur

PERIOD = 32e-9


def ripple(amplitude, drift=0.0, cycles=6):
    time = np.linspace(0, cycles * PERIOD, cycles * 1000)
    wave = 0.56 + amplitude * np.sin(2 * math.pi * time / PERIOD + 0.3) + drift * time / PERIOD
    return time, wave


def test_fundamental_of_a_known_ripple():
    time, wave = ripple(1e-3)
    assert spur.fundamental(time, wave, PERIOD, PERIOD, 4) == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_ignores_a_steady_drift():
    time, wave = ripple(1e-3, drift=5e-3)
    assert spur.fundamental(time, wave, PERIOD, PERIOD, 4) == pytest.approx(1e-3, rel=2e-2)


def test_fundamental_ignores_the_second_harmonic():
    time = np.linspace(0, 6 * PERIOD, 6000)
    wave = 2e-3 * np.sin(4 * math.pi * time / PERIOD)
    assert spur.fundamental(time, wave, PERIOD, PERIOD, 4) < 1e-6


def test_spur_of_a_known_ripple():
    # beta = 400 MHz/V x 1 mV x 32 ns = 0.0128, sideband beta/2
    assert spur.spur_dbc(1e-3, -400e6) == pytest.approx(20 * math.log10(0.0064), abs=0.01)


def test_spur_doubles_with_gain():
    assert spur.spur_dbc(1e-3, 800e6) - spur.spur_dbc(1e-3, 400e6) == pytest.approx(6.02, abs=0.01)


def test_no_ripple_fails():
    with pytest.raises(measure.MeasurementError):
        spur.spur_dbc(0.0, 400e6)


def test_short_record_fails():
    time, wave = ripple(1e-3, cycles=3)
    with pytest.raises(measure.MeasurementError):
        spur.fundamental(time, wave, PERIOD, PERIOD, 4)
