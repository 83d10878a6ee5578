"""The closed loop: deck, chunked transient run and lock figures."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from kowlane import decks, measure, spice

REFERENCE_PERIOD = 32e-9
DIVIDE = 16
# the sequencer's START in cal after enable (rtl/kowlane_sequencer.sv)
START_CYCLES = 48
EDGE = 100e-12
# divider reset released well after the operating point, so every flop
# starts known and the ring has settled from its kick
RELEASE = 40e-9


def replace_block(netlist, name, text):
    """Swap the .subckt of one block for another text with the same name."""
    pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)
    if not pattern.search(netlist):
        return netlist + "\n" + text
    return pattern.sub(lambda _: text.rstrip() + "\n", netlist, count=1)


def netlist(env, standins=()):
    """Leaf blocks, with the named ones swapped for behavioural stand-ins.

    The stand-ins make and expect vmid at env["vmid_drop"] below vdd.
    """
    text = env["netlist"]
    for name in standins:
        text = replace_block(text, name, (spice.ROOT / "benches" / "standins" / f"{name}.spice").read_text())
    if standins:
        text = f".param vmid_drop={env['vmid_drop']:.6g}\n" + text
    return text


OPTIONS = "reltol=1e-3"
MAX_STEP = 40e-12


def deck(env, band, vctrl, ref_delay, stop, standins=(), options=OPTIONS, max_step=MAX_STEP, start=None,
         c1=None, release=RELEASE, saves=()):
    """The whole chip with lane loads, from a preset vctrl.

    With start given, the chip instead starts from the operating point of
    the disabled chip (en, cal, cp_en and div_rstb low) and is enabled at
    that time, with cal rising with en and the pump off, as the sequencer
    starts it.
    """
    return _deck(env, band, vctrl, ref_delay, stop, standins, options, max_step, start, c1, release, saves)


def _deck(env, band, vctrl, ref_delay, stop, standins=(), options=OPTIONS, max_step=MAX_STEP, start=None,
          c1=None, release=RELEASE, saves=(), control="", state=None):
    vdd = env["vdd"]
    switched = f"pwl(0 0 {start} 0 {start + EDGE} {vdd})" if start is not None else None
    if state is not None:
        initial = ".ic " + " ".join(f"v({node})={value:.12g}" for node, value in state.items())
    elif start is None:
        initial = (f".ic v(vctrl)={vctrl} v(xdut.p0)={vdd} v(xdut.n0)={vdd - 0.4}"
                   f" v(xdut.xpfd.upq)={vdd} v(xdut.xpfd.dnq)={vdd}"
                   + (f" v(xdut.xlpf.zero)={c1}" if c1 is not None else ""))
    else:
        initial = ""
    return decks.fill(
        "loop", header=env["header"], netlist=netlist(env, standins),
        top=(spice.ROOT / "circuits" / "kowlane.spice").read_text(),
        lane_load=(spice.ROOT / "circuits" / "lane_load.spice").read_text(),
        vdd=vdd, supply=vdd, ref_delay=ref_delay, edge=EDGE, high=REFERENCE_PERIOD / 2 - EDGE,
        period=REFERENCE_PERIOD,
        enable=switched or vdd, cal=switched or 0, cp_en=0 if start is not None else vdd,
        release_wave=f"pwl(0 0 {release} 0 {release + EDGE} {vdd})" if release > 0 else f"dc {vdd}",
        **{f"band{k}": vdd if (band >> k) & 1 else 0 for k in range(3)},
        initial=initial, options=options, stop=stop, max_step=max_step,
        saves=" ".join(saves), control=control)


def write_spiceinit(folder):
    """The .spiceinit that every ngspice run in folder reads: one thread and the kit's OSDI models."""
    osdi = os.path.expandvars(spice.MODELS) + "/osdi"
    (Path(folder) / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=osdi))


class Pipe:
    """ngspice in pipe mode, one command at a time."""

    def __init__(self, folder, log="loop.log"):
        self.folder = Path(folder)
        self.count = 0
        self.log = open(self.folder / log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, text):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        out = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                bad = [l for l in out if re.search(r"^\s*Error|Timestep too small|singular", l, re.I)]
                if bad:
                    raise spice.SimulationError(f"{text}: {bad[0].strip()}")
                return "".join(out)
            out.append(line)
        raise spice.SimulationError(f"ngspice ended during '{text}'")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


VECTORS = ("v(ref)", "v(fb)", "v(xdut.divclk)", "i(vsupply)")


def edges(folder, name="edges.txt", vectors=VECTORS):
    return measure.read_wrdata(Path(folder) / name, ["time", *vectors])


