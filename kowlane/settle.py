"""Settling run: detector, pump, filter and bias on transistors around a fitted phase integrator."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from kowlane import decks, measure, spice

REFERENCE_PERIOD = 32e-9
DIVIDE = 16
EDGE = 100e-12
TARGET = 500e6

WINDOW = 16
TOLERANCE = 2e-12
CHECK_EVERY = 8
MAX_CYCLES = 400
COST_RUN = 100e-9

# reltol 1e-4 moved the mean of the last window by 1.3 ps at tt after 64
# cycles, at 1.8 times the CPU (doc/attempts/loop_settling-3.md)
OPTIONS = "reltol=1e-3 method=trap"
# the oscillator model sums its frequency once a step, so long steps while
# vctrl moves would drift its phase
MAX_STEP = 0.5e-9

FB_EDGE = 60e-12
FB_SOURCE_OHM = 1e3
# fb wire, the divider's own output wire and the detector's input
FB_LOAD = 22e-15


# settling criterion

def window_change(offsets, cycles, window=WINDOW):
    """Change of the mean offset between the two windows that end at cycle count cycles."""
    if cycles < 2 * window or cycles > len(offsets):
        raise measure.MeasurementError(f"{cycles} cycles: two windows of {window} need "
                                       f"{2 * window} to {len(offsets)}")
    last = np.mean(offsets[cycles - window:cycles])
    before = np.mean(offsets[cycles - 2 * window:cycles - window])
    return float(abs(last - before))


def settled_at(offsets, window=WINDOW, tolerance=TOLERANCE, every=CHECK_EVERY):
    """Cycle count at which the run counts as settled, or None.

    Checks fall at 2 * window cycles and every `every` cycles after. A run is
    settled at the first check where this check and the one before both show
    a change under tolerance, so a response turning round is not taken for a
    settled one.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)):
        raise measure.MeasurementError("offsets must be one row of finite numbers")
    if window < 1 or every < 1 or not tolerance > 0:
        raise measure.MeasurementError("window, every and tolerance must be positive")
    previous = None
    for cycles in range(2 * window, len(offsets) + 1, every):
        change = window_change(offsets, cycles, window)
        if change < tolerance and previous is not None and previous < tolerance:
            return cycles
        previous = change
    return None


# behavioural ring and divider

def ring_bias_load(netlist):
    """The ring's own PMOS diode on ibias, copied from its netlist to load the bias block."""
    ring = re.search(r"^\.subckt\s+ring\b.*?^\.ends\b", netlist, re.S | re.M | re.I)
    if not ring:
        raise measure.MeasurementError("the netlist has no ring subcircuit")
    for line in ring.group(0).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[1:5] == ["ibias", "ibias", "vdd", "vdd"]:
            return " ".join(["xringbias"] + fields[1:]).split("$")[0].split(";")[0].strip()
    raise measure.MeasurementError("no diode on ibias found in the ring")


def frequency_table(points, low=0.0, high=1.4, step=0.01, floor=1e6):
    """(drop, Hz) pairs of the parabola through three tuning points, tangents outside their span."""
    points = sorted((float(d), float(f)) for d, f in points)
    if len(points) != 3 or len({d for d, _ in points}) != 3:
        raise measure.MeasurementError(f"the fit needs three distinct drops, got {points}")
    if not all(f > 0 and math.isfinite(f) for _, f in points):
        raise measure.MeasurementError(f"tuning points must be positive frequencies, got {points}")
    curve = np.polyfit([d for d, _ in points], [f for _, f in points], 2)
    slope = np.polyder(curve)
    first, last = points[0][0], points[-1][0]
    drops = np.round(np.arange(low, high + step / 2, step), 6)
    table = []
    for d in drops:
        edge = min(max(d, first), last)
        f = np.polyval(curve, edge) + np.polyval(slope, edge) * (d - edge)
        table.append((float(d), float(max(f, floor))))
    return table


