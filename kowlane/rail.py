"""The ring rail's regulator on its bench load: runs of benches/decks/rail.sp and their measurements."""

import math
import re
from pathlib import Path

import numpy as np

from kowlane import decks, measure, spice

# The load the rail must carry at full and light draw, and the supply ends
FULL_LOAD = 13e-3
LIGHT_LOAD = 4e-3
SUPPLY_LOW = 1.12
SUPPLY_HIGH = 1.26
RIPPLE = 0.02
RIPPLE_HZ = 1e6
CROSSOVER_BAND = (0.6e6, 1.8e6)


# measurements

def bias_for_load(bias, current, target):
    """The load bias that draws target, by interpolation in a rising sweep of the load current."""
    bias = measure._array(bias, "load bias", 2)
    current = measure._array(current, "load current", 2)
    if bias.size != current.size:
        raise measure.MeasurementError(f"load sweep: {current.size} currents against {bias.size} bias points")
    if np.any(np.diff(current) <= 0):
        raise measure.MeasurementError("load sweep: the load current does not rise with its bias")
    if not current[0] <= target <= current[-1]:
        raise measure.MeasurementError(f"load sweep: {target * 1e3:g} mA is outside the swept "
                                       f"{current[0] * 1e3:.3g} to {current[-1] * 1e3:.3g} mA")
    return float(np.interp(target, current, bias))


def at_frequency(frequency, values, point):
    """values at point, interpolated on a logarithmic frequency axis."""
    frequency, values = measure._waveform(frequency, values, "spectrum")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("spectrum: frequencies must be positive and rising")
    if not frequency[0] <= point <= frequency[-1]:
        raise measure.MeasurementError(f"spectrum: {point:g} Hz is outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(point), np.log10(frequency), values))


def phase_margin(frequency, gain_db, phase_deg):
    """Crossover frequency and phase margin of a loop gain given in dB and unwrapped degrees.

    The loop gain is read with its inverting sign removed, so a loop with no
    phase shift reads 0 degrees and its margin is 180 + phase at the first
    fall of the gain through 0 dB.
    """
    frequency, gain_db = measure._waveform(frequency, gain_db, "loop gain")
    phase_deg = measure._array(phase_deg, "loop phase", frequency.size)
    if phase_deg.size != frequency.size:
        raise measure.MeasurementError("loop gain: phase and gain differ in length")
    if gain_db[0] <= 0:
        raise measure.MeasurementError(f"loop gain: {gain_db[0]:.1f} dB at {frequency[0]:g} Hz, no crossover to find")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise measure.MeasurementError(f"loop gain: stays above 0 dB up to {frequency[-1]:g} Hz")
    phase_deg = phase_deg - 360 * round(phase_deg[0] / 360)
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    crossover = 10 ** (math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k])))
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return crossover, 180 + phase


