"""Holding one band across the temperature range."""

import re

from kowlane import measure, oscillator, pump

COLD = -40.0
HOT = 125.0
WINDOW = (0.44, 0.84)
TARGET = 500e6

# A step to a window edge moves vctrl by up to 0.4 V, and the replica
# amplifier needs longer than the tuning run's settling time to follow it.
EDGE_SEGMENT = 12e-9
EDGE_SETTLE = 5e-9

# bands either side of the cold band searched first at the hot end
REACH = 2

START = oscillator.START
DIVIDER = "v(divclk)"


def at_temperature(env, temp):
    """A copy of env whose decks run at temp, whatever the corner's header says."""
    header, count = re.subn(r"^\s*\.temp\s+\S+", f".temp {temp:g}", env["header"], flags=re.M | re.I)
    if count == 0:
        header = header.rstrip("\n") + f"\n.temp {temp:g}\n"
    return dict(env, header=header, temp=temp)


def at_supply(env, vdd):
    """A copy of env whose decks run from vdd, the header's vdd parameter included where it has one."""
    header = re.sub(r"^(\s*\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd:g}", env["header"], flags=re.M | re.I)
    return dict(env, header=header, vdd=vdd)


def drop_for(points, target=TARGET):
    """vdd - vctrl at which the band runs at target, from (drop, hz) points.

    Linear between the two points that bracket target, and extrapolated from
    the nearest pair when target lies outside the points.
    """
    points = sorted(points)
    if len(points) < 2:
        raise measure.MeasurementError(f"{len(points)} tuning points, need two or more")
    drops = [d for d, _ in points]
    if len(set(drops)) != len(drops):
        raise measure.MeasurementError("two tuning points at the same drop")
    hz = [f for _, f in points]
    if any(b <= a for a, b in zip(hz, hz[1:])):
        raise measure.MeasurementError("frequency does not rise with the drop: "
                                       + ", ".join(f"{d:.2f} V {f / 1e6:.1f} MHz" for d, f in points))
    pair = 0
    while pair < len(points) - 2 and hz[pair + 1] < target:
        pair += 1
    (d0, f0), (d1, f1) = points[pair], points[pair + 1]
    return d0 + (target - f0) * (d1 - d0) / (f1 - f0)


def edge_margin(drop, window=WINDOW):
    """Distance from drop to the nearer window edge in V, negative outside the window."""
    low, high = window
    return min(drop - low, high - drop)


def hold_margin(directions, window=WINDOW, target=TARGET):
    """Smallest edge margin in V over the directions, each a list of (drop, hz) of the kept band."""
    if not directions:
        raise measure.MeasurementError("no direction measured")
    return min(edge_margin(drop_for(points, target), window) for points in directions)


def hold(env, folder, bands=range(8)):
    """Band kept at each end of the range, and its tuning at the other end.

    Each end runs at the drop vdd - vmid that the bias block makes there, from
    its own operating point. Three ring runs follow: the cold end at vmid, the
    hot end at vmid with the cold band's window edges, then the cold end again
    for the hot band's edges. A fourth runs when the hot search must widen.
    Returns {"cold": {...}, "hot": {...}} keyed by the end where the band was
    kept, and under "divider_missed_edges" the most ring edges that the
    divider tap's output missed in a segment of any of the runs.
    """
    low, high = WINDOW
    cold_env = at_temperature(env, COLD)
    hot_env = at_temperature(env, HOT)
    cold_mid = pump.vmid_drop(cold_env, folder / "cold_vmid")
    hot_mid = pump.vmid_drop(hot_env, folder / "hot_vmid")

    # search at the cold end
    cold, missed = _points(cold_env, folder / "cold_search", [(band, cold_mid) for band in bands], cold_mid)
    cold_band = _nearest(cold, bands, cold_mid)

    # search at the hot end, and the cold band's edges there
    # Only the bands near the cold one are run at first, to save CPU. The rest
    # follow in a run of their own when the nearest lies at the edge of that set.
    bands = list(bands)
    near = [band for band in bands if abs(band - cold_band) <= REACH]
    hot, more = _points(hot_env, folder / "hot_search",
                        [(band, hot_mid) for band in near] + [(cold_band, low), (cold_band, high)], hot_mid)
    missed = max(missed, more)
    hot_band = _nearest(hot, near, hot_mid)
    if hot_band in (near[0], near[-1]) and hot_band not in (bands[0], bands[-1]):
        rest = [band for band in bands if band not in near]
        found, more = _points(hot_env, folder / "hot_rest", [(band, hot_mid) for band in rest], hot_mid)
        hot.update(found)
        missed = max(missed, more)
        hot_band = _nearest(hot, bands, hot_mid)

    # the hot band's edges at the cold end
    found, more = _points(cold_env, folder / "cold_check", [(hot_band, low), (hot_band, high)], cold_mid)
    cold.update(found)
    missed = max(missed, more)

    return {
        "cold": dict(band=cold_band, vmid_drop=cold_mid, kept_hz=cold[(cold_band, cold_mid)],
                     other=[(d, hot[(cold_band, d)]) for d in (low, hot_mid, high)]),
        "hot": dict(band=hot_band, vmid_drop=hot_mid, kept_hz=hot[(hot_band, hot_mid)],
                    other=[(d, cold[(hot_band, d)]) for d in (low, cold_mid, high)]),
        "divider_missed_edges": missed,
    }


def _points(env, folder, settings, vmid_drop):
    """Frequency at each (band, drop) of settings, in one ring run started at vmid_drop.

    Also returns the most ring edges that divclk missed in a segment after the start.
    """
    segments = [oscillator.segment(settings[0][0], vmid_drop, length=START)]
    segments += [oscillator.segment(band, drop, length=EDGE_SEGMENT, settle=EDGE_SETTLE) if drop in WINDOW else
                 oscillator.segment(band, drop) for band, drop in settings]
    results, wave, edges, ends = oscillator._run(env, folder, "tuning", segments, vectors=[DIVIDER],
                                                 tail=oscillator.TAIL)
    passed = oscillator.copies(wave, edges, segments[1:], ends[1:], [DIVIDER], env["vdd"] / 2)
    return ({point: result["frequency"] for point, result in zip(settings, results[1:])},
            oscillator.missed_edges(passed, [DIVIDER]))


def _nearest(points, bands, vmid_drop):
    return oscillator.nearest_band({band: [(vmid_drop, points[(band, vmid_drop)])] for band in bands}, vmid_drop)
