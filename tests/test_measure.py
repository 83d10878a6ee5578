import numpy as np
import pytest

from kowlane.measure import (MeasurementError, adjacent_spacing_error, crossings, edge_delays,
                             frequency, lock_report, mean_power, phase_offsets,
                             read_wrdata, settle_change, spacing_errors, tuning_cover)

PS = 1e-12
NAMES = ["v(xdut.p0)", "v(xdut.p1)", "i(vdd)"]


def write_wrdata(path, header, rows, end="\n"):
    lines = [" ".join(f"{h:<16}" for h in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + end)
    return path


def good_rows(count=5):
    return [[k * 1e-10, 0.1 * k, 1.2 - 0.1 * k, -1e-3] for k in range(count)]


def ring_edges(period=2e-9, cycles=30, spacing_error=None, late=None):
    """Rising edges of eight phases, with per-spacing errors or per-phase delays."""
    offsets = np.arange(8) * period / 8
    if spacing_error is not None:
        spacing = period / 8 + np.asarray(spacing_error, dtype=float)
        assert abs(spacing.sum() - period) < 1e-21
        offsets = np.concatenate(([0.0], np.cumsum(spacing)[:-1]))
    if late is not None:
        offsets = offsets + np.asarray(late, dtype=float)
    starts = period * np.arange(cycles + 1)
    return [starts + offsets[k] for k in range(8)]


# read_wrdata

def test_wrdata_reads_columns_by_name(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, good_rows())
    data = read_wrdata(path, NAMES)
    assert list(data) == ["time"] + NAMES
    assert data["time"][3] == pytest.approx(3e-10)
    assert data["v(xdut.p1)"][2] == pytest.approx(1.0)
    assert data["i(vdd)"][0] == pytest.approx(-1e-3)


def test_wrdata_header_is_case_insensitive(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time", "V(XDUT.P0)", "v(xdut.p1)", "I(VDD)"],
                        good_rows())
    data = read_wrdata(path, ["time"] + NAMES)
    assert data["v(xdut.p0)"][1] == pytest.approx(0.1)


def test_wrdata_drops_repeated_time_point(tmp_path):
    rows = good_rows()
    rows.insert(3, [2e-10, 9.0, 9.0, 9.0])
    data = read_wrdata(write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, rows), NAMES)
    assert data["time"].size == 5
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(xdut.p0)"][2] == pytest.approx(9.0)


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_wrdata_empty_file_raises(tmp_path):
    (tmp_path / "run.txt").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(tmp_path / "run.txt", NAMES)


def test_wrdata_header_without_rows_raises(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, [])
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(path, NAMES)


def test_wrdata_wrong_header_raises(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time", "v(xdut.p0)", "v(xdut.p2)", "i(vdd)"],
                        good_rows())
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(path, NAMES)


def test_wrdata_header_with_extra_vector_raises(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, good_rows())
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(path, NAMES[:2])


def test_wrdata_cut_off_inside_number_raises(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, good_rows())
    text = path.read_text()
    path.write_text(text[:-12])
    with pytest.raises(MeasurementError, match="cut off"):
        read_wrdata(path, NAMES)


def test_wrdata_ragged_last_line_raises(tmp_path):
    rows = good_rows()
    rows[-1] = rows[-1][:2]
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, rows)
    with pytest.raises(MeasurementError, match=":6: 2 fields"):
        read_wrdata(path, NAMES)


def test_wrdata_non_numeric_field_raises(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, good_rows())
    path.write_text(path.read_text().replace("1.00000000e-01", "1.0000000x-01", 1))
    with pytest.raises(MeasurementError, match="non-numeric"):
        read_wrdata(path, NAMES)


@pytest.mark.parametrize("bad", ["nan", "-nan", "inf"])
def test_wrdata_nan_raises(tmp_path, bad):
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, good_rows())
    lines = path.read_text().split("\n")
    fields = lines[3].split()
    fields[2] = bad
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="NaN"):
        read_wrdata(path, NAMES)