def batch(folder, name, text, vectors=VECTORS, state_at=None, until=None):
    """One transient of a loop deck through the pipe, then its waveforms.

    With state_at, the run pauses at the first point past it to read every
    node voltage there, and the state comes back with the waveforms (else None).
    With until, an ngspice stop condition (v(fb) > 1.08, say), the run ends at
    the first point that meets it, or at the deck's stop if none does.
    """
    (folder / f"{name}.sp").write_text(text)
    pipe = Pipe(folder)
    state = None
    try:
        pipe.command(f"source {name}.sp")
        command = "run"
        if state_at is not None:
            pipe.command(f"stop when time > {state_at:.6e}")
            pipe.command(command)
            command = "resume"
            state = node_state(pipe, *instance_paths(text))
            pipe.command("delete all")
        if until is not None:
            pipe.command(f"stop when {until}")
        pipe.command(command)
        pipe.command("set wr_singlescale")
        pipe.command("set wr_vecnames")
        pipe.command(f"wrdata {name}.txt " + " ".join(vectors))
    finally:
        pipe.close()
    return edges(folder, f"{name}.txt", vectors), state


def instance_paths(text):
    """Hierarchical names of every subcircuit instance in the deck, those of its own subcircuits and the kit's."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    children = {None: []}
    current = None
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            current = fields[1].lower()
            children[current] = []
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            names = [f for f in fields[1:] if "=" not in f]
            children.setdefault(current, []).append((word, names[-1].lower()))

    own = set()
    kit = set()

    def walk(subckt, prefix):
        for instance, child in children.get(subckt, []):
            path = prefix + instance
            if child in children:
                own.add(path)
                walk(child, path + ".")
            else:
                kit.add(path)

    walk(None, "")
    return own, kit


def node_state(pipe, own, kit, driven=("vdd", "refsrc")):
    """Time and every node voltage at the last point of a paused run whose deck saves all.

    Only nodes of the deck's own subcircuits are kept, so the nodes inside the
    kit's devices (a MIM capacitor's series node, a PSP transistor's gate
    node) and the nodes that a source drives are left out, and an operating
    point held at the rest brings them back to where their terminals put them.
    """
    def owned(name):
        # The merged ring's extraction names some nodes after a device and its
        # terminal (sg13_lv_nmos_NP9FEQ_6.D), so a name is followed down the own
        # instances and the rest of it, dots and all, is the node. ngspice puts
        # a PSP transistor's inner nodes under n.<instance>, outside them all.
        path = ""
        for part in name.split(".")[:-1]:
            path += part
            if path in kit:
                return False
            if path not in own:
                return path != part
            path += "."
        return True

    listing = pipe.command("display")
    names = [m.group(1) for m in re.finditer(r"^\s+(\S+)\s*: voltage", listing, re.M)]
    names = [n for n in names if owned(n) and not n.endswith("_src") and n not in driven]
    if not names:
        raise spice.SimulationError("the paused run lists no node voltages")
    pipe.command("set numdgt=12")
    pipe.command("let last = length(time) - 1")
    time = float(re.search(r"time\[last\] = (\S+)", pipe.command("print time[last]")).group(1))
    values = {}
    for k in range(0, len(names), 40):
        printed = pipe.command("print " + " ".join(f"v({name})[last]" for name in names[k:k + 40]))
        values.update((m.group(1), float(m.group(2)))
                      for m in re.finditer(r"^v\((\S+)\)\[last\] = (\S+)", printed, re.M))
    missing = sorted(set(names) - set(values))
    if missing:
        raise spice.SimulationError(f"no value printed for {len(missing)} nodes, first {missing[0]}")
    return time, values


def free_running(data, vdd, start, stop):
    """Oscillator frequency from the divider clock between start and stop."""
    osc = measure.crossings(data["time"], data["v(xdut.divclk)"], vdd / 2, "rise")
    return measure.frequency(osc[(osc > start) & (osc < stop)])


def run(env, folder, band, vctrl, kvco, step_error=2e-9, max_cycles=64, chunk=8,
        window=16, tolerance=2e-12, standins=(), options=OPTIONS, max_step=MAX_STEP):
    """Run the loop from a preset until the phase error has settled.

    Two short runs of the same deck, with the divider still in reset, trim the
    preset vctrl so the oscillator starts within a small fraction of 500 MHz
    in this very simulation, and find the first feedback edge. The reference
    is placed step_error ahead of it. The transient then goes on in chunks
    of reference cycles until the mean offsets of the last two windows agree
    within tolerance at two successive checks, or max_cycles is reached.
    Lock is judged on the last window either way, and the result says
    whether the run settled.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = env["vdd"]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_start = used.ru_utime + used.ru_stime
    target = 1 / (REFERENCE_PERIOD / DIVIDE)

    # trim vctrl in this deck, reference held off
    preset = vctrl
    trim = []
    for attempt in range(2):
        # the second run goes on past the release to the first feedback edge
        stop = RELEASE + (40e-9 if attempt else 1e-9)
        data, _ = batch(folder, f"trim{attempt}",
                        deck(env, band, vctrl, 1.0, stop, standins, options=options, max_step=max_step))
        frequency = free_running(data, vdd, RELEASE / 2, RELEASE)
        trim.append((vctrl, frequency))
        if attempt == 0:
            vctrl += (frequency - target) / abs(kvco)
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    fb_first = fb[fb > RELEASE][0]
    ref_delay = fb_first - step_error - EDGE / 2

    stop = ref_delay + (max_cycles + 1) * REFERENCE_PERIOD
    (folder / "loop.sp").write_text(deck(env, band, vctrl, ref_delay, stop, standins, options=options, max_step=max_step))
    pipe = Pipe(folder)
    cycles = 0
    settled_at = None
    previous = None
    try:
        pipe.command("source loop.sp")
        pipe.command("set wr_singlescale")
        pipe.command("set wr_vecnames")
        started = False
        while cycles < max_cycles:
            cycles = min(cycles + chunk, max_cycles)
            pipe.command("delete all")
            pipe.command(f"stop when time > {ref_delay + cycles * REFERENCE_PERIOD + 10e-9:.6e}")
            pipe.command("resume" if started else "run")
            started = True
            pipe.command("wrdata edges.txt " + " ".join(VECTORS))
            data = edges(folder)
            ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
            fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
            if len(ref) < 2 * window + 1:
                continue
            offsets = measure.phase_offsets(ref, fb)

            # the last two windows must agree at two successive checks, so a
            # response turning round does not pass for a settled one
            change = measure.settle_change(offsets, window)
            if change < tolerance and previous is not None and previous < tolerance:
                settled_at = len(offsets)
                break
            previous = change
    finally:
        pipe.close()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - cpu_start

    data = edges(folder)
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    osc = measure.crossings(data["time"], data["v(xdut.divclk)"], vdd / 2, "rise")
    report = measure.lock_report(ref, fb, osc, period=REFERENCE_PERIOD / DIVIDE, window=window)
    span = ref[-window - 1], ref[-1]
    power = measure.mean_power(data["time"], data["i(vsupply)"], vdd, *span)
    offsets = measure.phase_offsets(ref, fb)
    return dict(
        locked=report["locked"],
        settled=int(settled_at is not None),
        static_phase_error=report["static_phase_error"],
        settle_change=measure.settle_change(offsets, window),
        power=power,
        cycles=len(ref),
        settled_at=settled_at,
        offsets=offsets,
        ref_delay=ref_delay,
        preset=preset,
        trim=trim,
        cpu=cpu,
    )


