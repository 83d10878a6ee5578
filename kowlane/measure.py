"""Measurements on ngspice waveforms for the Kowlane benches."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def _array(values, what, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what}: not numbers ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{what}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{what}: {array.size} values, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: contains NaN or infinity")
    return array


def _edges(edges, what, minimum=2):
    edges = _array(edges, what, minimum)
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what}: edges are not strictly increasing")
    return edges


def _waveform(time, v, what):
    time = _array(time, f"{what} time", 2)
    v = _array(v, what, 2)
    if time.size != v.size:
        raise MeasurementError(f"{what}: {v.size} values against {time.size} time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{what}: time goes backwards")
    return time, v


# ngspice wrdata files

def read_wrdata(path, names, scale="time"):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    names lists the vectors after the scale ("time", or "frequency" for an
    AC sweep), spelled as in the deck; a leading scale name is allowed.
    Returns a dict of arrays keyed by the scale and names.
    """
    path = Path(path)
    names = list(names)
    if names and names[0].lower() == scale:
        names = names[1:]
    if not names:
        raise MeasurementError(f"{path}: no vector names given")

    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the
    # file was cut off, possibly inside the last number.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is cut off (no newline at the end)")
    lines = text.rstrip().split("\n")

    # header
    header = lines[0].split()
    expected = [scale] + names
    if [h.lower() for h in header] != [n.lower() for n in expected]:
        raise MeasurementError(f"{path}: header {header} does not match {expected}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasurementError(f"{path}:{number}: blank line inside the data "
                                   "(more than one sweep in the file?)")
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, "
                                   f"header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: NaN or infinity in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    data = np.array(rows)

    # time order
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        first = int(np.argmax(step < 0)) + 3
        raise MeasurementError(f"{path}:{first}: time goes backwards")

    # ngspice can write a time point twice at a breakpoint. Keep the later row
    # of each repeat, which holds the solution after the breakpoint.
    keep = np.append(step > 0, True)
    data = data[keep]

    result = {scale: data[:, 0]}
    for column, name in enumerate(names, start=1):
        result[name] = data[:, column]
    return result


# edges and frequency

def _crossings(time, v, level, direction):
    time, v = _waveform(time, v, "waveform")
    if direction not in ("rise", "fall", "both"):
        raise MeasurementError(f"direction must be rise, fall or both, not {direction!r}")
    if not math.isfinite(level):
        raise MeasurementError(f"level {level} is not finite")

    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    picked = {"rise": rise, "fall": fall, "both": rise | fall}[direction]
    index = np.nonzero(picked)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), v


def crossings(time, v, level, direction="rise"):
    """Times where v crosses level, by linear interpolation."""
    times, v = _crossings(time, v, level, direction)
    if times.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level:g} "
                               f"(signal spans {v.min():g} to {v.max():g})")
    return times


def rising_edges(time, v, level):
    """Times where v rises through level, none when a stuck signal never does."""
    return _crossings(time, v, level, "rise")[0]


def frequency(edges):
    """Mean frequency over the edges given."""
    edges = _edges(edges, "edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


# buffered copies of the ring

def copied_edges(reference, copy, start, stop, until=None):
    """Rising edges of reference from start to stop, and those of its buffered copy over the same cycles.

    The copy is counted over the reference's cycles shifted by the copy's delay
    modulo one period, with half a period either side, so a copy that passes
    every edge counts the same whatever its delay and a copy stuck at a rail
    counts none. The copy's window closes up to one and a half periods after
    stop, which until (the end of the data) must not precede.
    Returns (reference count, copy count).
    """
    ring = _edges(reference, "reference edges")
    inside = ring[(ring >= start) & (ring <= stop)]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} reference edge(s) from {start:.6e} to {stop:.6e} s, need 2")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    copy = _array(copy, "copy edges", 0)
    if np.any(np.diff(copy) <= 0):
        raise MeasurementError("copy edges: edges are not strictly increasing")

    later = copy[copy >= inside[0]]
    lag = float((later[0] - inside[0]) % period) if later.size else 0.0
    low = inside[0] + lag - period / 2
    high = inside[-1] + lag + period / 2
    if until is not None and high > until:
        raise MeasurementError(f"the copy's window closes at {high:.6e} s, after the data ends at {until:.6e} s")
    return int(inside.size), int(np.count_nonzero((copy >= low) & (copy < high)))


