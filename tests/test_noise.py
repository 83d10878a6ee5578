import math

import numpy as np
import pytest

from kowlane import noise
from kowlane.measure import MeasurementError

PERIOD = 2e-9


def kicked_train(shifts, spacing=6, start=5e-9, count=None):
    """Rising edges of a 500 MHz train, moved by each kick's shift (cycles of advance)."""
    count = count or spacing * (len(shifts) + 2)
    kicks = [start + (k + 1) * spacing * PERIOD + (k / len(shifts) + 0.01) * PERIOD
             for k in range(len(shifts))]
    edges = start + np.arange(count) * PERIOD
    for t, shift in zip(kicks, shifts):
        edges[edges > t] -= shift * PERIOD
    return edges, np.array(kicks)


def test_kick_shifts_are_found():
    shifts = [0.002, -0.001, 0.0005, 0.003]
    edges, kicks = kicked_train(shifts)
    found = noise.kick_response(edges, kicks, settle=3e-9)
    assert found["shift"] == pytest.approx(shifts, abs=1e-9)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)


def test_kick_phases_are_found():
    # each advance moves the later kicks later in the cycle
    edges, kicks = kicked_train([0.001] * 4)
    found = noise.kick_response(edges, kicks, settle=3e-9)
    assert found["phase"] == pytest.approx([0.01, 0.261, 0.512, 0.763], abs=1e-6)


def test_a_late_edge_is_a_negative_shift():
    edges, kicks = kicked_train([-0.002, -0.002])
    found = noise.kick_response(edges, kicks, settle=3e-9)
    assert np.all(found["shift"] < 0)
    assert found["shift"] == pytest.approx([-0.002, -0.002], abs=1e-9)


def test_kick_transient_is_left_out():
    shifts = [0.002, 0.001]
    edges, kicks = kicked_train(shifts)
    # the first edge after each kick is disturbed by a further 20 ps
    for t in kicks:
        edges[np.argmax(edges > t)] += 20e-12
    found = noise.kick_response(edges, kicks, settle=2.5e-9)
    assert found["shift"] == pytest.approx(shifts, abs=1e-9)


def test_too_few_edges_between_kicks_fail():
    edges, kicks = kicked_train([0.001, 0.001], spacing=3)
    with pytest.raises(MeasurementError):
        noise.kick_response(edges, kicks, settle=5e-9)


def test_kick_outside_the_train_fails():
    edges, kicks = kicked_train([0.001])
    with pytest.raises(MeasurementError):
        noise.kick_response(edges, [edges[-1] + 1e-9], settle=1e-9)


def test_garbled_edges_fail():
    edges, kicks = kicked_train([0.001])
    edges[7] = math.nan
    with pytest.raises(MeasurementError):
        noise.kick_response(edges, kicks, settle=1e-9)


def test_isf_normalisation():
    # 0.001 cycles for 1 fC on q_max 100 fC: Gamma = 2 pi 0.001 x 100
    assert noise.isf([0.001], 1e-15, 100e-15)[0] == pytest.approx(2 * math.pi * 0.1)


def test_isf_keeps_the_sign_of_the_charge():
    assert noise.isf([0.001], -1e-15, 100e-15)[0] == pytest.approx(-2 * math.pi * 0.1)


def test_isf_without_charge_fails():
    with pytest.raises(MeasurementError):
        noise.isf([0.001], 0.0, 100e-15)


def test_cycle_mean_of_a_sine():
    phase = np.linspace(0, 1, 32, endpoint=False) + 0.013
    values = np.sin(2 * math.pi * phase)
    assert noise.cycle_mean(phase, values) == pytest.approx(0, abs=1e-12)
    assert noise.cycle_mean(phase, values ** 2) == pytest.approx(0.5, rel=1e-3)


def test_cycle_mean_takes_phases_in_any_order():
    phase = np.array([0.7, 0.1, 0.4, 0.9])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    order = np.argsort(phase)
    assert noise.cycle_mean(phase, values) == pytest.approx(noise.cycle_mean(phase[order], values[order]))


def test_cycle_mean_of_unequal_lengths_fails():
    with pytest.raises(MeasurementError):
        noise.cycle_mean([0.1, 0.2, 0.3], [1.0, 2.0])


def test_ring_phase_noise_of_a_known_case():
    # Gamma = 0.5 + sin, so rms^2 = 0.75 and dc = 0.5; S = 1e-23 A^2/Hz, q_max = 100 fC
    phase = np.linspace(0, 1, 40, endpoint=False)
    gamma = 0.5 + np.sin(2 * math.pi * phase)
    bias = np.linspace(0, 1, 8, endpoint=False)
    white = np.full(8, 1e-23)
    flicker = np.full(8, 1e-23 * 2e6)
    found = noise.ring_phase_noise(phase, gamma, 100e-15, bias, white, flicker, nodes=8)
    level = 8 * 0.75 * 1e-23 / (2 * (100e-15) ** 2 * (2 * math.pi * 1e6) ** 2)
    assert found["l_dbc"] == pytest.approx(10 * math.log10(level), abs=0.02)
    assert found["corner_hz"] == pytest.approx(2e6 * 0.25 / 0.75, rel=0.01)
    assert found["isf_rms"] == pytest.approx(math.sqrt(0.75), rel=1e-3)
    assert found["isf_dc"] == pytest.approx(0.5, rel=1e-3)