def first_rise_after(time, wave, level, start):
    """The first rising crossing after start. Edges before enable are not the
    oscillator's, whatever level the disabled chip holds its outputs at."""
    rises = measure.crossings(time, wave, level, "rise")
    rises = rises[rises > start]
    if len(rises) == 0:
        raise measure.MeasurementError("startup: the oscillator never ran after enable")
    return float(rises[0])


def rising_edges(time, wave, level):
    """Rising crossings of level, none while the wave has not yet reached it."""
    if np.max(wave) < level:
        return np.array([])
    return measure.crossings(time, wave, level, "rise")


def run_ends(stop, span, longest=None):
    """Where a run that may go on in steps of span past stop, up to longest, stops to look."""
    longest = stop if longest is None else longest
    if longest < stop or span <= 0:
        raise ValueError(f"no run from {stop} to {longest} in steps of {span}")
    return [stop + k * span for k in range(int((longest - stop) / span + 1e-6) + 1)]


def startup(env, folder, band, start=10e-9, stop=600e-9, span=256e-9, longest=None):
    """Enable the disabled chip in cal, as the sequencer does.

    The run goes on in steps of span past stop, up to longest, while the
    divider has given fewer than three edges in the last span. Returns
    vctrl - vmid and vdd - vmid at the end, when the oscillator first ran,
    its frequency over the last span, the oscillator edges counted
    between feedback edges there, and where the run ended.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = env["vdd"]
    ends = run_ends(stop, span, longest)
    vectors = ("v(fb)", "v(vctrl)", "v(vmid)", "v(xdut.divclk)")
    # no preset vctrl, the chip starts from rest
    (folder / "startup.sp").write_text(deck(env, band, None, 1.0, ends[-1], start=start))
    pipe = Pipe(folder)
    try:
        pipe.command("source startup.sp")
        pipe.command("set wr_singlescale")
        pipe.command("set wr_vecnames")
        for count, end in enumerate(ends):
            pipe.command("delete all")
            pipe.command(f"stop when time > {end:.6e}")
            pipe.command("resume" if count else "run")
            pipe.command("wrdata startup.txt " + " ".join(vectors))
            data = edges(folder, "startup.txt", vectors)
            fb = rising_edges(data["time"], data["v(fb)"], vdd / 2)
            fb = fb[fb > end - span]
            if len(fb) >= 3:
                break
    finally:
        pipe.close()
    if len(fb) < 3:
        raise measure.MeasurementError(f"startup: {len(fb)} feedback edges in the last {span * 1e9:.0f} ns "
                                       f"of a run to {end * 1e9:.0f} ns")
    osc = measure.crossings(data["time"], data["v(xdut.divclk)"], vdd / 2, "rise")
    osc = osc[osc > end - span]
    return dict(
        vctrl_minus_vmid=float(data["v(vctrl)"][-1] - data["v(vmid)"][-1]),
        vdd_minus_vmid=float(vdd - data["v(vmid)"][-1]),
        first_oscillation=first_rise_after(data["time"], data["v(xdut.divclk)"], vdd / 2, start) - start,
        frequency=measure.frequency(osc),
        divide_ratio=np.sum((osc >= fb[0]) & (osc < fb[-1])) / (len(fb) - 1),
        end=end,
    )


def open_loop(env, stop, step, control_voltage, bands, control):
    """Bias, ring and phase buffers with lane loads, vctrl held by a source, and the control lines given."""
    vdd = env["vdd"]
    # a netlist can bring its own lane load (with its mismatch switched off, say)
    lane_load = "" if ".subckt lane_load" in env["netlist"].lower() else \
        (spice.ROOT / "circuits" / "lane_load.spice").read_text()
    return decks.fill("open_loop", header=env["header"], netlist=env["netlist"], lane_load=lane_load, vdd=vdd,
                      control_voltage=control_voltage, band0=bands[0], band1=bands[1], band2=bands[2],
                      kick_low=vdd - 0.5, stop=stop, step=step, control=control)


class TooFewEdges(measure.MeasurementError):
    """A tuning run ended before the ring gave the edges its measurement needs."""


def ring_frequencies(env, folder, points, stop=30e-9, periods=8, step=20e-12):
    """Oscillator frequency at each (band, vdd - vctrl) point, loop open."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    runs = []
    for k, (band, drop) in enumerate(points):
        runs += [f"alter vcontrol dc = {vdd - drop}"]
        runs += [f"alter vband{b} dc = {vdd * ((band >> b) & 1)}" for b in range(3)]
        runs += ["run", f"wrdata point{k}.txt v(ph0)", "destroy all"]
    text = open_loop(env, stop, step, vdd - points[0][1], (0, 0, 0), decks.fill("open_loop_points", points=runs))
    spice.run(text, folder, "tuning")
    result = []
    for k in range(len(points)):
        data = measure.read_wrdata(folder / f"point{k}.txt", ["time", "v(ph0)"])
        edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, "rise")
        if len(edges) < periods + 3:
            raise TooFewEdges(f"point {points[k]}: only {len(edges)} edges")
        result.append(measure.frequency(edges[-periods - 1:]))
    return result


