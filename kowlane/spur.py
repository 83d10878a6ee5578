"""Reference spur from the detector, pump and filter, with the oscillator's gain."""

import math
from pathlib import Path

import numpy as np

from kowlane import decks, measure, spice

REFERENCE_PERIOD = 32e-9
EDGE = 100e-12


def deck(env, band, cycles, vmid_drop):
    vdd = env["vdd"]
    bands = {f"band{k}": vdd * ((band >> k) & 1) for k in range(3)}
    return decks.fill("spur", header=env["header"], netlist=env["netlist"], vdd=vdd, delay=4e-9, edge=EDGE,
                      high=REFERENCE_PERIOD / 2 - EDGE, period=REFERENCE_PERIOD, vmid=vdd - vmid_drop,
                      stop=4e-9 + cycles * REFERENCE_PERIOD, **bands)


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


def measure_spur(env, folder, band, kvco, vmid_drop, cycles=8, averaged=4):
    folder = Path(folder)
    spice.run(deck(env, band, cycles, vmid_drop), folder, "spur")
    data = measure.read_wrdata(folder / "vctrl.txt", ["time", "v(vctrl)"])
    start = 4e-9 + (cycles - averaged) * REFERENCE_PERIOD - REFERENCE_PERIOD / 4
    amplitude = fundamental(data["time"], data["v(vctrl)"], start, REFERENCE_PERIOD, averaged)
    return amplitude, spur_dbc(amplitude, kvco)