def integrator(points, divider_delay, vdd, edge=FB_EDGE, source_ohm=FB_SOURCE_OHM, lag=0.0, bias_load=None):
    """Subcircuit phase_integrator (vdd vss ibias vctrl fb) from three tuning points.

    points are (drop, Hz) with drop = vdd - vctrl. An XSPICE oscillator runs at
    the frequency of the fitted curve and a divider by 16 gives fb, which rises
    divider_delay after every sixteenth oscillator edge. Both are event models
    that place breakpoints at their own edges, so the step may grow between
    them. fb is low at the start and first rises after eight oscillator cycles.
    """
    table = frequency_table(points)
    if not (divider_delay >= 0 and edge > 0 and source_ohm > 0 and lag >= 0 and vdd > 0):
        raise measure.MeasurementError("delay, edge, source resistance, lag and vdd must be positive")
    if lag > 0:
        lag_pole = [f"blag vss lag i={{(v(vctrl)-v(lag))*{1e-12 / lag:.6e}}}", "clag lag vss 1p"]
    else:
        lag_pole = []
    return decks.fill("phase_integrator", bias_load=bias_load or "", lag_pole=lag_pole,
                      control="v(lag)" if lag > 0 else "v(vctrl)",
                      drops=" ".join(f"{d:.3f}" for d, _ in table), frequencies=" ".join(f"{f:.6e}" for _, f in table),
                      divide=DIVIDE, high_cycles=DIVIDE // 2, initial_count=DIVIDE // 2 + 1,
                      delay=max(divider_delay - edge / 2, 1e-12), vdd=vdd, half=vdd / 2, edge=edge,
                      source_ohm=source_ohm)


def first_edge(points, divider_delay, vdd, vctrl, folder, lag=0.0, edge=FB_EDGE, load=FB_LOAD, stop=60e-9):
    """The first fb edge of the integrator alone at a fixed vctrl, into a plain load.

    ngspice runs it without the PDK in well under a second.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # no PDK is loaded here, so the fb wire is a plain capacitor
    text = integrator(points, divider_delay, vdd, edge=edge, lag=lag).replace(
        "xwfb fb vss cparasitic c=10f", f"cwfb fb vss {load:.4g}")
    deck = decks.fill("integrator_alone", integrator=text, vdd=vdd, vctrl=vctrl,
                      initial=f".ic v(xosc.lag)={vctrl}" if lag > 0 else "", stop=stop)
    (folder / "first.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "first.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"{folder / 'first.sp'}: ngspice exited {result.returncode}")
    data = measure.read_wrdata(folder / "fb.txt", ["time", "v(fb)"])
    return measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")


def top(kowlane_text, divider=False):
    """The chip's top level with the ring and phase buffers taken out, and the divider unless divider is set.

    Wire loads and the remaining instances stay as the chip has them. The
    phase integrator takes the place of the ring and divider, or with the
    divider kept, a fitted oscillator drives divclk.
    """
    removed = {"ring", "phbuf"} | (set() if divider else {"div16"})
    if divider:
        ports = "ref en cal cp_en div_rstb band0 band1 band2 fb phase_ok vctrl vmid"
        name, model = "kowlane_divider", "xosc vdd vss ibias_ring vctrl divclk fitted_oscillator"
    else:
        ports = "ref en cal cp_en band0 band1 band2 fb phase_ok vctrl vmid"
        name, model = "kowlane_settling", "xosc vdd vss ibias_ring vctrl fb phase_integrator"
    lines = []
    for line in kowlane_text.splitlines():
        fields = line.split("$")[0].split(";")[0].split()
        if fields and fields[0].lower().startswith(".subckt"):
            lines.append(f".subckt {name} vdd vss {ports}")
            continue
        if fields and fields[0].startswith("+"):
            continue
        if fields and fields[0].lower().startswith("x") and fields[-1].lower() in removed:
            continue
        if "divclk" in fields and not divider:
            continue
        if fields and fields[0].lower().startswith(".ends"):
            lines.append(model)
            lines.append(f".ends {name}")
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    needed = ("xpfd", "xcp", "xlpf") + (("xdiv",) if divider else ())
    if not all(instance in text for instance in needed):
        raise measure.MeasurementError("the top level lost its detector, pump, filter or divider")
    return text


def deck(env, band, vctrl, points, divider_delay, ref_delay, stop, lag=0.0, edge=FB_EDGE,
         options=OPTIONS, max_step=MAX_STEP):
    vdd = env["vdd"]
    return decks.fill(
        "settle", header=env["header"], netlist=env["netlist"],
        top=top((spice.ROOT / "circuits" / "kowlane.spice").read_text()),
        integrator=integrator(points, divider_delay, vdd, edge=edge, lag=lag, bias_load=ring_bias_load(env["netlist"])),
        vdd=vdd, ref_delay=ref_delay, edge=EDGE, high=REFERENCE_PERIOD / 2 - EDGE, period=REFERENCE_PERIOD,
        **{f"band{k}": vdd * ((band >> k) & 1) for k in range(3)},
        vctrl=vctrl, lag_start=f" v(xdut.xosc.lag)={vctrl:.6f}" if lag > 0 else "",
        options=options, stop=stop, max_step=max_step)


def _child_cpu(pid):
    """CPU seconds of a running child, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def pulse_width(time, v, level, start):
    """Median width of the high pulses that begin after start."""
    rise = measure.crossings(time, v, level, "rise")
    fall = measure.crossings(time, v, level, "fall")
    rise = rise[rise > start]
    widths = []
    for t in rise:
        later = fall[fall > t]
        if later.size:
            widths.append(later[0] - t)
    if len(widths) < 4:
        raise measure.MeasurementError(f"{len(widths)} pulses after {start:.3e} s")
    return float(np.median(widths))