def test_ring_phase_noise_doubles_with_the_nodes():
    phase = np.linspace(0, 1, 40, endpoint=False)
    gamma = np.sin(2 * math.pi * phase)
    bias = np.linspace(0, 1, 8, endpoint=False)
    args = (phase, gamma, 100e-15, bias, np.full(8, 1e-23), np.full(8, 1e-18))
    one = noise.ring_phase_noise(*args, nodes=4)["l_dbc"]
    two = noise.ring_phase_noise(*args, nodes=8)["l_dbc"]
    assert two - one == pytest.approx(3.01, abs=0.01)


def test_noise_weighted_where_the_isf_is():
    # noise only in the half cycle where Gamma is large counts more
    phase = np.linspace(0, 1, 40, endpoint=False)
    gamma = np.where(phase < 0.5, 1.0, 0.1)
    bias = np.linspace(0, 1, 40, endpoint=False)
    high = noise.ring_phase_noise(phase, gamma, 1e-13, bias, np.where(bias < 0.5, 2e-23, 1e-25), np.zeros(40))
    low = noise.ring_phase_noise(phase, gamma, 1e-13, bias, np.where(bias < 0.5, 1e-25, 2e-23), np.zeros(40))
    assert high["l_dbc"] > low["l_dbc"] + 15


def test_negative_noise_fails():
    phase = np.linspace(0, 1, 10, endpoint=False)
    with pytest.raises(MeasurementError):
        noise.ring_phase_noise(phase, np.ones(10), 1e-13, phase, -np.ones(10), np.zeros(10))


def test_white_and_flicker_of_a_known_density():
    frequency = np.logspace(2, 9, 36)
    white, flicker, corner = noise.white_and_flicker(frequency, 3e-24 * (1 + 2e5 / frequency))
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert corner == pytest.approx(2e5, rel=1e-6)
    assert flicker == pytest.approx(6e-19, rel=1e-6)


def test_white_and_flicker_refuse_garbage():
    with pytest.raises(MeasurementError):
        noise.white_and_flicker([1e3, 1e4, 1e5], [1e-20, math.nan, 1e-21])
    with pytest.raises(MeasurementError):
        noise.white_and_flicker([1e3, 1e4], [1e-20, 1e-21])


def test_pump_duty_from_the_longer_pulse_in_either_order():
    assert noise.pump_duty(300e-12, 320e-12, 32e-9) == pytest.approx(0.01)
    assert noise.pump_duty(320e-12, 300e-12, 32e-9) == pytest.approx(0.01)


def test_pump_duty_scales_with_the_pulse():
    assert noise.pump_duty(640e-12, 100e-12, 32e-9) == pytest.approx(2 * noise.pump_duty(320e-12, 100e-12, 32e-9))


def test_pump_duty_refuses_a_missing_pulse():
    with pytest.raises(MeasurementError):
        noise.pump_duty(0.0, 300e-12, 32e-9)
    with pytest.raises(MeasurementError):
        noise.pump_duty(300e-12, 300e-12, 100e-12)


def test_resistor_series_undoes_the_divider():
    r, c1 = 12.5e3, 70e-12
    frequency = np.array([1e3, 1e4, 1e5])
    series = noise.thermal(r, 27.0)
    at_c1 = series / (1 + (2 * math.pi * frequency * r * c1) ** 2)
    assert noise.resistor_series(at_c1, frequency, r, c1) == pytest.approx([series] * 3, rel=1e-9)


def test_thermal_noise_of_a_known_resistor():
    assert noise.thermal(1e3, 27.0) == pytest.approx(1.658e-17, rel=1e-3)


def test_bias_referral_goes_by_the_gain_ratio_squared():
    assert noise.refer_to_vctrl(1e-16, 2e9, -500e6) == pytest.approx(16e-16)
    assert noise.refer_to_vctrl(1e-16, -250e6, -500e6) == pytest.approx(0.25e-16)


def test_bias_referral_without_kvco_fails():
    with pytest.raises(MeasurementError):
        noise.refer_to_vctrl(1e-16, 2e9, 0.0)


@pytest.mark.parametrize("gain", [-0.5, 0.7])
def test_pole_from_phase_of_a_first_order_response(gain):
    frequency = np.logspace(5, 10, 51)
    response = gain / (1 + 1j * frequency / 400e6)
    assert noise.pole_from_phase(frequency, response, 1e6) == pytest.approx(400e6, rel=1e-3)


def test_pole_from_phase_tells_a_faster_pole():
    frequency = np.logspace(5, 10, 51)
    slow = noise.pole_from_phase(frequency, 1 / (1 + 1j * frequency / 200e6), 1e6)
    fast = noise.pole_from_phase(frequency, 1 / (1 + 1j * frequency / 400e6), 1e6)
    assert fast == pytest.approx(2 * slow, rel=1e-3)


def test_pole_from_phase_refuses_a_lead():
    frequency = np.logspace(5, 10, 51)
    with pytest.raises(MeasurementError):
        noise.pole_from_phase(frequency, 1 + 1j * frequency / 400e6, 1e6)


def test_pole_from_phase_outside_the_sweep_fails():
    frequency = np.logspace(5, 10, 51)
    with pytest.raises(MeasurementError):
        noise.pole_from_phase(frequency, 1 / (1 + 1j * frequency / 400e6), 1e11)