def tone_amplitude(time, v, hz, start, stop):
    """Amplitude of the hz component of v over start to stop, with a straight drift removed.

    The window must hold a whole number of cycles, so that the fit of the
    tone and the drift do not trade against each other.
    """
    time, v = measure._waveform(time, v, "waveform")
    if not (hz > 0 and start < stop):
        raise measure.MeasurementError(f"tone: bad frequency {hz:g} or window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise measure.MeasurementError(f"tone: window {start:g} to {stop:g} s is outside the data")
    cycles = (stop - start) * hz
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise measure.MeasurementError(f"tone: the window holds {cycles:g} cycles, not a whole number")
    grid = np.linspace(start, stop, 64 * round(cycles) + 1)
    sample = np.interp(grid, time, v)
    phase = 2 * np.pi * hz * grid
    basis = np.column_stack([np.ones_like(grid), grid - start, np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return float(math.hypot(fit[2], fit[3]))


def rise_delay(time, trigger, output, level):
    """Time from the trigger's first rise through level to the output's first rise after it."""
    start = measure.crossings(time, trigger, level, "rise")[0]
    edges = measure.crossings(time, output, level, "rise")
    later = edges[edges > start]
    if later.size == 0:
        raise measure.MeasurementError(f"the output never rises through {level:g} after the trigger at {start:g} s")
    return float(later[0] - start)


def settling(time, v, start, stop, band):
    """Peak deviation from the value just before start, and the time after start until v stays within band of its value at stop."""
    time, v = measure._waveform(time, v, "waveform")
    if not (time[0] < start < stop <= time[-1]):
        raise measure.MeasurementError(f"settling: window {start:g} to {stop:g} s is outside the data")
    before = float(np.interp(start, time, v))
    final = float(np.interp(stop, time, v))
    inside = (time >= start) & (time <= stop)
    t, w = time[inside], v[inside]
    peak = float(np.max(np.abs(w - before)))
    outside = np.nonzero(np.abs(w - final) > band)[0]
    if outside.size == 0:
        return peak, 0.0
    if outside[-1] + 1 >= t.size:
        raise measure.MeasurementError(f"settling: v is still outside {band:g} of its final value at {stop:g} s")
    settled = t[outside[-1] + 1]
    return peak, float(settled - start)


# the loop, opened for its gain

SENSE_TOP = ("xsa", "xsff")


def open_loop(netlist):
    """The netlist with an AC source in series between vring and the top of the regulator's sense string.

    The string (xsa and its bypass capacitor xsff) is kilohms against the
    rail's ohm or less, so the loop gain is -v(vring)/v(vloop_top) at every
    frequency of interest, while the operating point is left as it is.
    """
    lines = netlist.split("\n")
    inside = False
    found = []
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "ldo"]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            inside = False
            lines[number] = "vloop vloop_top vring dc 0 ac 1\n" + line
        elif inside and words and words[0].lower() in SENSE_TOP:
            if len(words) < 3 or words[1] != "vring":
                raise measure.MeasurementError(f"open_loop: {words[0]} does not hang from vring")
            words[1] = "vloop_top"
            lines[number] = " ".join(words)
            found.append(words[0].lower())
    if sorted(found) != sorted(SENSE_TOP):
        raise measure.MeasurementError(f"open_loop: found {', '.join(found) or 'none'} of "
                                       f"{', '.join(SENSE_TOP)} in subckt ldo, each exactly once")
    return "\n".join(lines)


# runs

def _fill(env, *, supply, enable, load, analysis, probe="", netlist=None):
    return decks.fill("rail", header=env["header"], netlist=netlist or env["netlist"], supply=supply,
                      enable=enable, load=load, probe=probe, analysis=analysis)


def _printed(log, names, what):
    values = {name: float(value) for name, value in re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", log, re.M)}
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasurementError(f"{what}: no {', '.join(missing)} in the log")
    return [values[name] for name in names]


def load_bias(env, folder):
    """The load bias for the full and the light load at the corner's supply."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd}", enable=f"0 dc {vdd}", load="dc 1",
                 analysis=["dc vbias 0 2.4 0.02", "wrdata load.txt i(vload)"])
    spice.run(deck, folder, "rail_load")
    data = measure.read_wrdata(Path(folder) / "load.txt", ["i(vload)"], scale="v-sweep")
    return {name: bias_for_load(data["v-sweep"], data["i(vload)"], target)
            for name, target in (("full", FULL_LOAD), ("light", LIGHT_LOAD))}


def operating_point(env, folder, bias):
    """vring, the load's current and the block's own at the corner's supply."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd}", enable=f"0 dc {vdd}", load=f"dc {bias}",
                 analysis=["op", "let own = -i(vsup) - i(vload)", "print v(vring) i(vload) own v(rail_ok)"])
    log = spice.run(deck, folder, "rail_op")
    vring, load, own, ok = _printed(log, ["v(vring)", "i(vload)", "own", "v(rail_ok)"], "rail_op")
    return dict(vring=vring, load=load, own=own, rail_ok=ok)


def rejection(env, folder, bias, name):
    """vring over vdd in dB over frequency."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd} ac 1", enable=f"0 dc {vdd}", load=f"dc {bias}",
                 analysis=["ac dec 20 10k 1g", "let rejection = db(v(vring))", "wrdata rejection.txt rejection"])
    spice.run(deck, Path(folder) / name, "rail_supply")
    data = measure.read_wrdata(Path(folder) / name / "rejection.txt", ["rejection"], scale="frequency")
    return data["frequency"], data["rejection"]


def impedance(env, folder, bias):
    """The rail's output impedance in ohms over frequency, from a 1 A AC current into vring."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd}", enable=f"0 dc {vdd}", load=f"dc {bias}",
                 probe="iprobe 0 vring dc 0 ac 1",
                 analysis=["ac dec 20 10k 1g", "let impedance = mag(v(vring))", "wrdata impedance.txt impedance"])
    spice.run(deck, folder, "rail_impedance")
    data = measure.read_wrdata(Path(folder) / "impedance.txt", ["impedance"], scale="frequency")
    return data["frequency"], data["impedance"]


def loop_gain(env, folder, bias, name):
    """Frequency, gain (dB) and unwrapped phase (degrees) of the regulator's loop."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd}", enable=f"0 dc {vdd}", load=f"dc {bias}",
                 netlist=open_loop(env["netlist"]),
                 analysis=["ac dec 40 10k 1g", "let loop = -v(vring)/v(xdut.vloop_top)",
                           "let gain = db(loop)", "let phase = 180/pi*cph(loop)",
                           "wrdata loop.txt gain phase"])
    spice.run(deck, Path(folder) / name, "rail_loop")
    data = measure.read_wrdata(Path(folder) / name / "loop.txt", ["gain", "phase"], scale="frequency")
    return data["frequency"], data["gain"], data["phase"]


def noise(env, folder, bias):
    """Output noise of vring in V/sqrt(Hz) over frequency."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd} ac 0", enable=f"0 dc {vdd}", load=f"dc {bias}",
                 analysis=["noise v(vring) vsup dec 20 100k 10meg", "setplot noise1",
                           "wrdata noise.txt onoise_spectrum"])
    spice.run(deck, folder, "rail_noise")
    data = measure.read_wrdata(Path(folder) / "noise.txt", ["onoise_spectrum"], scale="frequency")
    return data["frequency"], data["onoise_spectrum"]


