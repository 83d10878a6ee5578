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
# divider reset released after the operating point, so every flop starts known
RELEASE = 2e-9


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


OPTIONS = "reltol=2e-3 abstol=1e-10 vntol=1e-5"
MAX_STEP = 60e-12


def deck(env, band, vctrl, ref_delay, stop, standins=(), probes=(), options=OPTIONS, max_step=MAX_STEP):
    vdd = env["vdd"]
    bits = [(band >> k) & 1 for k in range(3)]
    lines = [
        "* Kowlane closed loop",
        env["header"],
        netlist(env, standins),
        (spice.ROOT / "circuits" / "kowlane.spice").read_text(),
        Path(env.get("lane_load", spice.ROOT / "circuits" / "lane_load.spice")).read_text(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* reference through a driver impedance, real edges",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} {EDGE} {EDGE} {REFERENCE_PERIOD / 2 - EDGE} {REFERENCE_PERIOD})",
        "rref refsrc ref 200",
        "",
        "* static controls through 1 kohm",
        f"venable enable_src 0 {vdd}",
        "renable enable_src en 1k",
        "vcal cal_src 0 0",
        "rcal cal_src cal 1k",
        f"vcpen cpen_src 0 {vdd}",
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
    lines += [
        "",
        "* preset control voltage",
        f".ic v(vctrl)={vctrl}",
        "* looser tolerances and 60 ps steps keep a 100-cycle run near 20 minutes;",
        "* against 20 ps steps the ring runs 0.05% fast, which the loop takes up",
        f".option {options}",
        f".tran 10p {stop} 0 {max_step}",
        ".save time v(ref) v(fb) v(xdut.divclk) i(vsupply) v(vctrl) v(phase_ok) "
        + " ".join(probes),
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


def edges(folder, name="edges.txt"):
    data = measure.read_wrdata(Path(folder) / name, ["time", "v(ref)", "v(fb)", "v(xdut.divclk)", "i(vsupply)"])
    return data


def run(env, folder, band, vctrl, step_error=2e-9, max_cycles=192, chunk=8,
        window=16, tolerance=2e-12, standins=(), options=OPTIONS, max_step=MAX_STEP):
    """Run the loop from a preset until the phase error has settled.

    The reference is placed step_error ahead of the first feedback edge,
    which a short run of the same deck finds first. The transient then goes
    on in chunks of reference cycles until the last two windows agree
    within tolerance at two successive checks, or max_cycles is reached.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = os.path.expandvars(spice.MODELS) + "/osdi"
    (folder / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=osdi))
    vdd = env["vdd"]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_start = used.ru_utime + used.ru_stime

    # first feedback edge, reference held off
    (folder / "first.sp").write_text(deck(env, band, vctrl, 1.0, 40e-9, standins, options=options, max_step=max_step))
    pipe = Pipe(folder)
    try:
        pipe.command("source first.sp")
        pipe.command("run")
        pipe.command("set wr_singlescale")
        pipe.command("set wr_vecnames")
        pipe.command("wrdata first.txt v(ref) v(fb) v(xdut.divclk) i(vsupply)")
    finally:
        pipe.close()
    first = edges(folder, "first.txt")
    fb_first = measure.crossings(first["time"], first["v(fb)"], vdd / 2, "rise")[0]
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
            pipe.command("wrdata edges.txt v(ref) v(fb) v(xdut.divclk) i(vsupply)")
            data = edges(folder)
            ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
            fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
            if len(ref) < 2 * window + 1 or len(fb) < 2:
                continue
            offsets = measure.phase_offsets(ref, fb)
            if len(offsets) < 2 * window:
                continue

            # the last two windows must agree at two successive checks, so a
            # response turning round does not pass for a settled one
            last = abs(offsets[-window:].mean() - offsets[-2 * window:-window].mean())
            if last < tolerance and previous is not None and previous < tolerance:
                settled_at = len(offsets)
                break
            previous = last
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
        locked=report["locked"] if settled_at is not None else 0,
        static_phase_error=report["static_phase_error"],
        power=power,
        cycles=len(ref),
        settled_at=settled_at,
        offsets=offsets,
        ref_delay=ref_delay,
        cpu=cpu,
    )


def open_loop_deck(env, stop):
    """Bias, ring and phase buffers with lane loads, vctrl held by a source."""
    vdd = env["vdd"]
    lines = [
        "* Kowlane oscillator, loop open",
        env["header"],
        env["netlist"],
        Path(env.get("lane_load", spice.ROOT / "circuits" / "lane_load.spice")).read_text(),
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
