"""Ring oscillator benches: tuning per band, gain, supply sensitivity and current."""

import re
from pathlib import Path

import numpy as np

from kowlane import decks, measure, noise, spice

DROPS = (0.44, 0.54, 0.64, 0.74, 0.84)
# the bias block's design target for vdd - vmid; benches calibrate at the drop they measure
VMID_DROP = 0.65
STEP = 40e-12
START = 32e-9
SETTLE = 3e-9
SEGMENT = 10e-9
# run on past the last segment, so the buffered copies of its last ring edges land inside the data
TAIL = 6e-9


def netlist(env):
    """The corner's netlist, with the bench-side lane load added."""
    text = env["netlist"]
    if ".subckt lane_load" not in text.lower():
        text += (spice.ROOT / "circuits" / "lane_load.spice").read_text()
    return text


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def segment(band, drop, length=SEGMENT, settle=SETTLE, supply=0.0, force=None):
    """One stretch of a ring run: band, vdd - vctrl, supply offset, forced vbn (or None)."""
    return dict(band=band, drop=drop, length=length, settle=settle, supply=supply, force=force)


def _schedule(segments, vdd, edge=50e-12):
    """PWL sources that step through the segments, and each segment's end."""
    ends = list(np.cumsum([s["length"] for s in segments]))
    forced = [s["force"] for s in segments if s["force"] is not None]
    parked = forced[0] if forced else 0.0
    columns = {
        "vb0": [vdd * (s["band"] & 1) for s in segments],
        "vb1": [vdd * ((s["band"] >> 1) & 1) for s in segments],
        "vb2": [vdd * ((s["band"] >> 2) & 1) for s in segments],
        "vsw": [s["drop"] for s in segments],
        "vsupply": [s["supply"] for s in segments],
        "vforce": [parked if s["force"] is None else s["force"] for s in segments],
        "vclose": [0.0 if s["force"] is None else vdd for s in segments],
    }
    sources = {}
    for name, values in columns.items():
        points = [(0, values[0])]
        for k in range(1, len(values)):
            if values[k] != values[k - 1]:
                points.append((ends[k - 1], values[k - 1]))
                points.append((ends[k - 1] + edge, values[k]))
        sources[name] = _pwl(points) if len(points) > 1 else f"{values[0]:.6g}"
    return sources, ends


def _written(deck, name):
    """Vectors that the deck's wrdata line writes to NAME.txt."""
    lines = re.findall(rf"^\s*wrdata\s+{re.escape(name)}\.txt\s+(.+?)\s*$", deck, re.M | re.I)
    if len(lines) != 1:
        raise decks.DeckError(f"ring_{name}.sp: {len(lines)} wrdata lines for {name}.txt, expected 1")
    return lines[0].split()


def _run(env, folder, name, segments, vectors=(), step=STEP, tail=1e-12, **values):
    """One transient through the segments; per segment its frequency, currents and mean vbn.

    The deck is benches/decks/ring_NAME.sp, and values fill its own fields.
    The wave holds every vector that the deck writes, which must include vectors.
    """
    vdd = env["vdd"]
    sources, ends = _schedule(segments, vdd)
    stop = ends[-1] + tail
    if any(s["force"] is not None for s in segments):
        values.update(force=sources["vforce"], close=sources["vclose"], threshold=vdd / 2)
    deck = decks.fill(f"ring_{name}", header=env["header"], netlist=netlist(env), vdd=vdd, kick_low=vdd - 0.4,
                      supply=sources["vsupply"], drop=sources["vsw"], band0=sources["vb0"], band1=sources["vb1"],
                      band2=sources["vb2"], step=step, stop=stop, **values)
    written = _written(deck, name)
    wanted = ["v(p0)", "v(n0)", "i(vmr)", "i(vmp)", "v(xring.vbn)", "v(vctrl)", *vectors]
    missing = [v for v in wanted if v.lower() not in {w.lower() for w in written}]
    if missing:
        raise decks.DeckError(f"ring_{name}.sp does not write " + ", ".join(missing))
    folder = Path(folder)
    spice.run(deck, folder, name)
    wave = measure.read_wrdata(folder / f"{name}.txt", written)
    (folder / f"{name}.txt").unlink()

    # frequency, currents and vbn over the whole periods of each segment
    time = wave["time"]
    edges = measure.crossings(time, wave["v(p0)"] - wave["v(n0)"], 0.0, "rise")
    results = []
    for s, end in zip(segments, ends):
        inside = edges[(edges > end - s["length"] + s["settle"]) & (edges < end)]
        if inside.size < 2:
            raise measure.MeasurementError(f"{name}: {inside.size} edges in the segment ending at "
                                           f"{end:.3e} s, the ring is not running")
        window = (time >= inside[0]) & (time <= inside[-1])
        span = inside[-1] - inside[0]

        def mean(vector):
            return float(np.trapezoid(wave[vector][window], time[window]) / span)

        results.append(dict(frequency=float(measure.frequency(inside)), ring_current=abs(mean("i(vmr)")),
                            buffer_current=abs(mean("i(vmp)")), vbn=mean("v(xring.vbn)")))
    return results, wave, edges, ends