def test_wrdata_time_going_backwards_raises(tmp_path):
    rows = good_rows()
    rows[3][0] = 1e-10
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, rows)
    with pytest.raises(MeasurementError, match=":5: time goes backwards"):
        read_wrdata(path, NAMES)


def test_wrdata_second_sweep_raises(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", ["time"] + NAMES, good_rows())
    path.write_text(path.read_text() + "\n" + path.read_text().split("\n", 1)[1])
    with pytest.raises(MeasurementError, match="blank line"):
        read_wrdata(path, NAMES)


# crossings, periods, frequency

def test_sine_rising_and_falling_crossing_times():
    f = 500e6
    time = np.linspace(0, 10e-9, 20001)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * f * time + 0.3)
    shift = -0.3 / (2 * np.pi * f)
    rise = crossings(time, v, 0.6, "rise")
    fall = crossings(time, v, 0.6, "fall")
    expected_rise = shift + np.arange(1, 6) / f
    expected_fall = shift + (np.arange(0, 5) + 0.5) / f
    assert np.max(np.abs(rise - expected_rise)) < 1e-15
    assert np.max(np.abs(fall - expected_fall)) < 1e-15
    both = crossings(time, v, 0.6, "both")
    assert np.allclose(both, np.sort(np.concatenate((rise, fall))), rtol=0, atol=1e-18)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.3, 1.2])
    assert crossings(time, v, 0.6) == pytest.approx([1e-9 + 1e-9 / 3], abs=1e-21)
    assert crossings(time[::-1] * -1 + 2e-9, v[::-1], 0.6, "fall") == pytest.approx(
        [1e-9 - 1e-9 / 3], abs=1e-21)


def test_no_crossing_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="no rise crossing"):
        crossings(time, np.full(11, 0.2), 0.6)


def test_crossing_with_nan_sample_raises():
    time = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.2, 11)
    v[4] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        crossings(time, v, 0.6)


def test_crossing_bad_direction_raises():
    with pytest.raises(MeasurementError, match="direction"):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_square_wave_frequency_at_500_mhz():
    time = np.arange(0, 40e-9, 10e-12)
    v = np.where((time % 2e-9) < 1e-9, 1.2, 0.0)
    edges = crossings(time, v, 0.6, "rise")
    assert frequency(edges) == pytest.approx(500e6, rel=1e-6)


def test_frequency_uses_mean_over_all_edges():
    edges = np.array([0.0, 1.9e-9, 4.1e-9, 6.0e-9])
    assert frequency(edges) == pytest.approx(3 / 6e-9, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [0.0, 2e-9, 2e-9], [0.0, 3e-9, 2e-9]])
def test_too_few_or_unordered_edges_raise(edges):
    with pytest.raises(MeasurementError):
        frequency(edges)


# adjacent_spacing_error

def test_equal_spacings_at_2_02_ns_give_zero():
    assert adjacent_spacing_error(ring_edges(period=2.02e-9)) == pytest.approx(0, abs=1e-18)


def test_equal_spacings_with_drifting_period_give_zero():
    starts = np.cumsum(np.concatenate(([0.0], np.linspace(2.0e-9, 2.04e-9, 30))))
    period = np.diff(starts)
    edges = [np.append(starts[:-1] + k * period / 8, starts[-1]) for k in range(8)]
    assert adjacent_spacing_error(edges) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("phase", [1, 4, 7])
def test_one_phase_6_ps_late_gives_6_ps(phase):
    late = np.zeros(8)
    late[phase] = 6 * PS
    assert adjacent_spacing_error(ring_edges(late=late)) == pytest.approx(6 * PS, abs=1e-16)