# preset

TARGET = DIVIDE / REFERENCE_PERIOD


def preset(env, folder, vmid_drop, target=TARGET, span=0.1, stop=30e-9, periods=8, step=20e-12):
    """Band nearest the target at vmid_drop, and the vctrl that gives the target in it.

    The period grows about linearly with the band code, because each code adds
    one unit of node capacitance, so the two end bands locate the one to run.
    Three points of that band, span either side of vmid, give the parabola
    whose root is the preset.
    """
    folder = Path(folder)
    end_points = [(0, vmid_drop), (7, vmid_drop)]
    try:
        ends = ring_frequencies(env, folder / "ends", end_points, stop, periods, step)
    except TooFewEdges:
        # band 7 at ss_hot gives about ten edges in 30 ns, so both ends run
        # again for 1.5 times as long
        ends = ring_frequencies(env, folder / "ends_long", end_points, stop * 1.5, periods, step)
    periods_s = [1 / f for f in ends]
    code = (1 / target - periods_s[0]) / (periods_s[1] - periods_s[0]) * 7
    band = int(min(max(round(code), 0), 7))
    drops = [vmid_drop - span, vmid_drop, vmid_drop + span]
    frequencies = ring_frequencies(env, folder / "points", [(band, d) for d in drops], stop, periods, step)
    curve = np.polyfit(drops, frequencies, 2)
    roots = [r.real for r in np.roots(curve - np.array([0, 0, target]))
             if abs(r.imag) < 1e-9 and 0.3 < r.real < 1.0]
    if not roots:
        raise measure.MeasurementError(f"band {band} does not reach {target / 1e6:.0f} MHz "
                                       "between drops of 0.3 and 1.0 V")
    drop = min(roots, key=lambda r: abs(r - vmid_drop))
    kvco = -np.polyval(np.polyder(curve), drop)
    return dict(band=band, vctrl=env["vdd"] - drop, drop=drop, kvco=kvco,
                points=list(zip(drops, frequencies)), ends=ends)