def copies(wave, edges, segments, ends, vectors, level):
    """Each segment's ring edges in its settled part, and the rising edges of each buffered copy over the same cycles.

    vectors name the copies in wave (the divider tap's divclk, a lane's
    sampler) and level is their threshold. Returns, per segment, the ring's
    count and differential swing and each copy's count and swing.
    """
    time = wave["time"]
    differential = wave["v(p0)"] - wave["v(n0)"]
    found = {vector: measure.rising_edges(time, wave[vector], level) for vector in vectors}
    rows = []
    for s, end in zip(segments, ends):
        start = end - s["length"] + s["settle"]
        row = dict(ring=None, ring_swing=measure.swing(time, differential, start, end), edges={}, swing={})
        for vector in vectors:
            row["ring"], row["edges"][vector] = measure.copied_edges(edges, found[vector], start, end,
                                                                     until=time[-1])
            row["swing"][vector] = measure.swing(time, wave[vector], start, end)
        rows.append(row)
    return rows


def missed_edges(rows, vectors):
    """Largest difference between a copy's count and the ring's in any of the rows that copies returns."""
    if not rows:
        raise measure.MeasurementError("no segment counted")
    return max(abs(row["ring"] - row["edges"][vector]) for row in rows for vector in vectors)


def tuning(env, folder, vmid_drop, drops=DROPS, bands=range(8)):
    """Frequency, ring current and vbn of each band at each drop vdd - vctrl, started at vmid_drop.

    Returns {band: [(drop, hz), ...]} with drops increasing, and
    {(band, drop): segment result}. Odd bands run their drops downwards, so
    vctrl never jumps across the window between segments.
    """
    order = []
    for k, band in enumerate(bands):
        order += [(band, drop) for drop in (drops if k % 2 == 0 else drops[::-1])]

    # the ring starts at vmid in a segment of its own, because the replica
    # amplifier is slow to settle from rest near the top of the window
    segments = [segment(order[0][0], vmid_drop, length=START)]
    segments += [segment(band, drop) for band, drop in order]
    results, *_ = _run(env, folder, "tuning", segments)
    details = dict(zip(order, results[1:]))
    table = {band: [(drop, details[(band, drop)]["frequency"]) for drop in sorted(drops)] for band in bands}
    return table, details


def frequency_at(points, drop):
    """A band's frequency at drop, linear between its (drop, hz) points and held at the ends."""
    points = sorted(points)
    if not points:
        raise measure.MeasurementError("no tuning point")
    return float(np.interp(drop, [p[0] for p in points], [p[1] for p in points]))


def nearest_band(table, vmid_drop, target=500e6):
    """The band whose frequency at vmid_drop is nearest target, as the band search keeps it."""
    return min(table, key=lambda band: abs(frequency_at(table[band], vmid_drop) - target))


def lock_drop(points, target=500e6):
    """vdd - vctrl where a band's tuning reaches target, clamped to the window measured."""
    drops = np.array([p[0] for p in points])
    hz = np.array([p[1] for p in points])
    if np.any(np.diff(drops) <= 0) or np.any(np.diff(hz) <= 0):
        raise measure.MeasurementError("the band's frequency must rise with the drop")
    return float(np.interp(target, hz, drops))


def interpolate_vbn(details, band, drop):
    """Mean vbn of the tuning run at a drop between the measured ones."""
    points = sorted((d, r["vbn"]) for (b, d), r in details.items() if b == band)
    return float(np.interp(drop, [p[0] for p in points], [p[1] for p in points]))


def kick_train(start, kicks, spacing, period, charge, flat=10e-12, ramp=5e-12):
    """Centres of kicks spacing cycles apart, each a little later in the cycle, and their PWL current."""
    centres = [start + k * spacing * period + (k / kicks) * period for k in range(kicks)]
    current = charge / (flat + ramp)
    points = [(0.0, 0.0)]
    for t in centres:
        points += [(t - flat / 2 - ramp, 0.0), (t - flat / 2, current), (t + flat / 2, current),
                   (t + flat / 2 + ramp, 0.0)]
    ends = [t + flat / 2 + ramp for t in centres]
    return centres, ends, _pwl(points)


