"""The closed loop: deck, chunked transient run and lock figures."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from kowlane import measure, spice

REFERENCE_PERIOD = 32e-9
DIVIDE = 16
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
    """Leaf blocks, with the named ones swapped for behavioural stand-ins."""
    text = env["netlist"]
    for name in standins:
        text = replace_block(text, name, (spice.ROOT / "benches" / "standins" / f"{name}.spice").read_text())
    return text


OPTIONS = "reltol=1e-3"
MAX_STEP = 40e-12


def deck(env, band, vctrl, ref_delay, stop, standins=(), options=OPTIONS, max_step=MAX_STEP, start=None):
    """The whole chip with lane loads, from a preset vctrl.

    With start given, the chip is instead enabled at that time from rest,
    with cal high and the pump off, as the sequencer starts it.
    """
    vdd = env["vdd"]
    enable = f"pwl(0 0 {start} 0 {start + EDGE} {vdd})" if start is not None else f"{vdd}"
    bits = [(band >> k) & 1 for k in range(3)]
    lines = [
        "* Kowlane closed loop",
        env["header"],
        netlist(env, standins),
        (spice.ROOT / "circuits" / "kowlane.spice").read_text(),
        (spice.ROOT / "circuits" / "lane_load.spice").read_text(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* reference through a driver impedance, real edges",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} {EDGE} {EDGE} {REFERENCE_PERIOD / 2 - EDGE} {REFERENCE_PERIOD})",
        "rref refsrc ref 200",
        "",
        "* static controls through 1 kohm",
        f"venable enable_src 0 {enable}",
        "renable enable_src en 1k",
        f"vcal cal_src 0 {vdd if start is not None else 0}",
        "rcal cal_src cal 1k",
        f"vcpen cpen_src 0 {0 if start is not None else vdd}",
        "rcpen cpen_src cp_en 1k",
        f"vdivrstb div_rstb_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})",
        "rdivrstb div_rstb_src div_rstb 1k",
    ]
    for k, bit in enumerate(bits):
        lines += [f"vband{k} band{k}_src 0 {vdd * bit}", f"rband{k} band{k}_src band{k} 1k"]
    lines += [
        "",
        "xdut vdd vss ref en cal cp_en div_rstb band0 band1 band2",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb phase_ok vctrl vmid kowlane",
    ]
    lines += [f"xlane{k} ph{k} vdd vss lane_load" for k in range(8)]
    if start is None:
        lines += [
            "",
            "* preset control voltage and a kick for the ring",
            f".ic v(vctrl)={vctrl} v(xdut.p0)={vdd} v(xdut.n0)={vdd - 0.4}",
        ]
    lines += [
        "* 40 ps steps are 50 a cycle; looser settings were tried and moved",
        "* the lock point by tens of picoseconds",
        f".option {options}",
        f".tran 10p {stop} 0 {max_step}",
        ".save time v(ref) v(fb) v(xdut.divclk) i(vsupply) v(vctrl) v(vmid) v(phase_ok)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Pipe:
    """ngspice in pipe mode, one command at a time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.count = 0
        self.log = open(self.folder / "loop.log", "w")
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


