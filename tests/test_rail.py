import math

import numpy as np
import pytest

from kowlane.measure import MeasurementError
from kowlane.rail import (at_frequency, bias_for_load, open_loop, phase_margin, rise_delay, settling,
                          tone_amplitude)


# load bias

def test_bias_for_load_interpolates():
    bias = np.linspace(0, 2, 21)
    current = 10e-3 * bias
    assert bias_for_load(bias, current, 13e-3) == pytest.approx(1.3)
    assert bias_for_load(bias, current, 4e-3) == pytest.approx(0.4)


def test_bias_for_load_fails_outside_the_sweep():
    with pytest.raises(MeasurementError, match="outside"):
        bias_for_load([0, 1, 2], [0, 5e-3, 10e-3], 13e-3)


def test_bias_for_load_fails_on_a_falling_current():
    with pytest.raises(MeasurementError, match="does not rise"):
        bias_for_load([0, 1, 2], [10e-3, 5e-3, 0], 4e-3)


# spectra

def test_at_frequency_reads_on_a_log_axis():
    frequency = np.logspace(4, 8, 41)
    values = 20 * np.log10(frequency)
    assert at_frequency(frequency, values, 1e6) == pytest.approx(120)
    assert at_frequency(frequency, values, 3.16e6) == pytest.approx(20 * math.log10(3.16e6), abs=1e-6)


def test_at_frequency_fails_outside_the_data():
    with pytest.raises(MeasurementError, match="outside"):
        at_frequency([1e4, 1e5], [0, 1], 1e6)


def test_at_frequency_fails_on_nan():
    with pytest.raises(MeasurementError):
        at_frequency([1e4, 1e5, 1e6], [0, float("nan"), 1], 1e5)


def two_pole_loop(gain, first, second, shift=0.0):
    frequency = np.logspace(3, 9, 601)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop))) + shift


def test_phase_margin_of_a_two_pole_loop():
    # unity gain where x^2 (1 + x^2) = 1 with x = f / 10 MHz, so x = 0.786
    frequency, gain, phase = two_pole_loop(1000, 1e4, 10e6)
    crossover, margin = phase_margin(frequency, gain, phase)
    assert crossover == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(786)) - math.degrees(math.atan(0.786)), abs=0.3)


def test_phase_margin_ignores_a_whole_turn_of_phase():
    base = phase_margin(*two_pole_loop(1000, 1e4, 10e6))
    turned = phase_margin(*two_pole_loop(1000, 1e4, 10e6, shift=360))
    assert turned[1] == pytest.approx(base[1])


def test_phase_margin_tells_a_poor_loop_from_a_good_one():
    poor = phase_margin(*two_pole_loop(1000, 1e4, 1e6))[1]
    good = phase_margin(*two_pole_loop(1000, 1e4, 100e6))[1]
    assert poor < 30 < 60 < good


def test_phase_margin_fails_without_a_crossover():
    frequency, gain, phase = two_pole_loop(1e9, 1e4, 1e12)
    with pytest.raises(MeasurementError, match="stays above"):
        phase_margin(frequency, gain, phase)


def test_phase_margin_fails_when_the_loop_starts_below_unity():
    frequency, gain, phase = two_pole_loop(0.5, 1e4, 1e6)
    with pytest.raises(MeasurementError, match="no crossover"):
        phase_margin(frequency, gain, phase)


# waveforms

def test_tone_amplitude_with_drift():
    time = np.linspace(0, 6e-6, 6001)
    v = 1.0 + 0.01 * time / 6e-6 + 0.5e-3 * np.sin(2 * np.pi * 1e6 * time + 0.3)
    assert tone_amplitude(time, v, 1e6, 3e-6, 6e-6) == pytest.approx(0.5e-3, rel=1e-3)


def test_tone_amplitude_ignores_a_small_harmonic():
    # the drift term leans on a harmonic a little, about 0.4% for one a tenth of the tone
    time = np.linspace(0, 6e-6, 6001)
    v = 0.5e-3 * np.sin(2 * np.pi * 1e6 * time) + 0.05e-3 * np.sin(2 * np.pi * 2e6 * time)
    assert tone_amplitude(time, v, 1e6, 3e-6, 6e-6) == pytest.approx(0.5e-3, rel=1e-2)


def test_tone_amplitude_fails_on_part_cycles():
    time = np.linspace(0, 6e-6, 6001)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_amplitude(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 3e-6, 5.5e-6)


def test_tone_amplitude_fails_outside_the_data():
    time = np.linspace(0, 6e-6, 6001)
    with pytest.raises(MeasurementError, match="outside"):
        tone_amplitude(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 4e-6, 7e-6)


def step_at(time, t0, low=0.0, high=1.2):
    return np.where(time >= t0, high, low)


def test_rise_delay_from_trigger_to_output():
    time = np.linspace(0, 2e-6, 20001)
    assert rise_delay(time, step_at(time, 100e-9), step_at(time, 850e-9), 0.6) == pytest.approx(750e-9, abs=0.2e-9)


def test_rise_delay_keeps_the_order_of_its_edges():
    time = np.linspace(0, 2e-6, 20001)
    early = rise_delay(time, step_at(time, 100e-9), step_at(time, 300e-9), 0.6)
    late = rise_delay(time, step_at(time, 100e-9), step_at(time, 900e-9), 0.6)
    assert early < late


def test_rise_delay_fails_when_the_output_never_rises():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasurementError):
        rise_delay(time, step_at(time, 100e-9), np.zeros_like(time), 0.6)


def test_settling_of_a_decaying_step():
    time = np.linspace(0, 5e-6, 50001)
    tau = 20e-9
    after = time >= 1e-6
    v = np.where(after, 1.0 - 0.02 * np.exp(-(time - 1e-6) / tau), 1.0)
    peak, settled = settling(time, v, 1e-6, 3e-6, 1e-3)
    assert peak == pytest.approx(0.02, rel=1e-3)
    assert settled == pytest.approx(tau * math.log(20), rel=0.02)


def test_settling_fails_outside_the_data():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="outside"):
        settling(time, np.ones_like(time), 0.5e-6, 2e-6, 1e-3)


# the opened loop

NETLIST = """.subckt ldo vdd vss en vring rail_ok
xsa vring vok vss rppd w=2u l=33.1u b=0
xsff vring vsense cap_cmim w=80u l=80u
xother vring vss vss rppd w=1u l=1u b=0
.ends ldo
"""


def test_open_loop_moves_the_sense_string_top():
    opened = open_loop(NETLIST)
    assert "xsa vloop_top vok" in opened
    assert "xsff vloop_top vsense" in opened
    assert "xother vring vss" in opened
    assert opened.index("vloop vloop_top vring dc 0 ac 1") < opened.index(".ends ldo")


def test_open_loop_fails_without_the_string():
    with pytest.raises(MeasurementError, match="each exactly once"):
        open_loop(NETLIST.replace("xsff vring vsense cap_cmim w=80u l=80u\n", ""))


def test_open_loop_fails_on_a_string_off_vring():
    with pytest.raises(MeasurementError, match="does not hang"):
        open_loop(NETLIST.replace("xsa vring vok", "xsa vdd vok"))