def supply_sweep(env, folder, bias):
    """vring over vdd from SUPPLY_LOW to SUPPLY_HIGH, with en on vdd."""
    deck = _fill(env, supply=f"dc {env['vdd']}", enable="vdd 0 dc 0", load=f"dc {bias}",
                 analysis=[f"dc vsup {SUPPLY_LOW} {SUPPLY_HIGH + 1e-6} 0.01", "wrdata supply.txt v(vring)"])
    spice.run(deck, folder, "rail_supply_sweep")
    data = measure.read_wrdata(Path(folder) / "supply.txt", ["v(vring)"], scale="v-sweep")
    return data["v-sweep"], data["v(vring)"]


def disabled_current(env, folder, bias):
    """The block's supply current with en low."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd}", enable="0 dc 0", load=f"dc {bias}",
                 analysis=["op", "let block = -i(vsup)", "print block v(vring) v(rail_ok)"])
    log = spice.run(deck, folder, "rail_disabled")
    block, vring, ok = _printed(log, ["block", "v(vring)", "v(rail_ok)"], "rail_disabled")
    return dict(current=block, vring=vring, rail_ok=ok)


def start(env, folder, bias):
    """From en rising to rail_ok rising, from the disabled operating point, with the full load."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd}", enable=f"0 pwl 0 0 100n 0 110n {vdd}", load=f"dc {bias}",
                 analysis=["tran 0.5n 2.5u", "wrdata start.txt v(en) v(rail_ok) v(vring)"])
    spice.run(deck, folder, "rail_start")
    data = measure.read_wrdata(Path(folder) / "start.txt", ["v(en)", "v(rail_ok)", "v(vring)"])
    delay = rise_delay(data["time"], data["v(en)"], data["v(rail_ok)"], vdd / 2)
    final = float(data["v(vring)"][-1])
    at_ok = float(np.interp(delay + measure.crossings(data["time"], data["v(en)"], vdd / 2)[0],
                            data["time"], data["v(vring)"]))
    return dict(delay=delay, vring_at_ok=at_ok, vring_end=final, peak=float(np.max(data["v(vring)"])))


def ripple(env, folder, bias):
    """vring's 1 MHz amplitude over that of 20 mV on vdd, from a transient of six cycles."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd} sin({vdd} {RIPPLE} {RIPPLE_HZ:g})", enable=f"0 dc {vdd}",
                 load=f"dc {bias}", analysis=["tran 1n 6u", "wrdata ripple.txt v(vring) v(vdd)"])
    spice.run(deck, folder, "rail_ripple")
    data = measure.read_wrdata(Path(folder) / "ripple.txt", ["v(vring)", "v(vdd)"])
    supply = tone_amplitude(data["time"], data["v(vdd)"], RIPPLE_HZ, 3e-6, 6e-6)
    rail = tone_amplitude(data["time"], data["v(vring)"], RIPPLE_HZ, 3e-6, 6e-6)
    return supply, rail


def load_step(env, folder, light, full, band=1e-3):
    """Peak move and settling of vring for a step from the light to the full load and back."""
    vdd = env["vdd"]
    deck = _fill(env, supply=f"dc {vdd}", enable=f"0 dc {vdd}",
                 load=f"pwl 0 {light} 1u {light} 1.01u {full} 3u {full} 3.01u {light}",
                 analysis=["tran 0.5n 5u", "wrdata step.txt v(vring) i(vload)"])
    spice.run(deck, folder, "rail_step")
    data = measure.read_wrdata(Path(folder) / "step.txt", ["v(vring)", "i(vload)"])
    up = settling(data["time"], data["v(vring)"], 1e-6, 3e-6, band)
    down = settling(data["time"], data["v(vring)"], 3e-6, 5e-6, band)
    low = float(np.interp(0.99e-6, data["time"], data["i(vload)"]))
    high = float(np.interp(2.99e-6, data["time"], data["i(vload)"]))
    return dict(peak=max(up[0], down[0]), settle=max(up[1], down[1]), light=low, full=high)