def swing(time, v, start, stop):
    """Peak-to-peak of v from start to stop."""
    time, v = _waveform(time, v, "waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points from {start:.6e} to {stop:.6e} s")
    return float(np.ptp(v[inside]))


def rise_times(time, v, low, high, start, stop):
    """Time from low to high of each rise that reaches high from start to stop.

    Each rise starts at the last upward crossing of low before it reaches
    high. A signal that never rises through both levels gives none.
    """
    if not low < high:
        raise MeasurementError(f"rise levels {low:g} to {high:g} V are not increasing")
    lows = rising_edges(time, v, low)
    highs = rising_edges(time, v, high)
    highs = highs[(highs >= start) & (highs <= stop)]
    index = np.searchsorted(lows, highs) - 1
    found = index >= 0
    return highs[found] - lows[index[found]]


# ring phases

def spacing_errors(edges, cycles=20):
    """Mean deviation of each of the eight phase spacings from T/8.

    edges holds the rising edges of phases 0 to 7. Spacing k runs from phase
    k to phase k + 1 (phase 0 of the next cycle for k = 7), and each is
    compared with an eighth of the phase-0 period of its own cycle, so a ring
    that is merely off frequency reads zero. The eight means add up to zero.
    """
    if len(edges) != 8:
        raise MeasurementError(f"expected edges of 8 phases, got {len(edges)}")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a positive integer, not {cycles}")
    cycles = int(cycles)
    phases = [_edges(e, f"phase {k}", 1) for k, e in enumerate(edges)]

    reference = phases[0]
    if reference.size < cycles + 1:
        raise MeasurementError(f"phase 0 has {reference.size} edges, "
                               f"{cycles} cycles need {cycles + 1}")
    starts = reference[-cycles - 1:]

    errors = np.empty((cycles, 8))
    for c in range(cycles):
        t0, t0n = starts[c], starts[c + 1]
        times = [t0]
        for k in range(1, 8):
            inside = phases[k][(phases[k] > t0) & (phases[k] < t0n)]
            if inside.size != 1:
                raise MeasurementError(f"phase {k} has {inside.size} edges in the cycle "
                                       f"from {t0:.6e} s to {t0n:.6e} s, expected 1")
            times.append(inside[0])
        times.append(t0n)
        spacing = np.diff(times)
        if np.any(spacing <= 0):
            raise MeasurementError(f"phases are out of order in the cycle at {t0:.6e} s")
        errors[c] = spacing - (t0n - t0) / 8

    return errors.mean(axis=0)


def adjacent_spacing_error(edges, cycles=20):
    """Worst magnitude of the eight mean spacing errors (spacing_errors)."""
    return float(np.max(np.abs(spacing_errors(edges, cycles))))