def replica_lag(env, folder, band, drop, step=0.03, at=20e-9, stop=44e-9, settled=6):
    """Equivalent lag of the ring's frequency after a step of vdd - vctrl.

    Part of the ring's response is immediate (the load gates) and part follows
    the replica-bias amplifier. The lag is the phase the ring gains or loses
    against an instant response, over the frequency step, so it keeps the
    delay the loop sees at low frequencies. A negative lag (an overshoot) is
    reported as it is.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    source = (f"pwl(0 {vdd - drop - step} {at} {vdd - drop - step} "
              f"{at + 20e-12} {vdd - drop})")
    bands = [vdd * ((band >> b) & 1) for b in range(3)]
    spice.run(open_loop(env, stop, 20e-12, source, bands, decks.fill("open_loop_lag")), folder, "lag")
    data = measure.read_wrdata(folder / "lag.txt", ["time", "v(ph0)"])
    edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, "rise")
    before = edges[edges < at]
    after = edges[edges > at]
    if before.size < settled + 1 or after.size < settled + 4:
        raise measure.MeasurementError(f"replica lag: {before.size} edges before and "
                                       f"{after.size} after the step")
    f_before = measure.frequency(before[-settled - 1:])
    f_after = measure.frequency(after[-settled - 1:])
    if abs(f_after - f_before) < 1e-3 * f_before:
        raise measure.MeasurementError(f"replica lag: the step moved the ring only "
                                       f"{f_after - f_before:.3e} Hz")

    # phase at the step from the steady periods before it, then count edges
    start = (before.size - 1) + (at - before[-1]) * f_before
    end = edges.size - 1
    ideal = start + (edges[-1] - at) * f_after
    lag = (end - ideal) / (f_before - f_after)
    return dict(lag=float(lag), kvco=float((f_after - f_before) / step),
                f_before=float(f_before), f_after=float(f_after))


# whole chip on transistors, started from a preset

def free_run(env, folder, name, band, vctrl, c1=None, margin=6e-9, release=RELEASE, state_at=None):
    """The loop deck with the reference held off, run to its first feedback edge.

    The divider leaves reset with every stage low, so fb rises on the first
    oscillator edge after RELEASE. Past that edge the detector holds dn high,
    which is why the run stops there. Returns the oscillator's frequency from
    RELEASE / 2 to that edge, the edge itself, and the divider's delay from
    the oscillator edge before it. With state_at, it also returns the time
    and every node voltage at the first point past state_at.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = env["vdd"]
    stop = release + margin
    saves = ("all",) if state_at is not None else ("v(div_rstb)",)
    text = _deck(env, band, vctrl, 1.0, stop, c1=c1, release=release, saves=saves)

    # Nothing is read past fb's rise through 90% of vdd after the release. A
    # stop on time would add a breakpoint to the run, so the release is told
    # by div_rstb instead.
    until = f"v(div_rstb) > {vdd / 2:.6g} when v(fb) > {0.9 * vdd:.6g}"
    data, state = batch(folder, name, text, state_at=state_at, until=until)
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > release]
    if fb.size == 0:
        raise measure.MeasurementError(f"{name}: no feedback edge by {stop:.3e} s")
    osc = measure.crossings(data["time"], data["v(xdut.divclk)"], vdd / 2, "rise")
    before = osc[osc < fb[0]]
    low = measure.crossings(data["time"], data["v(fb)"], 0.1 * vdd, "rise")
    high = measure.crossings(data["time"], data["v(fb)"], 0.9 * vdd, "rise")
    rise = high[high > fb[0]][0] - low[low < fb[0]][-1]
    return dict(frequency=free_running(data, vdd, release / 2, fb[0]), first_fb=float(fb[0]),
                divider_delay=float(fb[0] - before[-1]), fb_rise=float(rise), state=state)


def divider_delays(fb_edges, osc_edges):
    """Each fb edge less the oscillator edge before it."""
    fb = measure._edges(fb_edges, "feedback edges", 1)
    osc = measure._edges(osc_edges, "oscillator edges", 2)
    fb = fb[fb > osc[0]]
    if fb.size == 0:
        raise measure.MeasurementError("no feedback edge after the first oscillator edge")
    return np.array([t - osc[osc < t][-1] for t in fb])


