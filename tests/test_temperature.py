import numpy as np
import pytest

from kowlane import measure, temperature

# a band that gains 500 MHz/V, 500 MHz at a drop of 0.60 V
LINEAR = [(0.44, 420e6), (0.64, 520e6), (0.84, 620e6)]


def test_drop_for_a_linear_band():
    assert temperature.drop_for(LINEAR) == pytest.approx(0.60)


def test_drop_for_in_any_order():
    assert temperature.drop_for(LINEAR[::-1]) == pytest.approx(0.60)


def test_drop_for_beyond_the_points_extrapolates():
    assert temperature.drop_for([(0.44, 520e6), (0.84, 720e6)]) == pytest.approx(0.40)
    assert temperature.drop_for([(0.44, 300e6), (0.84, 400e6)]) == pytest.approx(1.24)


def test_edge_margin_measures_to_the_nearer_edge():
    assert temperature.edge_margin(0.60) == pytest.approx(0.16)
    assert temperature.edge_margin(0.50) == pytest.approx(0.06)
    assert temperature.edge_margin(0.80) == pytest.approx(0.04)


def test_edge_margin_is_negative_outside_the_window():
    assert temperature.edge_margin(0.40) == pytest.approx(-0.04)
    assert temperature.edge_margin(0.90) == pytest.approx(-0.06)


def test_hold_margin_takes_the_worse_direction_in_either_order():
    wide = LINEAR
    tight = [(0.44, 480e6), (0.64, 600e6), (0.84, 700e6)]
    assert temperature.hold_margin([wide, tight]) == pytest.approx(0.2 * 20 / 120)
    assert temperature.hold_margin([tight, wide]) == pytest.approx(temperature.hold_margin([wide, tight]))


def test_hold_margin_out_of_reach_is_negative():
    slow = [(0.44, 380e6), (0.64, 430e6), (0.84, 480e6)]
    assert temperature.hold_margin([LINEAR, slow]) == pytest.approx(0.84 - 0.92)


@pytest.mark.parametrize("points", [[], [(0.64, 500e6)], [(0.44, 500e6), (0.44, 520e6)],
                                    [(0.44, 520e6), (0.84, 480e6)]])
def test_missing_or_garbled_points_fail(points):
    with pytest.raises(measure.MeasurementError):
        temperature.drop_for(points)


def test_no_direction_fails():
    with pytest.raises(measure.MeasurementError):
        temperature.hold_margin([])


def test_temperature_override_replaces_the_corner_line():
    env = dict(header="* ss_hot\n.lib x\n.temp 125\n.param vdd=1.14\n", temp=125)
    cold = temperature.at_temperature(env, -40)
    assert ".temp -40\n" in cold["header"] and ".temp 125" not in cold["header"]
    assert cold["temp"] == -40 and env["header"].count(".temp 125") == 1


def test_temperature_override_is_added_when_missing():
    assert temperature.at_temperature(dict(header="* tt\n", temp=27), 125)["header"].endswith(".temp 125\n")


def test_points_count_the_divider_edges_each_run_missed(monkeypatch, tmp_path):
    def fake_run(env, folder, name, segments, vectors=(), tail=1e-12, **values):
        ends = list(np.cumsum([s["length"] for s in segments]))
        time = np.arange(0, ends[-1] + tail, 2e-12)
        p0 = 1.2 * (np.mod(time - 0.3e-9, 2e-9) < 1e-9)
        divclk = np.where(time < 45e-9, 1.2 * (np.mod(time - 0.45e-9, 2e-9) < 1e-9), 1.14)
        wave = {"time": time, "v(p0)": p0, "v(n0)": 1.2 - p0, "v(divclk)": divclk}
        edges = measure.rising_edges(time, p0 - wave["v(n0)"], 0.0)
        return [dict(frequency=500e6)] * len(segments), wave, edges, ends

    monkeypatch.setattr(temperature.oscillator, "_run", fake_run)
    env = dict(vdd=1.2)
    frequencies, missed = temperature._points(env, tmp_path, [(3, 0.65), (3, 0.44)], 0.65)
    assert frequencies == {(3, 0.65): 500e6, (3, 0.44): 500e6}
    assert missed == 3
    assert temperature._points(env, tmp_path, [(3, 0.65)], 0.65)[1] == 0