def lock_band(env, folder, band, drop, vbn, vmid_drop, supply_step=0.03, control_step=0.02, force_step=0.01,
              kicks=20, spacing=5, charge=5e-15, bias_points=16):
    """Supply sensitivity, Kvco, df/dvbn and impulse sensitivity of the lock band, in one run.

    df/dvdd is taken at vmid_drop with vdd - vctrl held, and Kvco from
    vctrl stepped control_step either side of the lock drop. df/dvbn comes
    from vbn forced force_step either side of the level the tuning run
    measured there. Last, kicks of equal charge into p0 land spacing cycles
    apart, each a little later in the cycle, and each one's phase shift is
    read from the straight edge train between kicks.
    """
    lead = 8e-9
    period = 2e-9
    settle_cycles = 2
    kick_length = lead + (kicks * spacing + 8) * period
    segments = [
        segment(band, vmid_drop, length=START),
        segment(band, vmid_drop, supply=-supply_step),
        segment(band, vmid_drop, supply=supply_step),
        segment(band, drop - control_step),
        segment(band, drop + control_step),
        segment(band, drop, force=vbn - force_step),
        segment(band, drop, force=vbn + force_step),
        segment(band, drop, length=kick_length, settle=lead),
    ]
    kick_start = sum(s["length"] for s in segments[:-1]) + lead + 4 * period
    centres, kick_ends, kick_source = kick_train(kick_start, kicks, spacing, period, charge)
    vectors = [f"v({node})" for node in NODES]
    results, wave, edges, ends = _run(env, folder, "lock_band", segments, vectors=vectors, kicks=kick_source)
    time = wave["time"]

    # kicks
    train = edges[edges > ends[-2] + lead]
    found = noise.kick_response(train, centres, settle=settle_cycles * period)
    period = found["period"]
    jump = np.interp(kick_ends, time, wave["v(p0)"]) - np.interp(np.array(kick_ends) - period, time, wave["v(p0)"])
    capacitance = float(np.median(charge / jump))
    if not capacitance > 0:
        raise measure.MeasurementError(f"kicks give a node capacitance of {capacitance:.3g} F")
    before = train[train < centres[0]]
    if before.size < 2:
        raise measure.MeasurementError("no whole cycle before the first kick")
    cycle = (time >= before[-2]) & (time <= before[-1])
    swing = float(np.ptp(wave["v(p0)"][cycle]))
    q_max = capacitance * swing

    # bias points over that cycle for .noise
    phases = np.arange(bias_points) / bias_points
    at = before[-2] + phases * (before[-1] - before[-2])
    bias = [{node: float(np.interp(t, time, wave[f"v({node})"])) for node in NODES} for t in at]
    isf = dict(phase=found["phase"], shift=found["shift"], gamma=noise.isf(found["shift"], charge, q_max),
               q_max=q_max, capacitance=capacitance, swing=swing, period=period, residual=found["residual"],
               bias_phase=phases, bias=bias, vbn=float(np.mean(wave["v(xring.vbn)"][cycle])))

    return dict(
        df_dvdd=(results[2]["frequency"] - results[1]["frequency"]) / (2 * supply_step),
        kvco=-(results[4]["frequency"] - results[3]["frequency"]) / (2 * control_step),
        df_dvbn=(results[6]["frequency"] - results[5]["frequency"]) / (2 * force_step),
        isf=isf,
    )


NODES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")


def node_noise(env, folder, band, drop, bias, vbn, start=100.0, stop=1e8):
    """Noise current at p0 with every ring node held at each bias point, and noise at vbn.

    An AC run first gives vbn over vctrl through the replica loop, with the
    ring held at the first bias point.
    The ring's nodes and the tail gate vbn are held through 1 ohm noiseless
    resistors, so the voltage across p0's resistor is its short-circuit noise
    current. vctrl is held the same way. A first run with vbn free gives the
    noise of the bias and the replica amplifier at vbn.
    """
    vdd = env["vdd"]
    sweep = f"dec 5 {start:g} {stop:g}"
    points = []
    for m, point in enumerate(bias):
        points += [f"alter vh{node} dc = {point[node]:.6g}" for node in NODES]
        points += [f"noise v(p0,holdp0) vinput {sweep}", "setplot noise1", f"wrdata node{m}.txt onoise_spectrum",
                   "destroy all"]
    deck = decks.fill("ring_noise", header=env["header"], netlist=netlist(env), vdd=vdd, kick_low=vdd - 0.4,
                      drop=drop, vbn=vbn, start=start, stop=stop, bias_points=points,
                      **{f"band{k}": vdd * ((band >> k) & 1) for k in range(3)}, **bias[0])
    folder = Path(folder)
    names = ["replica.txt", "vbn.txt"] + [f"node{m}.txt" for m in range(len(bias))]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    spice.run(deck, folder, "node_noise")

    replica = ["real(v(xring.vbn))", "imag(v(xring.vbn))", "real(v(vctrl))", "imag(v(vctrl))"]
    ac = measure.read_wrdata(folder / "replica.txt", replica, scale="frequency")
    response = (ac[replica[0]] + 1j * ac[replica[1]]) / (ac[replica[2]] + 1j * ac[replica[3]])
    vbn_data = measure.read_wrdata(folder / "vbn.txt", ["onoise_spectrum"], scale="frequency")
    nodes = [measure.read_wrdata(folder / f"node{m}.txt", ["onoise_spectrum"], scale="frequency")
             for m in range(len(bias))]
    return dict(replica_frequency=ac["frequency"], replica=response,
                frequency=vbn_data["frequency"], vbn=vbn_data["onoise_spectrum"] ** 2,
                node=[data["onoise_spectrum"] ** 2 for data in nodes])