def divide_count(fb_edges, osc_edges):
    """Oscillator edges in each feedback period, the one farthest from DIVIDE of them."""
    fb = measure._edges(fb_edges, "feedback edges", 2)
    osc = measure._edges(osc_edges, "oscillator edges", 2)
    fb = fb[(fb >= osc[0]) & (fb <= osc[-1])]
    if fb.size < 2:
        raise measure.MeasurementError("fewer than two feedback edges inside the oscillator's edges")
    counts = [int(np.sum((osc >= a) & (osc < b))) for a, b in zip(fb[:-1], fb[1:])]
    return max(counts, key=lambda n: abs(n - DIVIDE))


def correction_sign(offsets, least=20e-12, first=0, span=4, settled=0.0):
    """1 when the offsets move toward settled from the step's side, else -1.

    The trend is the slope of a straight line through span offsets from
    offsets[first], so the few picoseconds that single cycles scatter by at
    40 ps steps do not decide it.
    """
    offsets = measure._array(offsets, "offsets", first + span) - settled
    if span < 2:
        raise measure.MeasurementError(f"the trend needs two offsets or more, not {span}")
    if abs(offsets[first]) < least:
        raise measure.MeasurementError(f"offset {offsets[first]:.3e} s is no step from {settled:.3e} s")
    slope = np.polyfit(np.arange(span), offsets[first:first + span], 1)[0]
    return 1 if slope * np.sign(offsets[first]) < 0 else -1


def correction_share(offsets, settled, step, tail=4):
    """Share of the applied step that the loop has taken back by the end.

    What is left is the mean of the last tail offsets less settled, so 1 is
    a full correction, 0 none, and an overshoot past settled counts against
    the share as much as a shortfall does.
    """
    offsets = measure._array(offsets, "offsets", tail)
    if not abs(step) > 0:
        raise measure.MeasurementError(f"a step of {step:.3e} s")
    return float(1 - abs(np.mean(offsets[-tail:]) - settled) / abs(step))


def half_cycles(offsets, settled, step, first=1):
    """Index of the first offset from offsets[first] on within half the applied step of settled, or None."""
    offsets = measure._array(offsets, "offsets", first + 1)
    if not abs(step) > 0:
        raise measure.MeasurementError(f"a step of {step:.3e} s")
    within = np.flatnonzero(np.abs(offsets[first:] - settled) <= abs(step) / 2)
    return int(within[0]) + first if within.size else None


# Run (b) releases the divider late, because the ring and its bias drift by
# up to 0.1% over their first 100 ns, which is more than a 70 ps step pulls
# in a cycle, and a trim read in that time turns the first correction round.
STEP_RELEASE = 200e-9
EDGE_CLEARANCE = 400e-12
STEPS = (("late", 1), ("early", -1))


class Background:
    """A whole loop deck run by ngspice in batch mode beside the bench, with its edges written out."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        write_spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def collect(self):
        """Wait for the run; its waveforms and its CPU."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        text = (self.folder / f"{self.name}.log").read_text()
        if self.process.returncode != 0 or re.search(r"^\s*Error|Timestep too small|singular", text, re.I | re.M):
            raise spice.SimulationError(f"{self.folder / (self.name + '.sp')}: the run failed")
        return edges(self.folder, f"{self.name}.txt"), usage.ru_utime + usage.ru_stime

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def background_deck(env, band, ref_delay, stop, release, state, output="step.txt", run=("run",)):
    """The loop deck from a free run's state, with the control block that runs it in batch mode.

    run holds the control lines that run the transient.
    """
    return _deck(env, band, state["vctrl"], ref_delay, stop, release=release, state=state,
                 control=decks.fill("loop_batch", output=output, run=list(run)))


# The runs that follow a free run start from its state just before the
# divider's release, so that none of them repeats the stretch before it.
STATE_LEAD = 1e-9
# Run (b)'s trimmed start sits up to 30 ps from the transistor loop's own lock,
# which run (a)'s fitted ring does not see, so the chip runs locked this many
# cycles before the step, and the steps are read from where it then holds.
RUN_IN_CYCLES = 6
# the run-in pauses this long before its next reference edge, with the
# detector's pulses long over and the reference low
RUN_IN_GAP = 3e-9


