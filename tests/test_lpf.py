import math

import numpy as np
import pytest

from kowlane import lpf, measure


def admittance(frequency, r, c1, c2):
    s = 2j * math.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_parts_of_a_known_filter():
    frequency = np.logspace(3, 9, 121)
    found = lpf.parts(frequency, admittance(frequency, 12.5e3, 70e-12, 2.4e-12))
    assert found["r"] == pytest.approx(12.5e3, rel=0.01)
    assert found["c1"] == pytest.approx(70e-12, rel=0.01)
    assert found["c2"] == pytest.approx(2.4e-12, rel=0.02)


def test_parts_tell_c1_from_c2():
    frequency = np.logspace(3, 9, 121)
    found = lpf.parts(frequency, admittance(frequency, 12.5e3, 2.4e-12, 70e-12))
    assert found["c1"] == pytest.approx(2.4e-12, rel=0.05)
    assert found["c2"] == pytest.approx(70e-12, rel=0.01)


def test_wrong_sign_fails():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(measure.MeasurementError):
        lpf.parts(frequency, -admittance(frequency, 12.5e3, 70e-12, 2.4e-12))


def test_frequency_scale_is_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency real(i(v1)) imag(i(v1))\n 1e3 1 2 \n 1e4 3 4 \n")
    data = measure.read_wrdata(path, ["real(i(v1))", "imag(i(v1))"], scale="frequency")
    assert list(data["frequency"]) == [1e3, 1e4]
    assert list(data["imag(i(v1))"]) == [2, 4]


def test_time_header_is_refused_for_a_frequency_scale(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" time v(a)\n 0 1 \n 1 2 \n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["v(a)"], scale="frequency")


def network(v_ctrl, v_mid, r, c1_switch, vctrl_switch):
    """DC point of R and the C1 switch in series, beside the vctrl switch."""
    through_r = (v_ctrl - v_mid) / (r + c1_switch)
    v_zero = v_mid + through_r * c1_switch
    return v_zero, through_r + (v_ctrl - v_mid) / vctrl_switch


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_switch_resistance_of_a_known_network(offset):
    v_zero, current = network(0.56 + offset, 0.56, 12.4e3, 800.0, 3.7e3)
    c1_switch, vctrl_switch = lpf.switch_resistance(0.56 + offset, v_zero, 0.56, current, 12.4e3)
    assert c1_switch == pytest.approx(800.0, rel=1e-9)
    assert vctrl_switch == pytest.approx(3.7e3, rel=1e-9)


def test_switch_resistance_tells_the_switches_apart():
    v_zero, current = network(0.61, 0.56, 12.4e3, 3.7e3, 800.0)
    c1_switch, vctrl_switch = lpf.switch_resistance(0.61, v_zero, 0.56, current, 12.4e3)
    assert (c1_switch, vctrl_switch) == (pytest.approx(3.7e3), pytest.approx(800.0))


def test_switch_current_of_the_wrong_sign_fails():
    v_zero, current = network(0.61, 0.56, 12.4e3, 800.0, 3.7e3)
    with pytest.raises(measure.MeasurementError):
        lpf.switch_resistance(0.61, v_zero, 0.56, -current, 12.4e3)


def test_switch_resistance_refuses_a_missing_value():
    with pytest.raises(measure.MeasurementError):
        lpf.switch_resistance(0.61, math.nan, 0.56, 1e-5, 12.4e3)