def test_phase_6_ps_early_then_next_6_ps_late_gives_12_ps_between_them():
    late = np.zeros(8)
    late[3], late[4] = -6 * PS, 6 * PS
    assert adjacent_spacing_error(ring_edges(late=late)) == pytest.approx(12 * PS, abs=1e-16)


@pytest.mark.parametrize("errors", [[-6, 6], [6, -6]])
def test_one_spacing_short_and_one_long_gives_6_ps_in_both_orders(errors):
    spacing = np.zeros(8)
    spacing[2:4] = np.array(errors) * PS
    assert adjacent_spacing_error(ring_edges(spacing_error=spacing)) == pytest.approx(
        6 * PS, abs=1e-16)


@pytest.mark.parametrize("errors", [[3, -7, 4], [4, -7, 3], [-3, 7, -4], [7, -3, -4]])
def test_worst_spacing_is_picked_whatever_its_place_or_sign(errors):
    spacing = np.zeros(8)
    spacing[4:7] = np.array(errors) * PS
    assert adjacent_spacing_error(ring_edges(spacing_error=spacing)) == pytest.approx(
        7 * PS, abs=1e-16)


def test_spacing_error_is_averaged_over_cycles():
    edges = ring_edges(cycles=40)
    edges[5] = edges[5] + np.where(np.arange(41) % 2 == 0, 6 * PS, -6 * PS)
    assert adjacent_spacing_error(edges, cycles=20) == pytest.approx(0, abs=1e-16)
    edges = ring_edges(cycles=40)
    edges[5] = edges[5] + np.where(np.arange(41) % 2 == 0, 10 * PS, 0.0)
    assert adjacent_spacing_error(edges, cycles=20) == pytest.approx(5 * PS, abs=1e-16)


def test_spacing_error_ignores_cycles_before_the_last_ones():
    edges = ring_edges(cycles=40)
    edges[2][:15] += 50 * PS
    assert adjacent_spacing_error(edges, cycles=20) == pytest.approx(0, abs=1e-16)
    assert adjacent_spacing_error(edges, cycles=30) == pytest.approx(50 * PS * 5 / 30,
                                                                       abs=1e-16)


def test_missing_phase_edge_raises():
    edges = ring_edges()
    edges[3] = np.delete(edges[3], 25)
    with pytest.raises(MeasurementError, match="phase 3 has 0 edges"):
        adjacent_spacing_error(edges)


def test_missing_phase_0_edge_raises():
    edges = ring_edges()
    edges[0] = np.delete(edges[0], 25)
    with pytest.raises(MeasurementError, match="has 2 edges"):
        adjacent_spacing_error(edges)


def test_phases_out_of_order_raise():
    edges = ring_edges()
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(MeasurementError, match="out of order"):
        adjacent_spacing_error(edges)


def test_phase_without_edges_raises():
    edges = ring_edges()
    edges[6] = np.array([])
    with pytest.raises(MeasurementError, match="phase 6"):
        adjacent_spacing_error(edges)


def test_too_few_cycles_raise():
    with pytest.raises(MeasurementError, match="20 cycles need 21"):
        adjacent_spacing_error(ring_edges(cycles=10))


def test_seven_phases_raise():
    with pytest.raises(MeasurementError, match="8 phases"):
        adjacent_spacing_error(ring_edges()[:7])


# spacing_errors

def test_late_phase_lengthens_the_spacing_before_it_and_shortens_the_one_after():
    late = np.zeros(8)
    late[3] = 6 * PS
    errors = spacing_errors(ring_edges(late=late))
    expected = np.zeros(8)
    expected[2], expected[3] = 6 * PS, -6 * PS
    assert errors == pytest.approx(expected, abs=1e-16)


def test_late_phase_0_moves_the_last_and_first_spacings():
    late = np.zeros(8)
    late[0] = 4 * PS
    errors = spacing_errors(ring_edges(late=late))
    assert errors[7] == pytest.approx(4 * PS, abs=1e-16)
    assert errors[0] == pytest.approx(-4 * PS, abs=1e-16)
    assert np.abs(errors[1:7]).max() < 1e-16