def trimmed_steps(env, folder, band, vctrl, c1, kvco, settled, step=70e-12, cycles=16):
    """Run (b): the whole chip from a settled state, vctrl trimmed, then a phase step either side.

    The trim run finds how far the transistor ring is from 500 MHz at the
    settled vctrl. vctrl and the C1 node move together by that error over
    Kvco, and the first feedback edge is moved by the phase the ring no longer
    gains or loses on the way there. From the trim run's state just before the
    divider's release, with vctrl and the C1 node moved, the chip then runs
    locked for RUN_IN_CYCLES reference cycles from the settled offset, and the
    offset it holds at the last of them is where the steps are read from. Two
    runs go side by side from the run-in's state, with the next reference
    edge placed so that fb comes step later and step earlier than that offset.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_start = used.ru_utime + used.ru_stime
    # the trim moves the ring's phase at the release by up to a few hundred
    # picoseconds, so the oscillator edge that starts the divider must not lie
    # that close to the release, or fb would move by a whole period
    release = STEP_RELEASE
    free = free_run(env, folder, "trim", band, vctrl, c1, release=release, state_at=release - STATE_LEAD)
    after = free["first_fb"] - free["divider_delay"] - release
    if not EDGE_CLEARANCE < after < REFERENCE_PERIOD / DIVIDE - EDGE_CLEARANCE:
        release += REFERENCE_PERIOD / DIVIDE / 2
        free = free_run(env, folder, "trim", band, vctrl, c1, release=release, state_at=release - STATE_LEAD)
    error = (free["frequency"] - TARGET) / TARGET
    shift = (free["frequency"] - TARGET) / abs(kvco)

    # the step runs' clock starts at the state, and the ring's phase error
    # after the trim only builds up from there
    start, state = free["state"]
    state = dict(state, **{"vctrl": state["vctrl"] + shift, "xdut.xlpf.zero": state["xdut.xlpf.zero"] + shift})
    first_fb = free["first_fb"] - start + (free["first_fb"] - free["divider_delay"] - start) * error

    # run-in, locked from run (a)'s settled offset
    run_in_folder = folder / "run_in"
    run_in_folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_in_folder)
    run_in_ref = first_fb - settled - EDGE / 2
    next_ref = run_in_ref + RUN_IN_CYCLES * REFERENCE_PERIOD
    text = _deck(env, band, state["vctrl"], run_in_ref, next_ref - RUN_IN_GAP + 0.1e-9, release=release - start,
                 state=state, saves=("all",))
    run_in, (run_in_start, state) = batch(run_in_folder, "run_in", text, state_at=next_ref - RUN_IN_GAP)
    ref = measure.crossings(run_in["time"], run_in["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(run_in["time"], run_in["v(fb)"], vdd / 2, "rise")
    if ref.size != RUN_IN_CYCLES:
        raise measure.MeasurementError(f"run (b) run-in: {ref.size} reference edges, expected {RUN_IN_CYCLES}")
    run_in_offsets = measure.phase_offsets(ref, fb)
    held = float(run_in_offsets[-1])

    runs = {}
    signs = dict(STEPS)
    try:
        for name, sign in STEPS:
            ref_delay = next_ref - run_in_start - sign * step
            stop = ref_delay + cycles * REFERENCE_PERIOD + EDGE + 1e-9
            runs[name] = Background(folder / name, "step", background_deck(
                env, band, ref_delay, stop, release - start - run_in_start, state))
        waves = {name: run.collect() for name, run in runs.items()}
    finally:
        for run in runs.values():
            run.stop()

    results = {}
    for name, (data, cpu) in waves.items():
        sign = signs[name]
        ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
        osc = measure.crossings(data["time"], data["v(xdut.divclk)"], vdd / 2, "rise")
        if ref.size != cycles + 1:
            raise measure.MeasurementError(f"run (b) {name}: {ref.size} reference edges, expected {cycles + 1}")
        report = measure.lock_report(ref, fb, osc, period=REFERENCE_PERIOD / DIVIDE, window=cycles)
        inside = fb[(fb > ref[0] - REFERENCE_PERIOD / 2) & (fb < ref[-1])]

        # the step is read a cycle after it is applied, and the correction is
        # judged from there on
        offsets = report["offsets"]
        results[name] = dict(
            locked=report["locked"],
            offsets=offsets,
            step=sign * step,
            read=float(offsets[1] - held),
            correction_sign=correction_sign(offsets, first=1, settled=held),
            correction_share=correction_share(offsets, held, step),
            half_cycles=half_cycles(offsets, held, step),
            end_offset=float(np.mean(offsets[-4:])),
            divide_count=divide_count(inside, osc),
            power=measure.mean_power(data["time"], data["i(vsupply)"], vdd, ref[0], ref[-1]),
            static_phase_error=report["static_phase_error"],
            cpu=cpu,
        )
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return dict(
        trim=dict(vctrl=vctrl, frequency=free["frequency"], trimmed=vctrl + shift, start=start),
        run_in=dict(offsets=run_in_offsets, held=held, start=start + run_in_start),
        runs=results,
        cpu=used.ru_utime + used.ru_stime - cpu_start,
    )


class StepRun:
    """Run (c): the whole chip from the preset with a 2 ns start, as a second ngspice process.

    The free run before it gives the first feedback edge and the free-running
    frequency the model starts from, and the run itself starts from the free
    run's state just before the divider's release.
    """

    def __init__(self, env, folder, band, vctrl, cycles, step=2e-9):
        self.folder = Path(folder)
        self.env = env
        self.cycles = cycles
        self.free = free_run(env, self.folder, "free", band, vctrl, state_at=RELEASE - STATE_LEAD)
        self.step = step
        start, state = self.free["state"]
        self.ref_delay = self.free["first_fb"] - step - EDGE / 2 - start
        stop = self.ref_delay + cycles * REFERENCE_PERIOD + 10e-9

        # The run ends at the first point with fb high from 1 ns after the last
        # reference edge on, because only the fb edge nearest that edge is read
        # after it. The stop puts a breakpoint at that time, which moves only
        # the points after it. Should fb not rise, the run goes on to stop.
        end = self.ref_delay + cycles * REFERENCE_PERIOD + 1e-9
        run = [f"stop when time > {end:.6e} when v(fb) > {env['vdd'] / 2:.6g}", "run"]
        text = background_deck(env, band, self.ref_delay, stop, RELEASE - start, state, output="agree.txt", run=run)
        self.run = Background(self.folder, "agree", text)

    def collect(self):
        """Wait for the run; offsets at each reference edge, frequency before it, CPU."""
        data, cpu = self.run.collect()
        vdd = self.env["vdd"]
        ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
        osc = measure.crossings(data["time"], data["v(xdut.divclk)"], vdd / 2, "rise")
        return dict(
            offsets=measure.phase_offsets(ref, fb),
            frequency=self.free["frequency"],
            divider_delay=float(np.median(divider_delays(fb, osc)[1:])),
            cpu=cpu,
        )

    def stop(self):
        self.run.stop()


# the restart check

def _local_name(node, own):
    """What is left of a node's name below the deepest own instance on its path."""
    parts = node.split(".")
    depth = 0
    while depth < len(parts) - 1 and ".".join(parts[:depth + 1]) in own:
        depth += 1
    return ".".join(parts[depth:])


