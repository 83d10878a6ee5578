"""Phase buffers switching over the slowest and fastest bands and the control window."""

from kowlane import measure, oscillator

WINDOW = (0.44, 0.84)
BANDS = (0, 7)

# The ring starts at vmid, away from the top of the window where the replica
# amplifier is slow from rest, and 16 ns read the same frequencies within
# 0.2 MHz as the tuning run's 32 ns start at tt.
START = 16e-9

# Each step moves vctrl by about 0.2 V or switches the band, which the
# replica amplifier follows within the settling time.
SEGMENT = 12e-9
SETTLE = 4e-9

DIVIDER = "v(divclk)"
FAR = "v(xlane0.tap3)"
COPIES = (DIVIDER, FAR)
RISE_LEVELS = (0.2, 0.8)


def plan(vmid_drop, bands=BANDS, window=WINDOW):
    """(band, label, drop) of each segment, each band at one window edge, vmid and the other edge.

    Every other band runs its drops downwards, so vctrl never steps across
    the whole window.
    """
    low, high = window
    drops = [(f"drop{round(low * 100):02d}", low), ("vmid", vmid_drop), (f"drop{round(high * 100):02d}", high)]
    order = []
    for k, band in enumerate(bands):
        order += [(band, label, drop) for label, drop in (drops if k % 2 == 0 else drops[::-1])]
    return order


def slowest_rise(rises, start, stop):
    """The slowest of a segment's rises, or the length of its settled part when none finished in it."""
    if len(rises) == 0:
        if not stop > start:
            raise measure.MeasurementError(f"settled part {start:g} to {stop:g} s is empty")
        return stop - start
    return float(max(rises))


def run(env, folder, vmid_drop):
    """Ring, divider tap and far sampler edges, swings and rise in every segment after the start.

    A converter that stops switching is a result and not an error: its copy
    counts no edges and its swing falls to the rail's ripple.
    """
    vdd = env["vdd"]
    order = plan(vmid_drop)
    segments = [oscillator.segment(order[0][0], vmid_drop, length=START)]
    segments += [oscillator.segment(band, drop, length=SEGMENT, settle=SETTLE) for band, _, drop in order]
    results, wave, edges, ends = oscillator._run(env, folder, "tuning", segments, vectors=COPIES,
                                                 tail=oscillator.TAIL)
    passed = oscillator.copies(wave, edges, segments[1:], ends[1:], COPIES, vdd / 2)

    rows = []
    low, high = (level * vdd for level in RISE_LEVELS)
    for (band, label, drop), s, end, result, copy in zip(order, segments[1:], ends[1:], results[1:], passed):
        start = end - s["length"] + s["settle"]
        rises = measure.rise_times(wave["time"], wave[FAR], low, high, start, end)
        rows.append(dict(band=band, label=label, drop=drop, frequency=result["frequency"], ring=copy["ring"],
                         ring_swing=copy["ring_swing"], edges=copy["edges"], swing=copy["swing"],
                         rise=slowest_rise(rises, start, end), rises=len(rises)))
    return rows


def worst(rows, vdd):
    """Most edges missed by a copy in any segment, least swing of a copy over vdd, slowest rise."""
    if not rows:
        raise measure.MeasurementError("no segment measured")
    missed = oscillator.missed_edges(rows, COPIES)
    swing = min(row["swing"][copy] for row in rows for copy in COPIES) / vdd
    return dict(missed_edges=missed, swing_frac=swing, rise=max(row["rise"] for row in rows))