def test_spacing_errors_keep_place_and_sign_and_add_to_zero():
    spacing = np.array([3, -7, 4, 0, 1.5, -1.5, 2, -2]) * PS
    errors = spacing_errors(ring_edges(spacing_error=spacing))
    assert errors == pytest.approx(spacing, abs=1e-16)
    assert errors.sum() == pytest.approx(0, abs=1e-16)
    assert adjacent_spacing_error(ring_edges(spacing_error=spacing)) == pytest.approx(7 * PS, abs=1e-16)


def test_spacing_errors_of_a_garbled_input_raise():
    with pytest.raises(MeasurementError, match="8 phases"):
        spacing_errors(ring_edges()[:7])
    edges = ring_edges()
    edges[4] = edges[4].copy()
    edges[4][10] = np.nan
    with pytest.raises(MeasurementError, match="phase 4"):
        spacing_errors(edges)


# edge_delays

def test_edge_delay_is_the_time_from_the_latest_trigger():
    triggers = np.arange(20) * 2e-9
    assert edge_delays(triggers, triggers + 150 * PS, cycles=10) == pytest.approx(150 * PS, abs=1e-18)
    assert edge_delays(triggers, triggers + 160 * PS, cycles=10) == pytest.approx(160 * PS, abs=1e-18)


def test_edge_delay_is_the_mean_over_the_last_cycles_only():
    triggers = np.arange(20) * 2e-9
    edges = triggers + 150 * PS
    edges[:10] += 40 * PS
    edges[-4:] += 10 * PS
    assert edge_delays(triggers, edges, cycles=8) == pytest.approx(155 * PS, abs=1e-18)


def test_edge_before_every_trigger_raises():
    triggers = np.arange(1, 20) * 2e-9
    edges = np.arange(20) * 2e-9 + 150 * PS
    with pytest.raises(MeasurementError, match="no trigger"):
        edge_delays(triggers, edges, cycles=20)


def test_skipped_trigger_raises():
    triggers = np.delete(np.arange(20) * 2e-9, 15)
    with pytest.raises(MeasurementError, match="half a trigger period"):
        edge_delays(triggers, np.arange(20) * 2e-9 + 150 * PS, cycles=10)


def test_edge_delays_of_a_garbled_input_raise():
    triggers = np.arange(20) * 2e-9
    with pytest.raises(MeasurementError, match="10 cycles need 10"):
        edge_delays(triggers, triggers[:5] + 150 * PS, cycles=10)
    with pytest.raises(MeasurementError, match="not numbers"):
        edge_delays(triggers, ["a", "b"], cycles=1)
    with pytest.raises(MeasurementError, match="triggers"):
        edge_delays(triggers[::-1], triggers + 150 * PS, cycles=10)


# tuning_cover

BANDS = {
    0: np.linspace(440e6, 480e6, 9),
    1: np.linspace(470e6, 510e6, 9),
    2: np.linspace(505e6, 540e6, 9),
    3: np.linspace(545e6, 570e6, 9),
}


def test_tuning_cover_with_overlaps_and_a_gap():
    cover = tuning_cover(BANDS)
    assert cover["cover_low"] == pytest.approx(440e6)
    assert cover["cover_high"] == pytest.approx(540e6)
    assert cover["band_overlap"] == pytest.approx(-5e6)
    assert cover["overlap_bands"] == (2, 3)


def test_tuning_cover_does_not_depend_on_band_order():
    shuffled = {code: BANDS[code][::-1] for code in (3, 1, 0, 2)}
    cover = tuning_cover(shuffled)
    assert (cover["cover_low"], cover["cover_high"]) == pytest.approx((440e6, 540e6))
    assert cover["band_overlap"] == pytest.approx(-5e6)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_overlap_is_picked_in_either_order(order):
    bands = {0: [440e6, 480e6], 1: [470e6, 510e6], 2: [507e6, 560e6]}
    cover = tuning_cover({code: bands[code] for code in order})
    assert cover["band_overlap"] == pytest.approx(3e6)
    assert (cover["cover_low"], cover["cover_high"]) == pytest.approx((440e6, 560e6))