def edge_delays(triggers, edges, cycles):
    """Mean delay from the latest trigger before each of the last cycles edges.

    triggers are the input crossings that start each edge (a converter's
    differential input crossing zero, for its output edge).
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a positive integer, not {cycles}")
    cycles = int(cycles)
    triggers = _edges(triggers, "triggers")
    edges = _edges(edges, "edges", 1)
    if edges.size < cycles:
        raise MeasurementError(f"{edges.size} edges, {cycles} cycles need {cycles}")
    edges = edges[-cycles:]
    index = np.searchsorted(triggers, edges) - 1
    if np.any(index < 0):
        first = edges[np.argmax(index < 0)]
        raise MeasurementError(f"no trigger before the edge at {first:.6e} s")
    delays = edges - triggers[index]
    # a skipped trigger would show as one delay a period longer than the rest
    if delays.max() - delays.min() > np.median(np.diff(triggers)) / 2:
        raise MeasurementError(f"delays spread from {delays.min():.4e} to {delays.max():.4e} s, "
                               "more than half a trigger period")
    return float(delays.mean())


# oscillator tuning

def tuning_cover(bands, low=450e6, high=550e6):
    """Continuous cover around the centre of the range, and the least band overlap.

    bands maps a band code to the frequencies measured over the control
    window. band_overlap is negative where adjacent bands leave a gap.
    """
    if len(bands) < 2:
        raise MeasurementError(f"{len(bands)} band(s) given, the overlap needs at least 2")
    if not low < high:
        raise MeasurementError(f"range {low:g} to {high:g} Hz is empty")
    ranges = {}
    for code, values in bands.items():
        f = _array(values, f"band {code}")
        if np.any(f <= 0):
            raise MeasurementError(f"band {code}: frequencies must be positive")
        ranges[code] = (float(f.min()), float(f.max()))
    centre = (low + high) / 2

    # overlap of neighbours
    order = sorted(ranges, key=lambda code: sum(ranges[code]))
    overlap, pair = math.inf, None
    for a, b in zip(order, order[1:]):
        amount = min(ranges[a][1], ranges[b][1]) - max(ranges[a][0], ranges[b][0])
        if amount < overlap:
            overlap, pair = amount, (a, b)

    # merged intervals
    merged = []
    for start, stop in sorted(ranges.values()):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])

    # The centre may fall in a gap, so take the interval nearest to it and
    # leave the caller to compare its ends with the limits.
    distance = [max(start - centre, centre - stop, 0.0) for start, stop in merged]
    cover_low, cover_high = merged[int(np.argmin(distance))]
    return dict(cover_low=cover_low, cover_high=cover_high,
                band_overlap=overlap, overlap_bands=pair)


# loop lock

def _offsets(ref, fb, limit):
    after = np.searchsorted(fb, ref)
    before = np.clip(after - 1, 0, fb.size - 1)
    after = np.clip(after, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    offsets = np.where(np.abs(late) < np.abs(early), late, early)
    missing = np.abs(offsets) > limit
    if np.any(missing):
        first = ref[np.argmax(missing)]
        raise MeasurementError(f"{int(missing.sum())} reference edge(s) have no feedback edge "
                               f"within {limit:.3e} s, the first at {first:.6e} s")
    return offsets


def phase_offsets(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge (feedback late is positive)."""
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges", 1)
    return _offsets(ref, fb, np.median(np.diff(ref)) / 2)


def settle_change(offsets, window=16):
    """How far the mean offset of the last window moved from the window before."""
    offsets = _array(offsets, "offsets")
    if int(window) != window or window < 1:
        raise MeasurementError(f"window must be a positive integer, not {window}")
    window = int(window)
    if offsets.size < 2 * window:
        raise MeasurementError(f"offsets: {offsets.size} cycles, two windows need {2 * window}")
    return float(abs(offsets[-window:].mean() - offsets[-2 * window:-window].mean()))


def lock_report(ref_edges, fb_edges, osc_edges, period=2e-9, window=16):
    """Lock state and static phase error over the last window reference cycles.

    A cycle runs from one reference edge to the next, and its offset is taken
    at its first edge, so the run can end just after the last reference edge.
    """
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges", 1)
    osc = _edges(osc_edges, "oscillator edges")
    if int(window) != window or window < 1:
        raise MeasurementError(f"window must be a positive integer, not {window}")
    window = int(window)
    if ref.size < window + 1:
        raise MeasurementError(f"{ref.size - 1} reference cycles, need {window}")
    span = ref[-window - 1:]

    # oscillator period in each cycle
    osc_period = np.empty(window)
    for j in range(window):
        inside = osc[(osc >= span[j]) & (osc < span[j + 1])]
        if inside.size < 2:
            raise MeasurementError(f"{inside.size} oscillator edge(s) in the reference cycle "
                                   f"at {span[j]:.6e} s")
        osc_period[j] = (inside[-1] - inside[0]) / (inside.size - 1)

    offsets = _offsets(span[:-1], fb, np.median(np.diff(span)) / 2)
    locked = bool(np.all(np.abs(osc_period / period - 1) <= 1e-3)
                  and np.all(np.abs(offsets) <= 200e-12))
    return dict(locked=int(locked), static_phase_error=float(abs(offsets.mean())),
                offsets=offsets, periods=osc_period)


# supply

def mean_power(time, current, vdd, t0, t1):
    """Mean supply current over t0 to t1 times vdd, as a positive power."""
    time, current = _waveform(time, current, "supply current")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"vdd {vdd} must be positive")
    if not t0 < t1:
        raise MeasurementError(f"interval {t0:g} to {t1:g} s is empty")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasurementError(f"interval {t0:g} to {t1:g} s is outside the data "
                               f"({time[0]:g} to {time[-1]:g} s)")

    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    i = np.concatenate(([np.interp(t0, time, current)], current[inside],
                        [np.interp(t1, time, current)]))
    charge = np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2
    return abs(charge / (t1 - t0)) * vdd