def source_edge(fb_rise, source_ohm=FB_SOURCE_OHM, load=FB_LOAD):
    """Bridge edge that, behind the source resistance and load, gives the divider's fb edge."""
    rc = 2 * math.log(3) * source_ohm * load
    return max(math.sqrt(max(fb_rise ** 2 - rc ** 2, 0.0)), 30e-12)


def run(env, folder, band, vctrl, points, divider_delay, step_error=2e-9, lag=0.0, fb_rise=None,
        max_cycles=MAX_CYCLES, window=WINDOW, tolerance=TOLERANCE, every=CHECK_EVERY,
        options=OPTIONS, max_step=MAX_STEP, log=None):
    """From the 2 ns start until two successive checks find the windows within tolerance.

    The first stretch is a 100 ns run whose CPU time gives the cost of a
    reference cycle. The run then goes on in stretches of `every` cycles up
    to max_cycles.
    """
    from kowlane import loop

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = os.path.expandvars(spice.MODELS) + "/osdi"
    (folder / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=osdi))
    vdd = env["vdd"]
    edge = FB_EDGE if fb_rise is None else source_edge(fb_rise)
    first_fb = first_edge(points, divider_delay, vdd, vctrl, folder / "first", lag=lag, edge=edge)[0]
    ref_delay = first_fb - step_error - EDGE / 2
    if ref_delay < 5e-9:
        raise measure.MeasurementError(f"the first fb edge at {first_fb:.3e} s leaves no room for the reference")
    stop = ref_delay + (max_cycles + 1) * REFERENCE_PERIOD
    (folder / "settle.sp").write_text(deck(env, band, vctrl, points, divider_delay, ref_delay,
                                           stop, lag=lag, edge=edge, options=options, max_step=max_step))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_start = used.ru_utime + used.ru_stime

    pipe = loop.Pipe(folder, "settle.log")
    vectors = ("v(ref)", "v(fb)")
    settled = None
    offsets = np.array([])
    try:
        pipe.command("source settle.sp")
        pipe.command("set wr_singlescale")
        pipe.command("set wr_vecnames")
        loaded = _child_cpu(pipe.process.pid)
        pipe.command(f"stop when time > {COST_RUN:.6e}")
        pipe.command("run")
        cost = (_child_cpu(pipe.process.pid) - loaded) / (COST_RUN / REFERENCE_PERIOD)
        if log:
            log(cost)
        cycles = 0
        while cycles < max_cycles:
            cycles = min(cycles + every, max_cycles)
            pipe.command("delete all")
            pipe.command(f"stop when time > {ref_delay + cycles * REFERENCE_PERIOD + 10e-9:.6e}")
            pipe.command("resume")
            pipe.command("wrdata settle.txt " + " ".join(vectors))
            data = measure.read_wrdata(folder / "settle.txt", ["time", *vectors])
            ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
            fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
            offsets = measure.phase_offsets(ref, fb)
            settled = settled_at(offsets, window, tolerance, every) if len(offsets) >= 2 * window else None
            if settled is not None:
                break
        names = ["v(vctrl)", "v(xdut.xlpf.zero)", "v(xdut.up)", "v(xdut.dn)"]
        pipe.command("wrdata final.txt " + " ".join(names))
    finally:
        pipe.close()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    final = measure.read_wrdata(folder / "final.txt", ["time", *names])
    start = ref[-window - 1]
    up = pulse_width(final["time"], final["v(xdut.up)"], vdd / 2, start)
    dn = pulse_width(final["time"], final["v(xdut.dn)"], vdd / 2, start)
    tail = offsets[-window:]
    return dict(
        offsets=offsets,
        settled=int(settled is not None),
        settled_at=settled,
        settle_change=window_change(offsets, len(offsets), window),
        static_phase_error=float(abs(np.mean(tail))),
        settled_offset=float(np.mean(tail)),
        cycles=len(offsets),
        vctrl=float(final["v(vctrl)"][-1]),
        c1=float(final["v(xdut.xlpf.zero)"][-1]),
        reset_pulse=min(up, dn),
        edge=edge,
        cost=cost,
        cpu=used.ru_utime + used.ru_stime - cpu_start,
    )