def test_centre_in_a_gap_gives_the_nearest_interval():
    bands = {0: [440e6, 497e6], 1: [510e6, 560e6]}
    cover = tuning_cover(bands)
    assert (cover["cover_low"], cover["cover_high"]) == pytest.approx((440e6, 497e6))
    assert cover["band_overlap"] == pytest.approx(-13e6)
    cover = tuning_cover({0: [440e6, 490e6], 1: [503e6, 560e6]})
    assert (cover["cover_low"], cover["cover_high"]) == pytest.approx((503e6, 560e6))


def test_tuning_cover_bad_input_raises():
    with pytest.raises(MeasurementError, match="at least 2"):
        tuning_cover({0: [450e6, 550e6]})
    with pytest.raises(MeasurementError, match="band 1"):
        tuning_cover({0: [450e6, 500e6], 1: []})
    with pytest.raises(MeasurementError, match="band 1"):
        tuning_cover({0: [450e6, 500e6], 1: [490e6, np.nan]})


# phase offsets and lock

REF_PERIOD = 32e-9


def loop_edges(offset, cycles=40, osc_period=2e-9):
    ref = REF_PERIOD * np.arange(cycles + 1) + 1e-9
    fb = ref + offset
    osc = np.arange(0, ref[-1] + 5e-9, osc_period)
    return ref, fb, osc


@pytest.mark.parametrize("offset", [30 * PS, -30 * PS])
def test_static_offset_keeps_sign_and_error_is_magnitude(offset):
    ref, fb, osc = loop_edges(offset)
    offsets = phase_offsets(ref, fb)
    assert offsets == pytest.approx(np.full(ref.size, offset), abs=1e-18)
    report = lock_report(ref, fb, osc)
    assert report["static_phase_error"] == pytest.approx(30e-12, abs=1e-18)
    assert report["offsets"] == pytest.approx(np.full(16, offset), abs=1e-18)
    assert report["locked"] == 1


def test_nearest_feedback_edge_is_chosen():
    ref = np.array([0.0, 32e-9, 64e-9])
    fb = np.array([-1e-9, 0.5e-9, 31.8e-9, 33e-9, 64.1e-9])
    assert phase_offsets(ref, fb) == pytest.approx([0.5e-9, -0.2e-9, 0.1e-9], abs=1e-18)


def test_reference_edge_without_feedback_edge_raises():
    ref = REF_PERIOD * np.arange(10)
    fb = np.delete(ref + 1e-9, 6)
    with pytest.raises(MeasurementError, match="no feedback edge"):
        phase_offsets(ref, fb)


def test_no_feedback_edges_raise():
    with pytest.raises(MeasurementError, match="feedback"):
        phase_offsets(REF_PERIOD * np.arange(10), [])


def test_lock_report_uses_only_the_last_window():
    ref, fb, osc = loop_edges(0.0)
    fb[:20] += 2e-9
    report = lock_report(ref, fb, osc)
    assert report["locked"] == 1
    assert report["static_phase_error"] == pytest.approx(0, abs=1e-18)


def test_lock_report_tolerates_run_ending_before_last_feedback_edge():
    ref, fb, osc = loop_edges(50 * PS)
    report = lock_report(ref, fb[:-1], osc)
    assert report["static_phase_error"] == pytest.approx(50e-12, abs=1e-18)


def test_offset_over_200_ps_is_not_locked():
    ref, fb, osc = loop_edges(0.0)
    fb[-5] += 201 * PS
    report = lock_report(ref, fb, osc)
    assert report["locked"] == 0
    assert report["static_phase_error"] == pytest.approx(201e-12 / 16, abs=1e-18)


