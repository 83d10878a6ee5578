"""Ring oscillator benches: tuning per band, gain, supply sensitivity and current."""

from pathlib import Path

import numpy as np

from kowlane import measure, spice

DROPS = (0.44, 0.54, 0.64, 0.74, 0.84)
VMID_DROP = 0.64
STEP = 40e-12
START = 32e-9
SETTLE = 6e-9
SEGMENT = 20e-9


def testbench(vdd):
    """Ring with its twelve converters, a lane load on every phase and driven controls.

    vctrl follows the source vsw below vdd through 1 kohm, and the band bits
    and the drop come from PWL sources named vb0, vb1, vb2 and vsw.
    """
    lines = [
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vmr vdd vddr 0",
        "vmp vdd vddp 0",
        f"ven enx 0 {vdd}",
        "ren enx en 100",
        f".ic v(p0)={vdd} v(n0)={vdd - 0.4}",
        "xbias vdd vss en vdd ibias vmid bias",
        "rvc vcs vctrl 1k",
        "xcv vctrl vss cap_cmim w=20u l=20u",
        "xring vddr vss en ibias vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3 ring",
    ]

    # phase outputs, phase 0 on its own supply for its current
    for k in range(4):
        supply = "vddp" if k == 0 else "vdd"
        lines.append(f"xph{k} {supply} vss p{k} n{k} ph{k} phbuf")
        lines.append(f"xph{k + 4} vdd vss n{k} p{k} ph{k + 4} phbuf")
        lines.append(f"xlane{k} ph{k} {supply} vss lane_load")
        lines.append(f"xlane{k + 4} ph{k + 4} vdd vss lane_load")

    # divider tap and dummies
    lines.append("xphdiv vdd vss p0 n0 divclk phbuf")
    lines.append("xwdiv divclk vss cparasitic c=20f")
    for k in (1, 2, 3):
        lines.append(f"xdummy{k} vdd vss p{k} n{k} dummy{k} phbuf")
    return "\n".join(lines) + "\n"


def netlist(env):
    """The corner's netlist, with the bench-side lane load added."""
    text = env["netlist"]
    if ".subckt lane_load" not in text.lower():
        text += (spice.ROOT / "circuits" / "lane_load.spice").read_text()
    return text


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in points) + ")"


def _schedule(settings, vdd):
    """PWL sources that step through (band, drop, vdd_offset) segments."""
    edge = 50e-12
    times = [START + k * SEGMENT for k in range(len(settings))]
    sources = {}
    columns = {
        "vb0": [vdd * (band & 1) for band, _, _ in settings],
        "vb1": [vdd * ((band >> 1) & 1) for band, _, _ in settings],
        "vb2": [vdd * ((band >> 2) & 1) for band, _, _ in settings],
        "vsw": [drop for _, drop, _ in settings],
        "vsupply": [offset for _, _, offset in settings],
    }
    for name, values in columns.items():
        points = [(0, values[0])]
        for k in range(1, len(values)):
            points.append((times[k] - SEGMENT, values[k - 1]))
            points.append((times[k] - SEGMENT + edge, values[k]))
        sources[name] = _pwl(points)
    return sources, times


def _run(env, folder, name, settings):
    # the ring starts at vmid in a segment of its own, because the replica
    # amplifier is slow to settle from rest near the top of the window
    settings = [(settings[0][0], VMID_DROP, 0.0)] + list(settings)
    vdd = env["vdd"]
    sources, times = _schedule(settings, vdd)
    stop = times[-1] + 1e-12

    # vdd steps only in the supply test, and vctrl rides on it
    bench = testbench(vdd).replace(f"vdd vdd 0 {vdd}\n", f"vdd vdd vbase {vdd}\nvstep vbase 0 {sources['vsupply']}\n")
    deck = "\n".join([
        f"ring tuning {name}",
        env["header"],
        netlist(env),
        bench,
        f"vsw vdd vcs {sources['vsw']}",
        f"vb0 band0 0 {sources['vb0']}",
        f"vb1 band1 0 {sources['vb1']}",
        f"vb2 band2 0 {sources['vb2']}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ring.txt v(p0) v(n0) i(vmr) i(vmp)",
        ".endc",
        ".end",
    ])
    folder = Path(folder)
    spice.run(deck, folder, name)
    wave = measure.read_wrdata(folder / "ring.txt", ["v(p0)", "v(n0)", "i(vmr)", "i(vmp)"])
    (folder / "ring.txt").unlink()

    # frequency and currents over the whole periods of each segment
    time = wave["time"]
    edges = measure.crossings(time, wave["v(p0)"] - wave["v(n0)"], 0.0, "rise")
    results = []
    for end in times:
        inside = edges[(edges > end - SEGMENT + SETTLE) & (edges < end)]
        if inside.size < 4:
            raise measure.MeasurementError(f"{name}: {inside.size} edges in the segment ending at "
                                           f"{end:.3e} s, the ring is not running")
        window = (time >= inside[0]) & (time <= inside[-1])
        span = inside[-1] - inside[0]
        ring_current = np.trapezoid(wave["i(vmr)"][window], time[window]) / span
        buffer_current = np.trapezoid(wave["i(vmp)"][window], time[window]) / span
        results.append((float(measure.frequency(inside)), float(abs(ring_current)), float(abs(buffer_current))))
    return results[1:]


def tuning(env, folder, drops=DROPS, bands=range(8)):
    """Frequency of each band at each drop vdd - vctrl: {band: [(drop, hz), ...]}."""
    settings = [(band, drop, 0.0) for band in bands for drop in drops]
    results = _run(env, folder, "tuning", settings)
    table = {}
    for (band, drop, _), (hz, _, _) in zip(settings, results):
        table.setdefault(band, []).append((drop, hz))
    return table


def nearest_band(table, target=500e6):
    def at_vmid(band):
        return min(table[band], key=lambda point: abs(point[0] - VMID_DROP))[1]
    return min(table, key=lambda band: abs(at_vmid(band) - target))


def supply_sensitivity(env, folder, band, step=0.03):
    """df/dvdd in Hz/V with vdd - vctrl held at the vmid drop."""
    settings = [(band, VMID_DROP, -step), (band, VMID_DROP, step)]
    results = _run(env, folder, "supply", settings)
    return (results[1][0] - results[0][0]) / (2 * step)


def supply_current(env, folder, band, drop=VMID_DROP):
    """Mean supply current of the ring, and of phase 0's converter with its lane load, in A."""
    results = _run(env, folder, "current", [(band, drop, 0.0)])
    _, ring_current, buffer_current = results[0]
    return ring_current, buffer_current
