"""Reference spur from the detector, pump and filter, with the oscillator's gain."""

import math
from pathlib import Path

import numpy as np

from kowlane import measure, spice

REFERENCE_PERIOD = 32e-9
EDGE = 100e-12


def deck(env, band, cycles):
    vdd = env["vdd"]
    bits = [(band >> k) & 1 for k in range(3)]
    clock = f"pulse(0 {vdd} {{delay}} {EDGE} {EDGE} {REFERENCE_PERIOD / 2 - EDGE} {REFERENCE_PERIOD})"
    lines = [
        "* Kowlane detector and pump in lock",
        env["header"],
        env["netlist"],
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "* reference and feedback from matched drivers, edges aligned",
        "vrefsrc refsrc 0 " + clock.format(delay=4e-9),
        "rref refsrc ref 200",
        "vfbsrc fbsrc 0 " + clock.format(delay=4e-9),
        "rfb fbsrc fb 200",
        f"venable en 0 {vdd}",
        "vcal cal 0 0",
    ]
    lines += [f"vband{k} band{k} 0 {vdd * bit}" for k, bit in enumerate(bits)]
    lines += [
        "xbias vdd vss en ibias_cp ibias_ring vmid bias",
        "rring vdd ibias_ring 60k",
        "xpfd vdd vss ref fb up upb dn dnb phase_ok pfd",
        "xcp vdd vss up upb dn dnb en band0 band1 band2 ibias_cp vctrl cp",
        "xlpf vdd vss vctrl cal vmid lpf",
        "xwvctrl vctrl vss cparasitic c=40f",
        f".ic v(vctrl)={vdd - 0.64}",
        f".tran 5p {4e-9 + cycles * REFERENCE_PERIOD} 0 40p",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata vctrl.txt v(vctrl)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fundamental(time, v, start, period, cycles):
    """Amplitude of the component at 1/period over whole cycles.

    A straight-line drift is fitted together with the first harmonics, because
    removing the line first would take part of the fundamental with it.
    """
    if start < time[0] or start + cycles * period > time[-1]:
        raise measure.MeasurementError("the ripple record does not span the cycles asked for")
    grid = np.linspace(start, start + cycles * period, cycles * 400, endpoint=False)
    wave = np.interp(grid, time, v)
    phase = 2 * math.pi * (grid - start) / period
    columns = [np.ones_like(grid), (grid - start) / period]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), wave, rcond=None)[0]
    return float(math.hypot(solution[2], solution[3]))


def spur_dbc(amplitude, kvco, period=REFERENCE_PERIOD):
    """Narrow-band FM sideband of a ripple of this amplitude on vctrl."""
    beta = abs(kvco) * amplitude * period
    if beta <= 0:
        raise measure.MeasurementError("no ripple at the reference frequency")
    return 20 * math.log10(beta / 2)


def measure_spur(env, folder, band, kvco, cycles=8, averaged=4):
    folder = Path(folder)
    spice.run(deck(env, band, cycles), folder, "spur")
    data = measure.read_wrdata(folder / "vctrl.txt", ["time", "v(vctrl)"])
    start = 4e-9 + (cycles - averaged) * REFERENCE_PERIOD - REFERENCE_PERIOD / 4
    amplitude = fundamental(data["time"], data["v(vctrl)"], start, REFERENCE_PERIOD, averaged)
    return amplitude, spur_dbc(amplitude, kvco)