@pytest.mark.parametrize("ratio, locked", [(1.0009, 1), (0.9991, 1), (1.0011, 0), (0.9989, 0)])
def test_oscillator_period_limit_is_0_1_percent(ratio, locked):
    ref, fb, _ = loop_edges(0.0)
    osc = np.arange(0, ref[-1] + 5e-9, 2e-9 * ratio)
    assert lock_report(ref, fb, osc)["locked"] == locked


def test_one_slow_cycle_breaks_lock():
    ref, fb, osc = loop_edges(0.0)
    inside = (osc > ref[-4]) & (osc < ref[-3])
    osc = np.sort(np.concatenate((osc[~inside], osc[inside][::2])))
    assert lock_report(ref, fb, osc)["locked"] == 0


def test_lock_report_with_too_few_cycles_raises():
    ref, fb, osc = loop_edges(0.0, cycles=15)
    with pytest.raises(MeasurementError, match="15 reference cycles, need 16"):
        lock_report(ref, fb, osc)


def test_lock_report_without_oscillator_edges_raises():
    ref, fb, osc = loop_edges(0.0)
    with pytest.raises(MeasurementError, match="oscillator"):
        lock_report(ref, fb, osc[osc < ref[-10]])


# settle_change

def test_settle_change_of_a_step_between_windows():
    offsets = np.concatenate([np.full(16, 40 * PS), np.full(16, 30 * PS)])
    assert settle_change(offsets) == pytest.approx(10 * PS, abs=1e-15)


def test_settle_change_ignores_order_of_the_step():
    up = np.concatenate([np.full(16, 30 * PS), np.full(16, 40 * PS)])
    down = up[::-1].copy()
    assert settle_change(up) == pytest.approx(settle_change(down), abs=1e-15)


def test_settle_change_reads_only_the_last_two_windows():
    offsets = np.concatenate([np.full(20, 2e-9), np.full(16, 31 * PS), np.full(16, 30 * PS)])
    assert settle_change(offsets) == pytest.approx(1 * PS, abs=1e-15)


def test_settle_change_of_a_ramp_is_one_window_of_slope():
    offsets = np.arange(32) * 0.5 * PS
    assert settle_change(offsets) == pytest.approx(8 * PS, abs=1e-15)


def test_settle_change_needs_two_windows():
    with pytest.raises(MeasurementError):
        settle_change(np.full(31, 30 * PS))


def test_settle_change_with_nan_raises():
    offsets = np.full(32, 30 * PS)
    offsets[5] = np.nan
    with pytest.raises(MeasurementError):
        settle_change(offsets)


# mean_power

def test_power_from_ngspice_negative_supply_current():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    current = np.full(time.size, -12.5e-3)
    assert mean_power(time, current, 1.2, 1e-9, 9e-9) == pytest.approx(15e-3, rel=1e-12)
    assert mean_power(time, -current, 1.2, 1e-9, 9e-9) == pytest.approx(15e-3, rel=1e-12)


def test_power_of_a_ramp_interpolates_the_ends():
    time = np.array([0.0, 3e-9, 10e-9])
    current = -np.array([0.0, 3e-3, 10e-3])
    assert mean_power(time, current, 1.2, 1e-9, 5e-9) == pytest.approx(3e-3 * 1.2, rel=1e-12)


def test_power_of_a_pulse_weights_non_uniform_steps():
    time = np.array([0.0, 1e-9, 1e-9, 3e-9, 3e-9, 4e-9])
    current = -np.array([0.0, 0.0, 20e-3, 20e-3, 0.0, 0.0])
    assert mean_power(time, current, 1.0, 0.0, 4e-9) == pytest.approx(10e-3, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_power_interval_outside_data_or_empty_raises(t0, t1):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError, match="interval"):
        mean_power(time, np.full(11, -1e-3), 1.2, t0, t1)