def batch(folder, name, text, vectors=VECTORS):
    """One whole transient of a loop deck through the pipe, then its waveforms."""
    (folder / f"{name}.sp").write_text(text)
    pipe = Pipe(folder)
    try:
        pipe.command(f"source {name}.sp")
        pipe.command("run")
        pipe.command("set wr_singlescale")
        pipe.command("set wr_vecnames")
        pipe.command(f"wrdata {name}.txt " + " ".join(vectors))
    finally:
        pipe.close()
    return edges(folder, f"{name}.txt", vectors)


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
    osdi = os.path.expandvars(spice.MODELS) + "/osdi"
    (folder / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=osdi))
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
        data = batch(folder, f"trim{attempt}",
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


def startup(env, folder, band, start=10e-9, stop=600e-9, span=256e-9):
    """Enable from rest in cal, as the sequencer does.

    Returns vctrl - vmid and vdd - vmid at the end, when the oscillator first
    ran, its frequency at vmid over the last span, and the oscillator edges
    counted between feedback edges there.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = os.path.expandvars(spice.MODELS) + "/osdi"
    (folder / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=osdi))
    vdd = env["vdd"]
    text = deck(env, band, vdd - 0.64, 1.0, stop, start=start)
    data = batch(folder, "startup", text, ("v(fb)", "v(vctrl)", "v(vmid)", "v(xdut.divclk)"))
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    osc = measure.crossings(data["time"], data["v(xdut.divclk)"], vdd / 2, "rise")
    fb = fb[fb > stop - span]
    osc = osc[osc > stop - span]
    if len(fb) < 3:
        raise measure.MeasurementError(f"startup: {len(fb)} feedback edges in the last {span * 1e9:.0f} ns")
    return dict(
        vctrl_minus_vmid=float(data["v(vctrl)"][-1] - data["v(vmid)"][-1]),
        vdd_minus_vmid=float(vdd - data["v(vmid)"][-1]),
        first_oscillation=float(measure.crossings(data["time"], data["v(xdut.divclk)"], vdd / 2, "rise")[0] - start),
        frequency=measure.frequency(osc),
        divide_ratio=np.sum((osc >= fb[0]) & (osc < fb[-1])) / (len(fb) - 1),
    )


def open_loop_deck(env, stop):
    """Bias, ring and phase buffers with lane loads, vctrl held by a source."""
    vdd = env["vdd"]
    lines = [
        "* Kowlane oscillator, loop open",
        env["header"],
        env["netlist"],
        (spice.ROOT / "circuits" / "lane_load.spice").read_text(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"venable en 0 {vdd}",
        f"vcontrol control 0 {vdd - 0.64}",
        "rcontrol control vctrl 10",
        "vband0 band0_src 0 0", "rband0 band0_src band0 1k",
        "vband1 band1_src 0 0", "rband1 band1_src band1 1k",
        "vband2 band2_src 0 0", "rband2 band2_src band2 1k",
        "xbias vdd vss en ibias_cp ibias_ring vmid bias",
        "rcpsink vdd ibias_cp 60k",  # stands for the pump diode
        "xring vdd vss en ibias_ring vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3 ring",
    ]
    taps = [("p0", "n0"), ("p1", "n1"), ("p2", "n2"), ("p3", "n3"),
            ("n0", "p0"), ("n1", "p1"), ("n2", "p2"), ("n3", "p3")]
    for k, (inp, inn) in enumerate(taps):
        lines.append(f"xph{k} vdd vss {inp} {inn} ph{k} phbuf")
        lines.append(f"xlane{k} ph{k} vdd vss lane_load")
    lines += [
        "xphdiv vdd vss p0 n0 divclk phbuf",
        "xdummy1 vdd vss p1 n1 dummy1 phbuf",
        "xdummy2 vdd vss p2 n2 dummy2 phbuf",
        "xdummy3 vdd vss p3 n3 dummy3 phbuf",
        "xwdivclk divclk vss cparasitic c=10f",
        f".ic v(p0)={vdd} v(n0)={vdd - 0.5}",
        f".tran 10p {stop} 0 20p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_frequencies(env, folder, points, stop=30e-9, periods=8):
    """Oscillator frequency at each (band, vdd - vctrl) point, loop open."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, (band, drop) in enumerate(points):
        control += [f"alter vcontrol dc = {vdd - drop}"]
        control += [f"alter vband{b} dc = {vdd * ((band >> b) & 1)}" for b in range(3)]
        control += ["run", f"wrdata point{k}.txt v(ph0)", "destroy all"]
    control.append("quit")
    text = open_loop_deck(env, stop).replace(".end\n", ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    spice.run(text, folder, "tuning")
    result = []
    for k in range(len(points)):
        data = measure.read_wrdata(folder / f"point{k}.txt", ["time", "v(ph0)"])
        edges = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, "rise")
        if len(edges) < periods + 3:
            raise measure.MeasurementError(f"point {points[k]}: only {len(edges)} edges")
        result.append(measure.frequency(edges[-periods - 1:]))
    return result