RESTART_BAND = 4
RESTART_DROP = 0.64
# at the loop decks' 40 ps the first edges after any restart scatter by up to
# 0.7 ps with the step history alone, so the check runs finer to see the state
RESTART_STEP = 10e-12


def restart_error(env, folder, pause=20e-9, span=10e-9, band=RESTART_BAND, drop=RESTART_DROP,
                  max_step=RESTART_STEP):
    """A free run paused and restarted from its node voltages, against the same run carried on.

    Both the ring's differential crossings (p0 against n0) and the divider
    clock's edges are compared over span after the pause. Returns the worst
    difference of each, the nodes the state kept and how many of them hold a
    dot below their instance path (the merged extraction's device-named nodes).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = env["vdd"]
    vectors = VECTORS + ("v(xdut.p0)", "v(xdut.n0)")
    ring = ("v(xdut.p0)", "v(xdut.n0)")

    text = _deck(env, band, vdd - drop, 1.0, pause + span, max_step=max_step, saves=("all",))
    carried, (start, state) = batch(folder, "carried", text, vectors=vectors, state_at=pause)
    text = _deck(env, band, state["vctrl"], 1.0, pause + span - start, max_step=max_step,
                 release=RELEASE - start, state=state, saves=ring)
    restarted, _ = batch(folder, "restarted", text, vectors=vectors)

    def compare(wave, level):
        first = measure.crossings(carried["time"], wave(carried), level, "rise")
        again = measure.crossings(restarted["time"], wave(restarted), level, "rise") + start
        first = first[first > start + EDGE]
        again = again[again > start + EDGE]
        if first.size < 2 or first.size != again.size:
            raise measure.MeasurementError(f"restart: {first.size} edges carried on against {again.size} restarted")
        return float(np.max(np.abs(again - first))), int(first.size)

    ring_error, ring_edges = compare(lambda d: d["v(xdut.p0)"] - d["v(xdut.n0)"], 0.0)
    clock_error, clock_edges = compare(lambda d: d["v(xdut.divclk)"], vdd / 2)
    own, _ = instance_paths(text)
    dotted = [node for node in state if "." in _local_name(node, own)]
    return dict(ring=ring_error, ring_edges=ring_edges, clock=clock_error, clock_edges=clock_edges,
                nodes=len(state), dotted=len(dotted), start=start)
