import math
import shutil
import subprocess

import numpy as np
import pytest

from kowlane import measure, settle

POINTS = [(0.54, 450e6), (0.64, 500e6), (0.74, 550e6)]


# settling criterion

def test_flat_tail_settles_at_the_second_passing_check():
    offsets = np.concatenate([np.linspace(2e-9, 0, 16), np.zeros(48)])
    # the ramp is in a window until the check at 48, which is the first to pass
    assert settle.settled_at(offsets) == 56


def test_slow_tail_never_settles():
    offsets = 50e-12 * np.exp(-np.arange(64) / 27)
    assert settle.settled_at(offsets) is None


def test_a_single_passing_check_is_not_enough():
    offsets = 400e-12 * np.exp(-np.arange(200) / 12)
    checks = range(32, 200, 8)
    first = next(n for n in checks if settle.window_change(offsets, n) < 2e-12)
    assert settle.settled_at(offsets[:first]) is None
    assert settle.settled_at(offsets[:first + 7]) is None
    assert settle.settled_at(offsets[:first + 8]) == first + 8


def blocks(values_ps):
    return np.repeat(np.asarray(values_ps) * 1e-12, 8)


def test_one_passing_check_between_failing_ones_is_not_settled():
    # changes at 32, 40 and 48 are 30, 0 and 20 ps, as at a turning point
    offsets = blocks([100, 0, 20, 20, 0, 80])
    assert settle.window_change(offsets, 40) == pytest.approx(0, abs=1e-18)
    assert settle.settled_at(offsets) is None
    assert settle.settled_at(offsets[::-1].copy()) is None


def test_change_is_symmetric_in_the_windows():
    rising = np.concatenate([np.zeros(16), np.full(16, 3e-12)])
    falling = rising[::-1].copy()
    assert settle.window_change(rising, 32) == pytest.approx(3e-12)
    assert settle.window_change(falling, 32) == pytest.approx(3e-12)


def test_change_just_under_and_over_the_tolerance():
    under = np.concatenate([np.zeros(16), np.full(40, 1.9e-12)])
    over = np.concatenate([np.zeros(16), np.full(40, 2.1e-12)])
    # the step at 16 shows only in the check at 32
    assert settle.settled_at(under) == 40
    assert settle.settled_at(over) == 48


def test_garbled_offsets_fail():
    with pytest.raises(measure.MeasurementError):
        settle.settled_at([0.0, math.nan] * 20)
    with pytest.raises(measure.MeasurementError):
        settle.window_change(np.zeros(20), 32)


# behavioural ring and divider

def test_table_follows_the_parabola_and_its_tangents():
    table = dict(settle.frequency_table(POINTS))
    assert table[0.64] == pytest.approx(500e6)
    assert table[0.54] == pytest.approx(450e6)
    # straight on beyond the fitted span
    assert table[0.94] == pytest.approx(650e6)
    assert table[0.3] == pytest.approx(330e6)
    curved = dict(settle.frequency_table([(0.54, 460e6), (0.64, 500e6), (0.74, 530e6)]))
    assert curved[0.69] > 515e6


def test_table_never_goes_below_the_floor():
    table = settle.frequency_table([(0.54, 100e6), (0.64, 300e6), (0.74, 500e6)])
    assert min(f for _, f in table) == pytest.approx(1e6)


def test_integrator_needs_three_distinct_points():
    with pytest.raises(measure.MeasurementError):
        settle.integrator(POINTS[:2], 300e-12, 1.2)
    with pytest.raises(measure.MeasurementError):
        settle.integrator([(0.54, 450e6), (0.54, 460e6), (0.74, 550e6)], 300e-12, 1.2)
    with pytest.raises(measure.MeasurementError):
        settle.integrator([(0.54, -450e6), (0.64, 460e6), (0.74, 550e6)], 300e-12, 1.2)


def test_integrator_text():
    text = settle.integrator(POINTS, 300e-12, 1.2, lag=2e-9, bias_load="xringbias ibias ibias vdd vdd p")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == [".subckt phase_integrator vdd vss ibias vctrl fb", "xringbias ibias ibias vdd vdd p"]
    assert text.rstrip().endswith(".ends phase_integrator")
    assert "div_factor=16" in text
    assert "v(vdd,vss)-v(lag)" in text
    assert "rfb fbsrc fb 1000" in text
    # the bridge edge is centred on the divider delay
    assert "rise_delay=2.7000e-10" in text


def test_integrator_without_lag_follows_vctrl():
    text = settle.integrator(POINTS, 300e-12, 1.2)
    assert "v(vdd,vss)-v(vctrl)" in text
    devices = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("lag" in line for line in devices)


def test_top_drops_ring_buffers_and_divider():
    text = settle.top((settle.spice.ROOT / "circuits" / "kowlane.spice").read_text())
    assert "xosc vdd vss ibias_ring vctrl fb phase_integrator" in text
    for gone in ("xring", "xph0", "xphdiv", "xdummy1", "xdiv ", "divclk"):
        assert gone not in text
    for kept in ("xpfd", "xcp", "xlpf", "xbias", "xwfb"):
        assert kept in text


def test_ring_bias_load_is_the_ring_diode():
    netlist = (".subckt ring vdd vss en ibias vctrl\n"
               "xbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u ; diode\n.ends ring\n")
    assert settle.ring_bias_load(netlist) == "xringbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u"
    with pytest.raises(measure.MeasurementError):
        settle.ring_bias_load(".subckt ring vdd vss\n.ends ring\n")


@pytest.mark.parametrize("drop, hz", [(0.64, 500e6), (0.60, 480e6), (0.70, 530e6)])
def test_integrator_edges_follow_the_curve(tmp_path, drop, hz):
    assert shutil.which("ngspice"), "this test needs ngspice on PATH"
    edges = settle.first_edge(POINTS, 300e-12, 1.2, 1.2 - drop, tmp_path, stop=150e-9)
    assert np.diff(edges) == pytest.approx(16 / hz, abs=0.5e-12)
    # eight oscillator periods from the first half cycle, the divider delay
    # and about 15 ps behind 1 kohm
    assert edges[0] == pytest.approx(7.5 / hz + 300e-12 + 15e-12, abs=5e-12)
