import numpy as np
import pytest

from kowlane import decks, oscillator, switching
from kowlane.measure import MeasurementError, copied_edges, rise_times, rising_edges, swing

VDD = 1.2
PERIOD = 2e-9
STEP = 1e-12


def clock(time, period=PERIOD, delay=0.0, rise=100e-12, fall=100e-12, high=VDD):
    """A trapezoid that starts to rise at delay + k period and to fall half a period later."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0.0, 1.0)
    down = np.clip((phase - period / 2) / fall, 0.0, 1.0)
    return high * (up - down)


def ring(first=1e-9, count=11, period=PERIOD):
    return first + period * np.arange(count)


# edges of a buffered copy

def test_copy_that_passes_every_edge_counts_the_same_at_any_delay():
    edges = ring()
    earlier = ring(first=-5e-9, count=14)
    for delay in (0.13e-9, 0.9e-9, 1.95e-9, 4.6e-9):
        assert copied_edges(edges, earlier + delay, 2e-9, 18e-9) == (8, 8)


def test_copy_at_half_the_rate_misses_half_the_edges():
    edges = ring()
    assert copied_edges(edges, edges[::2] + 0.2e-9, 2e-9, 18e-9) == (8, 4)


def test_stuck_copy_counts_none_and_an_extra_edge_counts():
    edges = ring()
    assert copied_edges(edges, [], 2e-9, 18e-9) == (8, 0)
    extra = np.sort(np.append(edges + 0.2e-9, 10.9e-9))
    assert copied_edges(edges, extra, 2e-9, 18e-9) == (8, 9)


def test_copy_window_past_the_data_fails():
    edges = ring()
    with pytest.raises(MeasurementError, match="after the data ends"):
        copied_edges(edges, edges + 0.5e-9, 2e-9, 18e-9, until=18.4e-9)
    assert copied_edges(edges, edges + 0.5e-9, 2e-9, 18e-9, until=20e-9) == (8, 8)


@pytest.mark.parametrize("reference, copy", [
    (ring(), [3e-9, 2e-9]),
    (ring(), [3e-9, float("nan")]),
    ([5e-9], [5.1e-9]),
    (ring(count=2), ring(count=2)),
    (ring(), [[3e-9]]),
])
def test_garbled_or_short_edges_fail(reference, copy):
    with pytest.raises(MeasurementError):
        copied_edges(reference, copy, 2e-9, 18e-9)


# levels of the far sampler

def test_rising_edges_are_the_rises_and_none_when_stuck():
    time = np.arange(0, 6e-9, STEP)
    found = rising_edges(time, clock(time, delay=0.5e-9), VDD / 2)
    assert found == pytest.approx([0.55e-9, 2.55e-9, 4.55e-9], abs=1e-13)
    assert rising_edges(time, np.full(time.size, 1.14), VDD / 2).size == 0


def test_swing_is_peak_to_peak():
    time = np.arange(0, 4e-9, STEP)
    wave = 0.6 + 0.5 * np.sin(2 * np.pi * time / PERIOD)
    assert swing(time, wave, 0.0, 4e-9) == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(MeasurementError):
        swing(time, wave, 5e-9, 6e-9)


def test_rise_time_is_twenty_to_eighty_percent_of_the_rise_only():
    time = np.arange(0, 8e-9, STEP)
    wave = clock(time, delay=0.5e-9, rise=100e-12, fall=300e-12)
    rises = rise_times(time, wave, 0.2 * VDD, 0.8 * VDD, 1e-9, 8e-9)
    assert rises == pytest.approx([60e-12] * 3, abs=0.5e-12)


def test_rise_time_of_a_stuck_or_partial_signal_is_none():
    time = np.arange(0, 8e-9, STEP)
    assert rise_times(time, np.full(time.size, 1.14), 0.24, 0.96, 1e-9, 8e-9).size == 0
    assert rise_times(time, clock(time, high=0.7), 0.24, 0.96, 1e-9, 8e-9).size == 0
    with pytest.raises(MeasurementError):
        rise_times(time, clock(time), 0.96, 0.24, 1e-9, 8e-9)


def test_slowest_rise_without_a_rise_is_the_settled_part():
    assert switching.slowest_rise([60e-12, 90e-12, 70e-12], 4e-9, 12e-9) == pytest.approx(90e-12)
    assert switching.slowest_rise([], 4e-9, 12e-9) == pytest.approx(8e-9)
    with pytest.raises(MeasurementError):
        switching.slowest_rise([], 4e-9, 4e-9)


# a run's segments, from its waveforms

def wave_of(stuck_from):
    """The ring at 500 MHz, divclk 150 ps behind it and stuck high from stuck_from, the sampler 300 ps behind."""
    time = np.arange(0, 30e-9, 2e-12)
    p0 = clock(time, delay=0.3e-9)
    divclk = np.where(time < stuck_from, clock(time, delay=0.45e-9), 1.14)
    return dict(time=time, **{"v(p0)": p0, "v(n0)": VDD - p0, "v(divclk)": divclk,
                              "v(xlane0.tap3)": clock(time, delay=0.6e-9)})


def test_copies_count_each_segment_and_find_the_stuck_one():
    wave = wave_of(stuck_from=13e-9)
    edges = rising_edges(wave["time"], wave["v(p0)"] - wave["v(n0)"], 0.0)
    segments = [oscillator.segment(0, 0.65, length=12e-9, settle=4e-9)] * 2
    rows = oscillator.copies(wave, edges, segments, [12e-9, 24e-9], switching.COPIES, VDD / 2)
    assert [row["ring"] for row in rows] == [4, 4]
    assert [row["edges"]["v(divclk)"] for row in rows] == [4, 0]
    assert [row["edges"]["v(xlane0.tap3)"] for row in rows] == [4, 4]
    assert rows[0]["ring_swing"] == pytest.approx(2 * VDD)
    assert rows[1]["swing"]["v(divclk)"] == pytest.approx(0.0)
    assert oscillator.missed_edges(rows, ["v(xlane0.tap3)"]) == 0
    assert oscillator.missed_edges(rows, switching.COPIES) == 4


# worst over the segments

def row(ring, divclk, tap3, swing_divclk, swing_tap3, rise):
    return dict(ring=ring, edges={switching.DIVIDER: divclk, switching.FAR: tap3},
                swing={switching.DIVIDER: swing_divclk, switching.FAR: swing_tap3}, rise=rise)


def test_worst_picks_each_figure_in_either_order():
    good = row(5, 5, 5, 1.20, 1.18, 90e-12)
    bad = row(4, 4, 1, 1.21, 0.30, 8e-9)
    gained = row(3, 4, 3, 0.60, 1.19, 95e-12)
    for rows in ([good, bad, gained], [gained, bad, good]):
        result = switching.worst(rows, VDD)
        assert result["missed_edges"] == 3
        assert result["swing_frac"] == pytest.approx(0.25)
        assert result["rise"] == pytest.approx(8e-9)
    assert switching.worst([good, gained], VDD)["missed_edges"] == 1
    assert switching.worst([gained, good], VDD)["swing_frac"] == pytest.approx(0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        switching.worst([], VDD)
    with pytest.raises(MeasurementError):
        oscillator.missed_edges([], switching.COPIES)


# the plan and the deck

def test_plan_covers_both_bands_and_never_crosses_the_window():
    order = switching.plan(0.65)
    assert sorted((band, drop) for band, _, drop in order) == [(0, 0.44), (0, 0.65), (0, 0.84),
                                                              (7, 0.44), (7, 0.65), (7, 0.84)]
    drops = [0.65] + [drop for _, _, drop in order]
    assert max(abs(b - a) for a, b in zip(drops, drops[1:])) < 0.84 - 0.44
    assert len({label for _, label, _ in order}) == 3


def test_deck_that_does_not_write_a_copy_fails_before_a_run(tmp_path, monkeypatch):
    env = dict(vdd=VDD, header="* header\n", netlist=".subckt ring vdd\n.ends ring\n")
    monkeypatch.setattr(oscillator.spice, "run", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    with pytest.raises(decks.DeckError, match="v.xlane1.tap3."):
        oscillator._run(env, tmp_path, "tuning", [oscillator.segment(0, 0.65)], vectors=["v(xlane1.tap3)"])
    with pytest.raises(decks.DeckError):
        oscillator._written("title\n.control\nwrdata other.txt v(p0)\n.endc\n", "tuning")
