"""Loop filter parts at a corner, read from its admittance."""

import math
from pathlib import Path

import numpy as np

from kowlane import decks, measure, oscillator, spice

# The pump's error amplifier and dummy-node follower have their inputs on vctrl, and the
# pump's share of the load falls with frequency (the whole node read 0.49 pF at 100 kHz
# and 0.14 pF at 3 MHz at tt in a hand run). We read it at 1 MHz, among the corners' crossovers.
LOAD_READ_HZ = 1e6


def deck(env, vmid_drop):
    vdd = env["vdd"]
    return decks.fill("lpf_admittance", header=env["header"], netlist=env["netlist"], vdd=vdd,
                      vmid=vdd - vmid_drop)


def parts(frequency, admittance):
    """R, C1 and C2 of a series R-C1 branch in parallel with C2.

    At the lowest frequency both capacitors show, well above the zero the
    real part is 1/R and what is left of the imaginary part is C2.
    """
    omega = 2 * math.pi * np.asarray(frequency)
    admittance = np.asarray(admittance)
    total = admittance[0].imag / omega[0]
    high = np.argmin(abs(frequency - 20e6))
    r = 1 / admittance[high].real
    c1 = total
    for _ in range(20):
        branch = 1j * omega[high] * c1 / (1 + 1j * omega[high] * r * c1)
        c2 = (admittance[high] - branch).imag / omega[high]
        c1 = total - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasurementError(f"filter admittance gives R {r}, C1 {c1}, C2 {c2}")
    return dict(r=r, c1=c1, c2=c2)


def filter_parts(env, folder, vmid_drop):
    folder = Path(folder)
    spice.run(deck(env, vmid_drop), folder, "filter")
    names = ["real(i(vprobe))", "imag(i(vprobe))"]
    data = measure.read_wrdata(folder / "admittance.txt", names, scale="frequency")
    # the probe's current flows out of its positive node, into the filter
    admittance = -(data[names[0]] + 1j * data[names[1]])
    return parts(data["frequency"], admittance)


def switch_resistance(v_ctrl, v_zero, v_mid, current, r):
    """Cal switch resistances from a DC point with vctrl forced off vmid.

    current flows into vctrl, R carries it on to the C1 node, and the rest
    goes straight to vmid through the vctrl switch. Returns (C1 node switch,
    vctrl switch) in ohms.
    """
    values = [v_ctrl, v_zero, v_mid, current, r]
    if not all(math.isfinite(v) for v in values):
        raise measure.MeasurementError(f"calibration point {values} is not finite")
    if not r > 0:
        raise measure.MeasurementError(f"R {r} must be positive")
    through_r = (v_ctrl - v_zero) / r
    direct = current - through_r
    if through_r * (v_zero - v_mid) <= 0 or direct * (v_ctrl - v_mid) <= 0:
        raise measure.MeasurementError("the cal switch currents run against their voltages")
    return (v_zero - v_mid) / through_r, (v_ctrl - v_mid) / direct


def calibration_path(env, folder, r, vmid_drop, offset=0.05, pull=0.3):
    """Drive of the vmid buffer and resistance of the cal switches at this corner.

    The buffer's vmid is forced pull volts either side of its nominal level,
    and the filter's vctrl offset volts either side of an ideal vmid, with cal
    high, in two DC sweeps of one deck.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    vmid = vdd - vmid_drop
    deck = decks.fill("lpf_calibration", header=env["header"], netlist=env["netlist"], vdd=vdd, vmid=vmid,
                      pull_from=vmid - pull, pull_to=vmid + pull + 1e-4, pull=pull,
                      offset_from=vmid - offset, offset_to=vmid + offset + 1e-4, offset=offset)
    for name in ("pull.txt", "switches.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(deck, folder, "calibration")

    pull_data = measure.read_wrdata(folder / "pull.txt", ["i(vpull)"], scale="v-sweep")
    switch_data = measure.read_wrdata(folder / "switches.txt", ["v(xlpf.zero)", "i(vprobe)"], scale="v-sweep")
    if pull_data["i(vpull)"].size != 3 or switch_data["i(vprobe)"].size != 3:
        raise measure.MeasurementError("calibration sweeps should hold three points each")

    # the source's current runs into its positive node, so the buffer sources at the low end
    source = pull_data["i(vpull)"][0]
    sink = -pull_data["i(vpull)"][-1]
    if not (source > 0 and sink > 0):
        raise measure.MeasurementError(f"vmid buffer gives {source:.3g} A and takes {sink:.3g} A")
    c1_switch, vctrl_switch = [], []
    for k in (0, 2):
        v_ctrl = switch_data["v-sweep"][k]
        found = switch_resistance(v_ctrl, switch_data["v(xlpf.zero)"][k], vmid,
                                  -switch_data["i(vprobe)"][k], r)
        c1_switch.append(found[0])
        vctrl_switch.append(found[1])
    return dict(vmid_source=float(source), vmid_sink=float(sink), vmid_drive=float(min(source, sink)),
                c1_switch=float(np.mean(c1_switch)), vctrl_switch=float(np.mean(vctrl_switch)))


def resistor_noise(env, folder, vmid_drop, start=100.0, stop=1e5):
    """Noise at the C1 node with vctrl held and cal low, which is R's own series noise seen through R-C1."""
    folder = Path(folder)
    vdd = env["vdd"]
    text = decks.fill("lpf_noise", header=env["header"], netlist=env["netlist"], vdd=vdd, vmid=vdd - vmid_drop,
                      start=start, stop=stop)
    (folder / "resistor_noise.txt").unlink(missing_ok=True)
    spice.run(text, folder, "resistor_noise")
    data = measure.read_wrdata(folder / "resistor_noise.txt", ["onoise_spectrum"], scale="frequency")
    return data["frequency"], data["onoise_spectrum"] ** 2


def capacitance_at(frequency, admittance, at):
    """imag(Y)/omega of a node's admittance at one frequency inside its sweep, read on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or admittance.shape != frequency.shape:
        raise measure.MeasurementError("the admittance must match a sweep of at least two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise measure.MeasurementError("the admittance sweep holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("frequencies must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasurementError(f"{at:g} Hz lies outside the sweep")
    capacitance = admittance.imag / (2 * math.pi * frequency)
    value = float(np.interp(math.log(at), np.log(frequency), capacitance))
    if not value > 0:
        raise measure.MeasurementError(f"the node reads {value:.3g} F at {at:g} Hz")
    return value


def vctrl_load_deck(env, band, drop, bias, start=1e5, stop=1e7):
    vdd = env["vdd"]
    points = []
    for m, point in enumerate(bias):
        points += [f"alter vh{node} dc = {point[node]:.6g}" for node in oscillator.NODES]
        points += [f"ac dec 10 {start:g} {stop:g}", f"wrdata load{m}.txt real(i(vprobe)) imag(i(vprobe))",
                   "destroy all"]
    return decks.fill("vctrl_load", header=env["header"], netlist=env["netlist"], vdd=vdd, vctrl=vdd - drop,
                      points=points, **{f"band{k}": vdd * ((band >> k) & 1) for k in range(3)}, **bias[0])


def vctrl_load(env, folder, band, drop, bias):
    """What the pump, the ring and the top level's wire put on vctrl beside the filter, in F.

    The ring's nodes are held at each bias point of its cycle in turn,
    because an AC run has no running ring, and the readings are averaged
    over the cycle. Returns the mean and the least and largest reading.
    """
    if not bias:
        raise measure.MeasurementError("no bias points of the ring's cycle")
    folder = Path(folder)
    for m in range(len(bias)):
        (folder / f"load{m}.txt").unlink(missing_ok=True)
    spice.run(vctrl_load_deck(env, band, drop, bias), folder, "vctrl_load")
    names = ["real(i(vprobe))", "imag(i(vprobe))"]
    readings = []
    for m in range(len(bias)):
        data = measure.read_wrdata(folder / f"load{m}.txt", names, scale="frequency")
        # the probe's current flows out of its positive node, into vctrl
        admittance = -(data[names[0]] + 1j * data[names[1]])
        readings.append(capacitance_at(data["frequency"], admittance, LOAD_READ_HZ))
    return dict(mean=float(np.mean(readings)), low=min(readings), high=max(readings))
